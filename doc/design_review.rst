Design review
=============

The plan was reviewed once, before any design work, by readers who had only the specification, the plan and the locked limits. Each finding below was shown by a failing case and holds against the first plan. The fixes are part of the architecture as built. The last column names the test or run that covers each finding and says whether that run exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 28 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The register clock at 200 MHz samples lclk (167 to 200 MHz above 1.33 GHz input) and aliases. At 1.6 GHz the sampled value never changes, so the lock flag drops with the reference present.
     - high
     - A 2-bit Gray count of lclk crosses through two-flop synchronisers. Three register cycles without a change clear the flag, at most 7 cycles after the last reference edge.
     - Built in dll_ctrl.sv. Rows lol_cycles and lol_false_alarms (blocks bench, model) and the logic bench's false-alarm case with random metastable resolution, met in the last clean-clone CI run.
   * - R2
     - A decision one update old gives a limit cycle of four codes, so four reversals in eight updates never happen and the lock flag never sets.
     - high
     - The detector output is loaded at divider count 4, so the decision read at an lclk edge reflects the code applied at the previous edge. The limit cycle is two codes.
     - Loop bench settling runs (the flag and the two-code dither, at every corner), and row lock_cycles (blocks bench, model, at lclk delays of 0 and 1.0 ns).
   * - R3
     - Under the glitch-free rule every coarse cell costs two updates, and lock from reset takes about 1,216 cycles.
     - high
     - The weight moves whole onto the leading selector and the freed selector moves on the following falling lclk edge, one tap past the weighted one.
     - Built in dll_ctrl.sv. The logic bench fails on any selector moved while it carries weight, and the planted fault selector_moved fails it; row lock_cycles (blocks bench, model).
   * - R4
     - An adjuster that moved both edges moved the lock point beyond the line while the search ran (ff, 1.2 GHz, 40% duty).
     - high
     - The duty adjuster moves the falling edge only. Both early keeps inv 1, both late keeps inv 0.
     - The dcc_adj bench prints the rising-edge shift over the adjuster range; row lock_cycles over 40, 50 and 60% input and at least eight start phases (blocks bench, model).
   * - R5
     - A slow analog path and a 4 ps DAC step make the counter swing over four or five codes, up to 2.25% duty error with mismatch.
     - medium
     - Duty-loop time constant at most 24 cycles, LSB 3 ps, one DAC step in the budget.
     - The dcc_loop bench prints the time constant; row duty_cycles (dcc bench, model) and rows duty_low and duty_high (duty bench).
   * - R6
     - The equaliser opened with the gate on standby exit, so the pump integrated the dead output of the first cycle.
     - high
     - The pump stays equalised after exit. The logic releases it one lclk after the gate opens, which is later than two output rising edges at every frequency.
     - Standby bench rows standby_duty_low and standby_duty_high, with the four cycles counted from stby falling at the port.
   * - R7
     - The retimed decision and the gate enable change at times that some legal frequency, duty and lclk insertion delay make coincide with the capture edge.
     - medium
     - Decision loaded in the reference domain at divider count 4, stable for 8 input cycles around the lclk edge. The SDC bounds the insertion delay.
     - The pd and div8 benches print the load window. As built, ld is high during count 4 and the load flop loads at the reference edge that ends it, so the decision is stable from 3 cycles before to 5 cycles after the lclk edge (at tt, 1.6 GHz, -1,928 to +3,072 ps), not centred on it. The decision still reflects the code of the previous lclk edge at every corner the loop bench ran. Flow rows flow_setup and flow_hold: not built yet.
   * - R8
     - 33 even taps on a 32:1 selector reach only 63 cells, and ff cold may not be the fastest corner at 0.735 V.
     - medium
     - Even selector 33:1, range measured tap to tap through the selectors, cell sized at the faster of ff cold and ff hot.
     - The line_taps deck (run by the loop, line and blocks benches at every corner); row line_range on the line bench. Crossing runs: not run yet.
   * - R9
     - Two planted faults could not fail their rows.
     - medium
     - Faults that fail decisively: tap wire written as a local net, replica dummy written as 5f for 50f.
     - Fault entries tap_wire (line_range, line bench; the faulted line at ff gave -13.4 cells against 2.0), dac_sign (duty_cycles, dcc bench; 20,000 cycles at tt) and selector_moved (logic_bench). The replica load fault is not written yet. The tap wire fault first stopped the line bench without a figure, because the deck took each tap's second crossing by count; it now takes each tap's edge as the first crossing after the tap before it.
   * - R10
     - The whole IP is about 1,450 devices, and settling it on transistors takes over 30 minutes a corner.
     - high
     - Two-run form: a 128-cycle settling run with behavioural line, selectors, interpolator and divider fitted at the corner, and ten cycles of the whole IP on transistors started in lock.
     - Loop bench rows lock_tt and lock. The make target loop-full records the whole transistor loop at tt.
   * - R11
     - A window shorter than one dither period can read 6.4 ps of phase error from a correct loop.
     - low
     - Phase error is the mean over whole dither periods.
     - The whole-IP run of the loop bench averages its phase error over the dither it shows itself. Unit tests of the measurement code.
   * - R12
     - The replica receiver was driven by full-swing edges and the real one by 40 ps pad edges at 0.3 V swing.
     - medium
     - The replica buffer drives the replica receiver through a resistor network that reproduces the pads' swing, common mode and edge.
     - The replica bench prints the mismatch, which row model_phase_error (blocks bench, model) takes in.

