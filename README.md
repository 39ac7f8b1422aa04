# natstrobedll

natstrobedll is the DQS clock DLL of a DRAM interface: a digital DLL for 1.2 to 1.6 GHz input clocks, pre-layout on the ASAP7 predictive kit at 0.7 V. The output edge at its 50 fF load is aligned to the input clock at the pins, and its duty is held at 50% by a duty corrector on the hybrid second-order charge-pump scheme of "A 1.4 Gb/s DLL Using 2nd Order Charge-Pump Scheme with Low Phase/Duty Error for High-Speed DRAM Application" (ISSCC, paper 11.7, Fig. 11.7.2). A differential pump integrates the duty error, and a clocked comparator and a 6-bit counter drive a current DAC that pulls the pump's output back to zero. Every phase figure in this repository, and the 6 ps limit as shown here, holds for one input clock: ckp and ckn each driven from 50 ohm, swinging 0.3 V peak to peak about 0.35 V with 40 ps edges. The replica path's pad network is matched to that clock's swing, common mode and edges, and the input receiver's delay depends on them while the replica receiver's does not, so slower edges or a smaller swing at the pins move the output later against the pins; the figures and the 6 ps limit are shown for that clock only.

```
 ckp/ckn --> rx --> gate/inv --> dline (64 NAND-pair cells, taps t0..t64)
                |                     | even taps           | odd taps
                |                tapsel_even (33:1)   tapsel_odd (32:1)
                |                     +----> pi (16 legs) <----+
                |                              |
                |                          dcc_adj <-- dcc_dac <-- duty counter (logic)
                |                              |   <-- dcc_pump (vp - vn) --> dcc_cmp --> logic
                |                     +--------+---------+
                |                 ogate (standby)    ogate (always on)
                |                   obuf --> dqs       obuf --> padnet --> rx (replica) --> fb
                |                   (50 fF)            (50 fF dummy)                         |
                +--> ref ---------------------------------------> pd (fb samples ref) <------+
                +--> div8 (TSPC) --> lclk --> dll_ctrl (sequencer, search, tracking, duty counter, registers)
 bias (beta multiplier) --> rx, dcc_adj, dcc_pump, dcc_dac, dcc_cmp
```

The duty adjuster times each output edge with a ramp cell of its own: both cells pull a capacitor down with the same fixed current from a start level that is a divider of vdd, and the falling cell's level moves with the DAC's binary-weighted resistor cells and the pump's transconductor, so the pulse width follows the difference of the two levels and the cells' common spread cancels. The pump swaps its loads and tails between its two sides every output cycle, so their mismatch averages out, and the comparator stores its zero with its inputs taken off the pump in every counter update, as well as during the sync step and in standby. In standby the output is gated low at the output buffer's input by ogate, whose two-flop synchroniser of stby runs on the clock it gates, while the line and the duty corrector keep running. Standby holds the duty counter's code and equalises the pump, so the duty after exit is the DAC's alone: it holds 48 to 52% once the counter has settled after reset (the duty_cycles time, 662 cycles at worst in the model), and standby entered earlier leaves the duty at the DAC's code until the loop has run again. The control logic is SystemVerilog (rtl/dll_ctrl.sv), run in ngspice through d_cosim and Icarus, and in the event model (model/) through Verilator.

## Results

signoff judges every row in one configuration, signoff/strobe_dll.toml, through the command benches listed below, and the last line of `signoff run` gives the verdict. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Rows not met yet are listed in signoff/pending with their reasons and best figures, and CI prints that list. The last sign-off run with the repaired blocks and its figures are recorded in doc/runs/signoff_repaired.rst. Block figures and the runs that made them are in doc/blocks.rst, the loop records in doc/runs/, and each design failure met on the way has a note in doc/notes/. Every figure is a schematic figure with wire loads at their stated values unless it says wire = 2, or a model figure where it says so.

