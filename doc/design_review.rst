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
     - Built in dll_ctrl.sv. Model rows lol_cycles and lol_false_alarms and the logic bench with random metastable resolution: not built yet.
   * - R2
     - A decision one update old gives a limit cycle of four codes, so four reversals in eight updates never happen and the lock flag never sets.
     - high
     - The detector output is loaded at divider count 4, so the decision read at an lclk edge reflects the code applied at the previous edge. The limit cycle is two codes.
     - Loop bench settling run (the flag and the two-code dither, at tt). Model row lock_cycles: not built yet.
   * - R3
     - Under the glitch-free rule every coarse cell costs two updates, and lock from reset takes about 1,216 cycles.
     - high
     - The weight moves whole onto the leading selector and the freed selector moves on the following falling lclk edge, one tap past the weighted one.
     - Built in dll_ctrl.sv. The behavioural loop in Icarus reports any selector moved while it carries weight. Model row lock_cycles and the logic bench: not built yet.
   * - R4
     - An adjuster that moved both edges moved the lock point beyond the line while the search ran (ff, 1.2 GHz, 40% duty).
     - high
     - The duty adjuster moves the falling edge only. Both early keeps inv 1, both late keeps inv 0.
     - The dcc_adj bench prints the rising-edge shift over the adjuster range. Model lock_cycles over start phases: not built yet.
   * - R5
     - A slow analog path and a 4 ps DAC step make the counter swing over four or five codes, up to 2.25% duty error with mismatch.
     - medium
     - Duty-loop time constant at most 24 cycles, LSB 3 ps, one DAC step in the budget.
     - The dcc_loop bench prints the time constant. Model row duty_cycles and the duty bench: not built yet.
   * - R6
     - The equaliser opened with the gate on standby exit, so the pump integrated the dead output of the first cycle.
     - high
     - The pump stays equalised after exit. The logic releases it one lclk after the gate opens, which is later than two output rising edges at every frequency.
     - Standby bench: not built yet.
   * - R7
     - The retimed decision and the gate enable change at times that some legal frequency, duty and lclk insertion delay make coincide with the capture edge.
     - medium
     - Decision loaded in the reference domain at divider count 4, stable for 8 input cycles around the lclk edge. The SDC bounds the insertion delay.
     - The pd and div8 benches print the load window. As built, ld is high during count 4 and the load flop loads at the reference edge that ends it, so the decision is stable from 3 cycles before to 5 cycles after the lclk edge (at tt, 1.6 GHz, -1,928 to +3,072 ps), not centred on it. The decision still reflects the code of the previous lclk edge at every corner the loop bench ran. Flow rows flow_setup and flow_hold: not built yet.
   * - R8
     - 33 even taps on a 32:1 selector reach only 63 cells, and ff cold may not be the fastest corner at 0.735 V.
     - medium
     - Even selector 33:1, range measured tap to tap through the selectors, cell sized at the faster of ff cold and ff hot.
     - The line_taps deck (run by the loop bench at every corner). Row line_range in the blocks bench: not built yet. Crossing runs: see doc/runs.
   * - R9
     - Two planted faults could not fail their rows.
     - medium
     - Faults that fail decisively: tap wire written as a local net, replica dummy written as 5f for 50f.
     - The four fault entries: not written yet.
   * - R10
     - The whole IP is about 1,450 devices, and settling it on transistors takes over 30 minutes a corner.
     - high
     - Two-run form: a 128-cycle settling run with behavioural line, selectors, interpolator and divider fitted at the corner, and ten cycles of the whole IP on transistors started in lock.
     - Loop bench rows lock_tt and lock. The make target loop-full records the whole transistor loop at tt.
   * - R11
     - A window shorter than one dither period can read 6.4 ps of phase error from a correct loop.
     - low
     - Phase error is the mean over whole dither periods.
     - The loop bench runs ten cycles at each code of the settled dither and averages the two. Unit tests of the measurement code.
   * - R12
     - The replica receiver was driven by full-swing edges and the real one by 40 ps pad edges at 0.3 V swing.
     - medium
     - The replica buffer drives the replica receiver through a resistor network that reproduces the pads' swing, common mode and edge.
     - The replica bench prints the mismatch. Row model_phase_error: not built yet.