Second reading of the plan
--------------------------

Five cases came from a second reading of the plan and the specification, without simulation. Each was checked against the plan and the first logic, held, and changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 28 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ff, 1.2 GHz, 50% duty, feedback 2 ps past the reference rising edge at the start code. Inv 0 reads late, and inv 1 also reads late when the inverted path is 3 ps faster. Keeping inv 0 on both late needs 831 ps of line, so the search ends in cal_fail.
     - high
     - On both late the line advances two cells and both inversions are read again. Inv 1 is kept if it now reads early, else inv 0.
     - Logic bench case s1_start (tt, ss and ff parameter sets, with the 3 ps rise-fall difference), and the model's s1_lock_cycles in the blocks bench.
   * - S2
     - The loop locks a few steps above the start of the line, the supply then falls and the die warms, and the fixed path slows by more than the line has left. The code sits at 0 with the error over 6 ps and nothing reports it.
     - high
     - The search starts at cell 6 and accepts no lock point beyond cell 58. Tracking that sits at either end and keeps asking for more for 8 updates clears the lock flag and searches again.
     - Logic bench cases drift (both directions into each end) and cal_fail. Row line_range measures the range between cells 6 and 58.
   * - S3
     - stby crossed into lclk through two flops, so the gate opened 12 to 20 input cycles after stby fell, while a bench that counted from the gate opening would pass.
     - high
     - stby reaches the standby gate through two flops clocked by the signal it gates (block ogate), and the standby bench counts its four cycles from stby falling at the port.
     - ogate bench (exit cycles from stby falling), and the standby bench rows standby_phase, standby_duty_low and standby_duty_high, with the four cycles counted from stby falling at the port.
   * - S4
     - With a 2 ns lclk insertion delay at ss, 1.6 GHz, the new code reaches the detector after the count-4 sample, the limit cycle grows to three codes and the lock flag never sets. Neither d_cosim nor Verilator has a clock-tree delay.
     - medium
     - The lclk insertion delay plus the code outputs' delay is bounded to 1.0 ns at the slow corner with the derate. The model runs with that delay and with none.
     - Logic bench and model lock_cycles at lclk delays of 0 and 1.0 ns. The SDC bound and rows flow_setup and flow_hold: not built yet.
   * - S5
     - The reference stops for 20 register cycles during standby and returns. A new search starts with the output gated, both inversions read the same, and the held codes are lost.
     - medium
     - The loss flag is sticky and carried into lclk, where the sequencer alone decides. In standby, or within 16 updates after exit, it leads only to a lock check with the codes held.
     - Logic bench case standby_loss, with stby dropped 0 to 200 ns after the reference returns.

Review of the first loop on transistors
---------------------------------------