Figures of the last clean-clone CI run (`bash .ci/run` with an empty HOME in a fresh clone of commit 6d4fc77, exit 0, SIGNOFF OPEN, 31 of 34 rows met, the three flow rows not built, faults 4 of 4, 4,204 s of wall time on 8 cores). Each cell gives tt / ss / ff; where a row runs at two frequencies, 1.2 GHz then 1.6 GHz. "model" marks a figure of the event model, whose blocks were measured on transistors in the same bench run; every other figure is from a transistor run.

| Row | Limit | Bench | tt / ss / ff | Met |
|---|---|---|---|---|
| lock, lock_tt | locked | loop | 1, 1 / 1, 1 / 1, 1 | yes |
| phase_error | 6 ps or less | loop, for the input clock named above | 0.17, 0.25 / 0.25, 0.95 / 0.45, 0.59 ps | yes |
| model_agree | 20% or less | loop | 0.32, 0.42 / 0.33, 0.29 / 0.31, 0.28% | yes |
| line_range | 1 cell or more | line | 13.9 / 23.5 / 2.03 cells | yes |
| line_range_wire2 | 1 cell or more | line, wire = 2 | 23.8 / 31.2 / 14.5 cells | yes |
| lock_cycles | 1,024 or fewer | blocks (model) | 613 / 561 / 677 | yes |
| lock_cycles_wire2 | 1,024 or fewer | blocks, wire = 2 (model) | 540 / 454 / 552 | yes |
| s1_lock (own row) | 1,024 or fewer | blocks (model) | 499 / 474 / 591 | yes |
| duty_cycles | 2,048 or fewer | dcc (model) | 660 / 635 / 662 | yes |
| cmp_hold (own row) | 0 | dcc, 5 ms hold, without offsets and at ss also seed 1 | 0 / 0 / 0 wrong decisions | yes |
| duty_hold (own row) | 0.031 mV or less | dcc (model), five hold time constants | 0.000037 / 0.000076 / 0.000095 mV | yes |
| duty_hold_duty (own row) | 1.28 us or less | dcc (model), the same run | 0.046 / 0.046 / 0.045 us | yes |
| lol_cycles | 8 or fewer | blocks (model) | 7 / 7 / 7 | yes |
| lol_false_alarms | 0 | blocks (model) | 0 / 0 / 0 | yes |
| model_phase_error | 6 ps or less | blocks (model) | 0.97 / 0.78 / 0.35 ps | yes |
| phase_error_wire2 | 6 ps or less | blocks, wire = 2 (model) | 0.53 / 0.80 / 0.82 ps | yes |
| duty_low, duty_high | 48 to 52% | duty | 50.11-50.88 / 49.97-50.89 / 50.12-50.88% | yes |
| duty_mismatch_low, duty_mismatch_high | 48 to 52% | duty_mismatch, tt, six seeds | 49.89-51.31% | yes |
| standby_phase | 6 ps or less | standby | 0.07, 0.06 / 0.39, 0.39 / 0.03, 0.05 ps | yes |
| standby_phase_wire2 | 6 ps or less | standby, wire = 2 | 0.17, 0.16 / 0.07, 0.15 / 0.20, 0.23 ps | yes |
| standby_duty_low, standby_duty_high | 48 to 52% | standby | 48.39-51.47% over the six runs | yes |
| tap_pulse | 45% or more | tapchange | 49.3, 49.0 / 49.0, 48.7 / 49.4, 49.1% | yes |
| tap_pulse_wire2 | 45% or more | tapchange, wire = 2 | 47.8, 48.4 / 48.3, 45.4 / 48.5, 48.0% | yes |
| power | 3 mW or less | power, tt, 1.6 GHz | 0.683 mW | yes |
| power_wire2 | 3 mW or less | power, wire = 2 | 0.773 mW | yes |
| logic_bench | 0 failures | logic | 0 | yes |
| logic_reset | 0 unknown | logic | 0 | yes |
| flow_setup, flow_hold, flow_route | | flow | not built | no, pending |
| jitter (stretch) | | | not built | pending under jitter_estimate |

