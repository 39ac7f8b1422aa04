Code changes of the DAC sweep
=============================

The DAC sweep of the duty bench stopped at tt, 1.47 GHz with a time step too small on a DAC code source (vd4), at the corner of the change from code 56 to 63 at 13.0132 ns.
The run at 1.33 GHz ended normally.

Each code source is a piecewise-linear source with a 20 ps ramp, set 0.1 period after a rising input edge, and its corners were written with six significant digits.
The clock source is a tanh trapezoid and has no corners, and the transient steps are limited to 1 ps, so the only breakpoints were the corners of the code sources and the stop.
After each breakpoint ngspice takes steps of 0.1, 0.2, 0.4 and 0.8 ps and then steps of 1 ps, so the time points lie 1.5 ps plus a whole number of picoseconds after the last corner.
At 1.47 GHz the rounded corners 11.6727 ns and 13.0132 ns are 1,340.5 ps apart, so a time point came within rounding of the next corner, and the step that was left was 1e-24 s.
The same corners written with all their digits, or rounded to whole picoseconds, ran through.
The stalls on the last step that some 1.6 GHz sweeps showed (the note on time steps in the co-simulated duty run) would fit the same cause, since there the corners fall on half picoseconds and the stop on a whole one, but no run checked it.

Every corner and stop time of the sweep is now a whole number of picoseconds, and the largest step is 2.5 ps.
After a corner the steps are 0.25, 0.5, 1 and 2 ps and then 2.5 ps, so the time points fall on quarter picoseconds and never within rounding of a corner.
The code is still set about 0.1 period after a rising input edge, away from the falling ramp, so the bench runs at any frequency from 1.2 to 1.6 GHz.

The larger step halved the CPU time of a sweep (55 s to 30 s at 1.47 GHz).
It moved the swept high times by 0.15 ps at most, or 0.04 of a code, and in a closed run at 1.33 GHz it moved the duty figures by 0.008% at most.
The runs at 1.33 and 1.47 GHz are recorded in the run record of the duty bench at other frequencies.