These findings were read from the netlists, block figures and run records of the first loop and from a rerun of the loop bench at tt, 1.6 GHz. Each held against the design as first built.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 28 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At 1.2 GHz and 60% input duty the DAC could not centre the pump, the counter saturated at 63 and the pump's mismatch set the error. The span was lopsided (+104 ps at code 0, -75 ps at code 63).
     - high
     - DAC span of about +-130 ps of pulse width at every corner, symmetric within 10 ps, with the settled code for 40 and 60% input at 1.2 GHz inside 4 to 59.
     - dcc_adj and dcc_dac benches at tt, ss and ff, 1.2 and 1.6 GHz: settled codes 7.35 to 57.9, inside 4 to 59. The span is +116/-85 ps at ff and +186/-153 ps at ss, and its asymmetry of 21 to 38 ps misses the 10 ps budget after six attempts (doc/blocks.rst). Rows duty_low and duty_high in the duty bench.
   * - L2
     - At ss the rising edge moved 36 ps for DAC codes below 8, because the falling-edge ramp had not tripped before the next rising edge.
     - high
     - The ramp ends before the next rising edge at every code, corner and frequency, with the rising-edge shift under 5 ps over the whole range.
     - dcc_adj bench over all 64 codes and the analog range at every corner and both frequencies: rising-edge shift 0.08 to 1.72 ps. At ss, 1.6 GHz, code 0 together with the widest analog setting still overruns the period (listed in doc/blocks.rst).
   * - L3
     - With threshold mismatch the comparator offset was 26 mV rms, and the pump's duty offset, a quarter of its 2-fin loads' relative mismatch, was several percent rms.
     - high
     - The pump's loads and tails are swapped between the two sides every output cycle by a divide-by-two of its own sense input, so their mismatch averages out in the integrator. The comparator is auto-zeroed (C4).
     - Pump bench over eight seeds at tt: duty offset sigma 0.30% (3 sigma 0.90%, budget 1%). Comparator bench over eight seeds at tt: residual offset sigma 2.5 mV (budget 5 mV). Rows duty_mismatch_low and duty_mismatch_high: not met, because the adjuster and DAC lose codes and range under threshold offsets (doc/notes/dcc_adj-duty-mismatch.rst), listed in signoff/pending.
   * - L4
     - The duty loop bench fed the bias nodes from ideal 5 uA sources and did not show the bias block's own current and spread.
     - medium
     - Every bench behind a row takes its bias from the transistor bias block.
     - Benches duty, duty_mismatch, standby and power, each with spice/bias.sp.
   * - L5
     - In the whole-IP run at tt, 1.6 GHz the detector saw the feedback 0.06 ps early while the output was 1.76 ps late of the pins, where the replica bench gave -0.18 ps. The ss offset of +2.8 ps was untraced.
     - high
     - Traced in the note loop-replica-offset, with the start transient of L12 as part of it.
     - The note loop-replica-offset splits the 1.8 ps at tt, 1.6 GHz into 0.56 ps of start transient, 0.18 ps of replica mismatch, 0.61 ps of receiver loads and 0.47 ps of the output buffer pair. fb and fbb now carry copies of the loads on ref and refb and rep_dqs a copy of the pump's sense input, the replica bench measures from dqs with both paths loaded so, and the pad network's capacitor is a MOS capacitor (note Replica path loads). The slower fb edge moved the detector's threshold, so its data stage was changed and its bench now drives it as the loop does (note Detector threshold with fb loaded like ref). Replica mismatch +0.32, -0.25 and +0.15 ps at tt, ss and ff, and +0.66, +0.71 and +0.50 ps at wire = 2. Rows model_phase_error (0.97, 0.78 and 0.35 ps) and phase_error_wire2 (0.53, 0.80 and 0.82 ps) in the blocks bench. The loop bench was rerun at tt, 1.6 GHz only.
   * - L6
     - In four of six corner runs both whole-IP codes read the same way, so the printed phase error was the mean of two codes that did not bracket the transistor loop's lock point.
     - medium
     - The whole-IP run starts in the settled state and its logic acts on its own decisions for a whole dither period. The phase error is the mean over that dither.
     - Loop bench whole-IP run from the settled state until its first turn from the third update on (ten updates at most), stopped by the logic's done signal. Where the run turns only once, the phase error is the mean of the two codes of that turn, and the bench says so (whole_dither = 0).
   * - L7
     - ss, 1.6 GHz locked 3.3 cells above the start of the line, with no room for drift.
     - medium
     - Search window of cells 6 to 58 (S2).
     - Logic bench drift cases. Row line_range over cells 6 to 58.
   * - L8
     - On a 2-core machine the loop bench alone was about 108 CPU minutes and the plan's benches would take CI past 120 minutes.
     - high
     - A CPU line for every bench in the plan. Each bench prints its CPU time and CI prints the total, the fault reruns included.
     - CI's printed total: 333 CPU minutes in the clean-clone CI run of commit 6d64e2a, where the block decks that several benches need run once a corner and wire (doc/notes/shared-block-runs.rst), against 448 in that of commit 13575b9 and about 270 in the plan, so not met and listed in signoff/pending (ci_cpu); the loop bench took 156 minutes of it against its 93 (doc/notes/loop_bench-cpu-time.rst and the other benches' CPU notes).
   * - L9
     - The DAC was 126 unit devices, about a third of the settling run's transistors, for no electrical gain in a schematic simulation.
     - low
     - Each bit is one switch and one source of 2^k fins, with the threshold statistics of 2^k unit devices.
     - dcc_dac is 16 transistors instead of about 130 (doc/blocks.rst).
   * - L10
     - Block budgets missed at the first cut: selector skew 1.7 ps with the end taps, pump offset 0.83% at ff, adjuster analog range 47 to 57 ps, interpolator step at its limits.
     - low
     - Each is mended or listed in doc/blocks.rst with its reason.
     - Block benches at tt, ss and ff, recorded in doc/blocks.rst: selector skew over all taps 0.50 to 1.08 ps, 0.08 ps over its budget at ss after one attempt, interpolator step 0.50 to 1.28 ps, pump offset -0.21 to +0.02% of duty, and the adjuster's analog half span of 60 to 86 ps.
   * - L11
     - The settling run at tt, 1.6 GHz dithered over three codes from update 9 on, where R2 expects two.
     - medium
     - Traced in the note loop-three-code-dither: the stand-in's timing error and the detector's hysteresis put a code inside the detector's flip band. A three-code dither with its upper or lower code on a coarse boundary also held one update there, because the free selector had already moved ahead, and then the lock flag never set. In tracking the free selector now stays on the tap the code came from unless three decisions went the same way (note dll_ctrl-boundary-reversal), and the settling deck loads ref with the divider's first stage (note loop-settle-divider-load).
     - Logic bench case boundary_dither at tt, ss and ff, 1.2 and 1.6 GHz (fails on the earlier logic, passes now). Loop bench settling run at every corner and both frequencies in CI, which prints its dither (dither_low, dither_high) and needs the lock flag set and held.
   * - L12
     - The whole-IP run was not started in the settled state. Only the pump outputs and the bias were preset, so the pump's common mode fell from 0.34 to 0.22 V in 2 ns and the output duty was 40% through the run.
     - high
     - Every node of the core is preset from the end of the settling run, and the run shows that the output duty and the pump differential hold.
     - Loop bench whole-IP run at every corner: the duty of the first and last output periods, and the pump differential, which may move by 8 mV at most (pump_steady, part of locked).

