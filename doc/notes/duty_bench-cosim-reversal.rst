Time reversal in the co-simulated duty run
==========================================

With the largest time step of the closed duty run raised from 1 ps to 2.5 ps, the run at tt, 1.33 GHz and 40% input printed "Error: time reversal (6.069358e-09->6.06886114e-09) in Icarus Shim VPI!" at the first comparator strobe, and again at the first counter update.
Both are moments when the logic changes an output.
The bench stops on any error line.
The first 13.5 ns of the same run showed both reversals at a 2 ps step and none at 1.5 ps, and the bench had never shown one at 1 ps.

The logic answered 1 ps after its input (the delay of the d_cosim model), so with steps over 1 ps an output can fall inside an analog step that has already been tried, and the step is then cut back to it after Icarus has advanced.
That is the likely cause, and it was not traced further.
The delay is now 3 ps, more than the 2.5 ps largest step, and the same run printed no reversal.
The 2 ps it adds to cmp_clk, cmp_az, pump_eq and the DAC code is small against their 20 ps bridge edges and the 48 cycles between updates.
A reversal in a later run would still stop the bench.
