Loop bench at tt
================

Run: ``bash bench/loop tt 1.6e9`` and ``bash bench/loop tt 1.2e9`` (the make target lock), outside signoff, on one machine shared with other runs. The settling run has the line, selectors, interpolator and divider behavioural, fitted at the corner in the same run, and every other block on transistors. The ten-cycle runs are the whole IP on transistors (schematic, wire = 1).

Results
-------

====================================  =================  =================
Figure                                1.6 GHz            1.2 GHz
====================================  =================  =================
line range t64 - t0 (line_taps)       848 ps             848 ps
planned lock point, inversion         229, inv 0         480, inv 0
settling start                        223                475
lock flag, settling run               set, held          set, held
settled dither                        227 to 229         479 to 480
ten-cycle divider count               8.01, 8.01         8.01, 8.01
ten-cycle decision, step              early, up; early,  early, up; late,
                                      up                 down
detector offset (fb - ref) per code   -1.86, -0.06 ps    -0.66, +0.03 ps
output to pins per code               -0.04, +1.76 ps    +0.80, +1.50 ps
locked                                1                  1
phase_error_ps                        0.86               1.15
====================================  =================  =================

At 1.6 GHz the dither spans three codes, 227 to 229, and moved up by one code while the duty counter stepped from 31 to 30. That step moves the rising edge of the duty adjuster slightly, but the run does not separate it from the movement of the pump, so the cause is not established. At 1.2 GHz the lock point sits on the coarse boundary at 480, so each reversal there costs one update to move the free selector. The duty counter walked from 32 to 30 during the 128 cycles and the pump differential settled near -45 mV at 1.6 GHz and -54 mV at 1.2 GHz, so the duty loop had not finished its walk by the end of the settling run. Both ten-cycle runs at 1.6 GHz read early, because the whole-IP line is about one fine step faster than the fitted stand-in at that code.

CPU
---

=====================  ===========  ===========  =============================
Run                    1.6 GHz      1.2 GHz      Plan
=====================  ===========  ===========  =============================
line_taps              55 s         62 s
pi_steps               27 s         33 s
div8                   29 s         28 s
probe (6 cycles)       18 s         22 s
settling (128 cycles)  390 s        493 s        12 min and 16 min
ten cycles, each       192, 203 s   282, 270 s   3 to 4 min
=====================  ===========  ===========  =============================

The settling run is well inside the plan because every loop deck sets ``abstol=1e-10``, which moves tap delays by under 0.02 ps. The ten-cycle runs at 1.2 GHz take 4.5 to 4.7 minutes, over the plan's 3 to 4 minutes, and the bench runs two of them, one at each code of the dither, in parallel.