Review of the changed plan
--------------------------

One reviewer with the specification, the plan as changed and the earlier findings, working by reading and hand calculation. Each finding held and changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 28 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the standby gate at the line input, at tt, 1.2 GHz the first edge after the two synchroniser flops entered the line at 3T and reached dqs at 4T, so the fourth cycle had no output pulse. Five of six corner and frequency pairs failed the same way.
     - high
     - The standby gate ogate sits at the output buffer's input, after the adjuster, with an always-on twin before the replica buffer. The line keeps running in standby.
     - ogate bench: exit within 3 input cycles of stby falling at every corner and at both crossings. Standby bench (rows standby_phase, standby_duty_low, standby_duty_high), four cycles counted from stby falling at the port: edge shift 0.36 to 0.53 ps and duty 49.77 to 50.06% at tt, ss and ff, 1.2 and 1.6 GHz, in the clean-clone CI run of commit 915d8c1.
   * - C2
     - +-100 ps of DAC could not keep the settled code inside 4 to 59 at 60% input, 1.2 GHz, with the pump offset, pump mismatch and comparator offset added.
     - high
     - DAC span sized from the sum with 4 codes to spare, about +-130 ps, and the comparator offset cancelled (C4).
     - dcc_adj bench: settled codes 7.35 to 57.9 at 1.2 GHz, 40 and 60%, at tt, ss and ff.
   * - C3
     - The CPU table was short by about 80 minutes.
     - high
     - Table recomputed at about 270 CPU minutes, and the model's benches split (line, dcc, blocks) so that each fault reruns a short bench.
     - CI's printed CPU total, over the table (see L8).
   * - C4
     - In lock the pump rested at the comparator's threshold, so the analog path carried gm times the comparator offset, which standby dropped. On entry the gate closed 20 to 30 cycles before the logic equalised the pump.
     - medium
     - The comparator is auto-zeroed against the equalised pump (input cmp_az from the logic, high while the pump is equalised in sync and standby, falling one lclk before the pump is released). The gate closes only when the logic asserts frozen.
     - Comparator bench (residual offset and hold over 20,000 cycles). Logic bench standby cases (frozen only after pump_eq). Standby bench with the pump held equalised and the DAC alone holding the duty. One mismatch run of it at tt, 1.6 GHz (seed 1) gave 31.9% duty, with the cause in the duty path under offsets (doc/notes/standby_bench-mismatch-seed1.rst).
   * - C5
     - The reference returned during standby and stby fell 10 ns later, so the search request arrived after exit and a full search lost the held codes.
     - medium
     - A sticky loss flag carried into lclk, with the sequencer alone deciding. A flag seen in standby or within 16 updates after exit leads only to the lock check.
     - Logic bench case standby_loss, with stby dropped 0 to 200 ns after the reference returns.