That commit holds the level-shift duty adjuster with its run latch, the bias block rebuilt for matching, the replica path with the real path's loads, and the duty bench that starts three codes below its sweep's code and judges two counter updates; every duty case of the run converged. The standby bench reads each output edge after exit against the pins, with the lock offset from the same deck run without standby, and bounds the output against its always-on twin at 1 ps (2 ps at wire = 2); the twin gave 0.27 to 0.98 ps, the largest at ss. The adjuster's offsets and range are budgeted in doc/sizing.rst (Duty adjuster), its crossings are in doc/runs/crossings_dcc.rst, the duty bench over 24 further seeds in doc/runs/duty_mismatch_sweep.rst, and the standby bench with threshold offsets in doc/runs/standby_mismatch.rst.

In that run every bench ran each deck it reads; no bench copied another's runs, and nothing else ran on the machine. It took 515.2 CPU minutes, against 808.7 in the clean-clone run of 68c525b on this machine in an earlier session. Every bench took 30 to 45% less, the blocks and line benches too, whose decks and cells did not change, so most of the difference is the machine's speed on the day and not the design's; the dcc bench's comparator hold runs added about 100 CPU s a corner (200 s at ss). The decks are cut to the figures they feed (doc/notes/ci-cpu.rst, Cuts, and the cpu-cut notes of each bench). 515.2 minutes is still over the 200 that a 2-core machine allows in CI's 120 (signoff/pending, ci_cpu): on 2 cores the run would need at least 306 minutes of wall time. The runs that the specification itself names set a floor of about 226 minutes at the earlier session's speed (doc/notes/ci-cpu.rst, The floor under the specification's runs).

| Bench | Runs | CPU minutes | 68c525b | Plan |
|---|---|---|---|---|
| loop | 6 | 249.9 | 391.8 | 93 |
| standby | 12 | 96.0 | 156.6 | 50 |
| duty | 3 | 32.6 | 45.8 | 24 |
| blocks | 6 | 30.8 | 57.6 | 18 |
| fault reruns | 10 | 26.0 | 32.7 | 17 |
| tapchange | 12 | 24.1 | 40.3 | 26 |
| duty_mismatch | 1 | 17.6 | 30.5 | 12 |
| power | 2 | 15.5 | 25.2 | 6 |
| dcc | 3 | 12.1 | 12.3 | 3 |
| line | 6 | 10.5 | 15.9 | 9 |
| logic | 1 | 0.1 | 0.1 | 10 |
| total | | 515.2 | 808.7 | about 270 |

The loop bench's cases took 2,079 to 2,906 CPU s, its settling runs still the largest part; the standby bench's exit run and its run without standby now simulate a copy of the line cut after the selected taps; the dcc bench takes 214 to 297 CPU s a corner, which the comparator and DAC faults rerun at three corners each. Where the CPU goes is in doc/notes/ci-cpu.rst and the benches' CPU notes.

The settling deck loads ref with the divider's first stage as the IP does, and dll_ctrl keeps the free selector on the tap the code came from in tracking, so that a dither at a coarse boundary reverses at the next update (doc/notes/loop-settle-divider-load.rst and dll_ctrl-boundary-reversal.rst).

## Use

Two commands do all the set-up and checking on a fresh machine:

| Command | What it does |
|---|---|
| `make lock` | builds the tools and runs the loop bench at tt, 1.2 and 1.6 GHz, printing its figures |
| `make test` | builds everything, runs the unit tests and the reset test, then `signoff run signoff/strobe_dll.toml` whole |

`make duty-mismatch-sweep` runs the duty bench at tt over seeds 7 to 30, each at all four cases, outside CI (doc/runs/duty_mismatch_sweep.rst). `make loop-crossings` runs the loop bench at ss -40 C 0.665 V 1.6 GHz and at ff 105 C 0.665 V 1.2 GHz, outside CI. `make loop-full` runs the whole loop on transistors at tt, 1.6 GHz (46 minutes of CPU once with the first-cut blocks, doc/runs/loop_full_tt.rst). Each bench of signoff also runs alone outside it, for example `bash bench/duty tt` or `bash bench/standby tt 1.6e9`, and `bench/run DECK CORNER DIR` runs one block testbench.

The tools the project needs, which CI expects on the machine: `signoff` (the project's sign-off command), ngspice 45 with its d_cosim and Icarus bridge, Icarus Verilog, Verilator, Yosys and OpenSTA (`sta`), g++ and make, the ASAP7 kit under `$PDK_ROOT`, and the stock OpenROAD flow's asap7 platform under `$FLOW_HOME` (its standard-cell Liberty and Verilog, read by the power bench for the logic).

## Benches

signoff runs these command benches, each at tt, ss and ff unless its rows say otherwise. Every bench prints its CPU seconds as `cpu_s`, and CI prints each run's figure and the total, the fault reruns included. Every bench runs each deck it reads and shares no results with another bench, so a bench run alone gives the figures it gives in CI (doc/notes/shared-block-runs.rst). bench/ngrun runs each ngspice deck of every bench and reads its log the same way for all of them, a stop on a deck's condition included (doc/notes/loop-whole-stop-message.rst); bench/cpu_sum adds up the CPU of a bench's runs, and CI prints each bench's total, the whole run's and the wall time a 2-core machine would need, the total over 2 plus the longest single run.

| Bench | Rows | What runs |
|---|---|---|
| loop | lock_tt, lock, phase_error, model_agree | line fit and probe, the settling run, the event model on the same phase step, and the whole IP on transistors from the settled state (below) |
| line | line_range, line_range_wire2 | the line, selectors and interpolator from tap 6 to tap 58 through the even selector |
| tapchange | tap_pulse, tap_pulse_wire2 | the line and interpolator on transistors with the selector sequence of the logic, both directions |
| blocks | lock_cycles, lol_cycles, lol_false_alarms, model_phase_error, s1_lock and the wire = 2 rows | receiver, replica, gate, detector, divider, line and interpolator decks, then the event model |
| dcc | duty_cycles, cmp_hold, duty_hold, duty_hold_duty | adjuster, pump, comparator (offset and polarity, and its zero after a 5 ms hold in bench/dcc_cmp_hold.sp) and output buffer decks, then the event model's duty runs from reset and its long run with the comparator's hold |
| duty | duty_low, duty_high | bias, adjuster, DAC, pump, comparator and both output buffers on transistors, with the logic's counter in d_cosim, started three codes below the code of a DAC sweep and run for two counter updates (1.2 and 1.6 GHz, 40 and 60% input). A case whose counter steps away from the sweep's code, whose last step does not move the pump differential against its decision, or whose sweep lost a pulse fails both rows |
| duty_mismatch | duty_mismatch_low, duty_mismatch_high | the duty bench at tt over six fixed seeds of threshold offsets |
| standby | standby_phase, standby_duty_low, standby_duty_high | line, interpolator, duty corrector, ogate, bias and obuf on transistors with the logic in d_cosim, stby counted from the port |
| power | power, power_wire2 | the whole IP in lock at 1.6 GHz, and the logic's power from OpenSTA on its Yosys netlist with the activity of a gate-level run |
| logic | logic_bench, logic_reset | the self-checking logic bench around the event model (bench/logic/README.md), and the four-state reset test in Icarus |

## The loop bench

The closed loop is judged in two runs at each corner and frequency, because the whole IP takes over 30 minutes a corner to settle on transistors. The script bench/loop first measures the line, selectors and interpolator on transistors (bench/line_taps.sp and bench/pi_steps.sp, at 1.6 GHz for both frequencies, the same decks as the blocks bench's) and fits their behavioural stand-in (bench/verilog/line_beh.sv), with the duty adjuster itself as the interpolator's load and the stand-in's output edges as slow as the interpolator's. A probe run of 20 cycles with the codes held measures where the feedback edge sits at the detector over its last four cycles (checked against the four before within 1 ps), and the stand-in's own delay, which runs 2 to 3 ps behind its fit because of the bridges and the co-simulation; the fit of the settling run takes that lag out, and the lock point that the search would find, from cell 6 with the inversion read there, is computed from both (doc/notes/loop-stand-in-offset.rst). The probe names vdd in its presets, because a uic start with vdd at 0 V runs the duty adjuster early for its first 13 ns or so (doc/notes/dcc_adj-start-mode.rst); with vdd named, the feedback edge came within 0.1 ps of its 48-cycle place by cycle 20 at tt, ss and ff, 1.6 GHz (``LOOP_MODE=probe bash bench/loop CORNER 1.6e9``, schematic, wire = 1; that mode stops after the plan). The settling run then starts 4 or more fine steps from the planned lock point, on whichever side is nearer with a coarse boundary on the way, from the probe's end state, with the line, selectors, interpolator and divider behavioural and every other block on transistors, the gate loaded by a copy of the line's input stage and ref by a copy of the divider's first stage as in the IP, and vdd named in its presets. Its first two updates are ignored, as in the model's run of the same step: the second still reads the detector while the feedback moves after the jump from the probe's code, and the third reads it within 0.35 ps of its settled place (doc/notes/cpu-cut-loop-bench.rst). It stops at the end of the divider cycle in which the lock flag has been read high at three updates in a row or more and the last update stepped the code up, so that the whole-IP run starts on the upper code of the dither with a step down pending (the logic raises a done signal, and the deck stops on the next end of a divider cycle, where a grid source puts a time point; doc/notes/loop-settle-stop.rst), and after 192 cycles at most, which a three-code dither from a start 8 codes away needs (22 updates).

The event model (model/) then runs the same phase step: the same start codes, ignored updates and divider count, its blocks from the receiver, replica, gate, detector, divider, line and interpolator decks of the same bench invocation, and fb - ref at the start code from the probe and the line fit. `step_agree_pct` (model_agree) compares the two responses by the two numbers that describe a bang-bang loop's answer to a phase step: its dead time, the time from the step to the first update that moves the code, and its slew, the codes moved from the start by the update before the first decision that points back (the turn), over the updates from the first move to it. Codes held after the turn, where the selectors at a coarse boundary cannot follow a dither, belong to the dither and not to the step response. It is the larger of the two relative differences of the model from the settling run, in percent. A model with twice the step size is 100% off in slew, and one update more latency moves the dead time by one update in three or four; the unit test in meas/test_loop.cpp checks both, in both orders. The lock point itself is not part of this figure: the model's static error is judged by model_phase_error.

Last, the whole IP on transistors runs from the settled state until it has turned: the logic raises a done signal 2 ps after the first update, from the third on, whose direction differs from the one before, and the deck stops on it; without a turn it stops after ten updates (74 input cycles). At tt, 1.6 GHz it turned at its fourth update, where a coarse boundary holds the step down for one update, and at ss, 1.2 GHz at its third (doc/notes/cpu-cut-loop-bench.rst; doc/notes/loop-stand-in-offset.rst gives the size of the offset between the two runs' lock points). Every node of the core is preset from the end of the settling run, the line from a short run of the line alone with the settling run's input replayed, and the logic from its registers, so that the run starts in the settled state and acts on its own decisions. The figure `locked` is 1 when the settling run sets and holds the lock flag and the whole-IP run shows a divider count of 8, a correction of the right sign at every update, at least one reversal, and a pump differential that moves by no more than 8 mV. `phase_error_ps` is the mean output-to-pin error over the whole dither period that the run shows, or, where the run still steps toward its own lock point and turns only once, over the two codes of that turn, which bracket the lock point. The bench prints which (`whole_dither`).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | block subcircuits, and the levels above them (dline, dll_line, dll_core, dll_top) |
| bench/ | block testbenches, the command benches and their decks, Verilog stand-ins and wrappers, the logic's reset test and bench driver |
| rtl/ | the control logic |
| model/ | the event model around the Verilated logic, its unit tests and the logic bench |
| meas/ | waveform measurement code and its tests |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, block figures, sizing tables, run records and design notes |
| tests/ | inputs of the unit tests, and planted faults |