Review of the corner benches
----------------------------

These findings were read from the netlists, benches, measurement code and notes with 26 of 31 rows met, and from runs made for the review in copies. Each held against the design as then built.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 28 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With threshold offsets the duty_mismatch bench gave 13.78 to 61.55% over six seeds. The first adjuster built both edges from two ramp cells whose delays were differences of currents on a capacitor, so offsets moved the edges about 125 ps rms apart against a DAC span of +-130 ps, and the 2-fin beta multiplier moved nbias from 0.265 to 0.383 V.
     - high
     - Level-shift adjuster: both ramp cells run the same fixed current from the same kind of start level, a divider of vdd, and the width moves with the difference of the two levels alone. The DAC is binary-weighted resistor cells on the falling level. The bias block is rebuilt for matching (doc/sizing.rst, Bias matching).
     - Offset budget in doc/sizing.rst (hand estimate, one device at a time, 24 seeds: sigma 11.6 ps against 21.7 ps). duty_mismatch rows in CI, six seeds. The 24-seed sweep of the duty bench at all four cases (make duty-mismatch-sweep, doc/runs/duty_mismatch_sweep.rst): all 96 cases converged, 49.35 to 51.36%, settled code sigma 9.6 to 10.1 ps. Standby with offsets on three seeds is recorded with the standby bench that reads the pins, which has not landed yet (doc/runs/standby_mismatch.rst holds the earlier record).
   * - D2
     - At ss, 0.665 V, -40 C, 1.6 GHz the first adjuster lost or merged edges at codes 0 to 5.
     - high
     - The run latch of each cell keeps its ramp going past the next input edge, and the falling ramp always trips before the rising one; no edge is lost while the falling delay stays under the low phase plus the rising delay.
     - dcc_adj bench at the five crossings (doc/runs/crossings_dcc.rst): every edge kept at every code. The span falls to -72 ps at ff hot, listed in signoff/pending.
   * - D3
     - The duty bench started at the code its own sweep found and made one counter step, so a comparator of the wrong sign still passed duty_low and duty_high.
     - high
     - The bench starts three codes below the sweep's code and judges two counter updates and the pump differential after the last step. The comparator deck measures the polarity, the model takes it, and fault cmp_swap fails duty_cycles.
     - duty rows at tt, ss and ff; fault cmp_swap in CI; doc/runs/duty_cmp_swap.rst (the duty bench with the fault, failing both rows).
   * - D4
     - standby_phase is read against the run's own last output edge, so a constant error after exit cancels.
     - medium
     - Each output edge from the fourth cycle after exit is read after the pins' crossing, less the twin's edge after the pins in the same deck run without standby (stby low, the gate open, every other preset the same) and less half an interpolator step; the output less the twin in that run is judged against the replica path's 1 ps (2 ps at wire = 2). Note Standby bench lock reference.
     - standby rows at every corner, frequency and wire factor: met in the clean-clone CI run of c0346ae, phase shift 0.00 to 0.40 ps, output less twin 0.27 to 0.98 ps (the largest at ss). With tests/faults/standby_delay.patch (about 10 ps more in the standby path than in the twin's) applied to a copy, doc/runs/standby_delay.rst. With offsets on three seeds, doc/runs/standby_mismatch.rst: seed 1 misses the output-to-twin bound (1.16 ps), listed in signoff/pending.
   * - D5
     - bench/run_deck --shared let one bench copy another bench's block figures.
     - high
     - bench/run_deck has no shared mode; every bench runs each deck it reads and sums its own runs' CPU (bench/cpu_sum). Note Block runs shared between benches.
     - bench/run_deck_test (RC step with a known answer, missing inputs and a short run fail); grep of bench/ for the sharing finds none; the clean-clone CI run of c0346ae met every row met before at the same corners, frequencies and wire factors (28 of 31, the flow rows not built).
   * - D6
     - CI took 333 to 382 CPU minutes, over what a 2-core machine can run in 120 minutes.
     - medium
     - Not fixed: the decks of the loop, standby, tapchange, dcc and block benches are cut to the figures they feed, each checked before and after (note CPU of a CI run and the cpu-cut notes), and the run took 808.7 CPU minutes against 1,025.0. The runs that the specification names set a floor of about 226 minutes, so the 200 are out of reach with them.
     - Clean-clone CI run of 68c525b: 808.7 CPU minutes, 6,632 s on 8 cores, every row met before still met; that of 6d4fc77 on a faster day: 515.2 minutes, 4,204 s. ci_cpu on signoff/pending.
   * - D7
     - The replica path lacked the real path's loads, and phase_error_wire2 was 5.38 ps at ss.
     - medium
     - fb and fbb carry copies of the loads on ref and refb, rep_dqs a copy of the pump's sense input, and the pad network a MOS capacitor. The slower fb edge moved the detector's threshold by -2.6 ps at tt, so its data stage was changed and its testbench drives it through receivers with the loop's loads (note Detector threshold with fb loaded like ref); without that change the loop bench's whole-IP runs at tt and ss read one update of the wrong sign in the clean-clone CI run of 7743b04.
     - Replica deck (doc/blocks.rst): +0.32, -0.25, +0.15 ps at tt, ss, ff, and under 0.72 ps at wire = 2. Blocks bench: phase_error_wire2 0.53, 0.80, 0.82 ps. Loop bench at tt with the detector change (``signoff sim signoff/strobe_dll.toml loop --corner tt``): locked at 1.2 and 1.6 GHz, phase error 0.15 and 0.30 ps.
   * - D8
     - The duty bench's DAC sweep stopped with a time step too small at a frequency other than the two it was written for.
     - low
     - Code changes and stop times on whole picoseconds, with a largest step of 2.5 ps.
     - doc/runs/duty_other_frequencies.rst (1.33 and 1.47 GHz at tt, commit d798397): every case converged, 50.03 to 50.90%.
   * - D9
     - At ss, -40 C, 0.665 V, 1.6 GHz the loop bench's whole-IP run ended without convergence at its done stop.
     - medium
     - Traced in the logs of make loop-crossings at commit a0f0d9a and in ngspice's source: the run paused at its done stop as at tt, and ngspice printed the pause with the message that the transient's operating point had left when its first Newton attempt failed and gmin stepping found it. No node is stiff at the stop and the stop meets no co-simulation event. Every bench now runs its decks through bench/ngrun, which takes that line as the pause only where a condition was met and the operating point took gmin or source stepping (note Whole-IP run: a pause printed as a convergence failure). The loop bench takes the crossings' headers from bench/prepare, and make loop-crossings runs it at ss -40 C 0.665 V 1.6 GHz and at ff 105 C 0.665 V 1.2 GHz.
     - Not recorded yet; on signoff/pending (loop_crossings).
   * - D10
     - Tracking kept only the sync auto-zero on floating nodes; after 5 ms the comparator read vp above vn as below.
     - high
     - Input switches store the zero at zero input; dll_ctrl auto-zeroes every update.
     - Rows cmp_hold (dcc) and duty_hold (model).
