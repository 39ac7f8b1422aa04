CPU time of the standby testbench
=================================

The standby testbench finds the lock code and the dac code of its case with its own runs, then simulates the exit from standby with the receiver, inversion gate, line, interpolator, duty corrector, both standby gates, both output buffers and the stby input buffer on transistors.
The exit run has 1,706 transistors against the 1,550 of the plan, and the plan allows a case 3.5 to 4.7 CPU minutes (210 to 280 s).
In the last clean-clone CI run a case took 420 to 630 s.
Every transistor run is held to a 1 ps step, and ngspice takes close to one time point a picosecond in each of them (6,426 points in the 6.25 ns exit run at tt, 1.6 GHz), so the CPU time of a run follows its simulated time.

Runs of a case
--------------

=========  ========================================  ===========================  ==========================================
Run        Gives                                     Simulated, commit 904388d    Simulated now
=========  ========================================  ===========================  ==========================================
line_taps  tap, selector and interpolator delays     1.5 periods + 1.8 ns at fin  the same at 1.6 GHz, once a corner and wire
pi_steps   interpolator steps                        17 periods + 250 ps at fin   the same at 1.6 GHz, once a corner and wire
sweep      dac code, duty corrector start state      12 periods                   8 periods
probe      detector offset, line input duty          6 periods                    6 periods
line_rest  line start state                          2.5 ns                       2.5 ns
exit       standby figures                           10 periods                   9.5 periods, on KLU
=========  ========================================  ===========================  ==========================================

Line and interpolator runs
--------------------------

line_taps and pi_steps run at 1.6 GHz for both input frequencies.
In the run of commit 904388d at tt the decks at 1.2 and 1.6 GHz gave tap delays within 0.015 ps and interpolator delays within 0.14 ps.
The falling edge through the selectors and the interpolator differed most, by 0.22 ps at wire = 1 and 0.41 ps at wire = 2.
The plan of both 1.2 GHz cases gave the same lock code (361 and 226) with the 1.6 GHz figures, and the line output duty moved by less than 0.02%.

With the frequency gone from them, both decks were the same for the two frequencies of a corner and wire, and for a time each was run once and copied between the cases and benches of a signoff run (in the clean-clone CI run of 6d64e2a the twelve cases took 3,139 s against 4,494 s in that of 13575b9).
That copying is gone: benches share no results (see the note on block runs shared between benches), and each standby case runs both decks itself.

Dac sweep
---------

The sweep steps codes 24, 32 and 40 after its two cycles at mid-scale.
The settled code was 30 in all four tt cases, between 24 and 32.
The dac code is interpolated between the two codes that bracket the target, so it is the same as from the sweep of 16 to 48 whenever it lies inside 24 to 40.
Where it lands on 24 or 40 the testbench runs the sweep of 16, 24, 32, 40 and 48 as well and takes the code and the duty corrector start state from it.
The span at ss and ff is not known, so a case there can cost the 12 periods of that sweep on top of the 8.
The exit run now starts its duty corrector from the end of the sweep at code 40 instead of 48.

Exit run
--------

At tt the output rises 22 to 31 ps after its input cycle starts at the pin, so the last 0.96 period of the run of ten periods held no edge that is measured.
The run now stops 9.5 periods after tstart, and the window from the fourth cycle after stby falls still holds the output edges of cycles 6 to 9.
The testbench fails where the window holds fewer than four rising edges.
Nothing before stby falls was shortened, because the twin edges of the period before the fall, the closed-gate check and the logic's walk from the entry code to the held code all depend on that time.

The exit deck uses KLU.
Two 1.5 ns runs of the exit deck of tt, 1.6 GHz, one with KLU and one with Sparse, side by side, had the same time points and agreed within 0.3 uV on every saved node, in 56 s against 66 s.

Measured
--------

Both runs are ``signoff sim signoff/strobe_dll.toml standby --corner tt -j 2`` with STANDBY_JOBS=1 (schematic, two ngspice runs of the testbench at a time, on an 8-core machine that ran other benches beside them).
The first is of commit 904388d (build/signoff/standby_tt_before), the second of commit 79f802f (build/signoff/standby_tt_after).
All figures are CPU seconds, and a case's total is the cpu_s that it prints.
The line runs are line_taps and pi_steps together.

Commit 904388d:

=================  =========  =====  =====  =====  =====  =====
Case               line runs  sweep  probe  rest   exit   total
=================  =========  =====  =====  =====  =====  =====
tt 1.2 GHz         117        39     46     30     353    585
tt 1.6 GHz         106        26     31     32     277    471
tt 1.2 GHz wire 2  128        40     46     23     367    604
tt 1.6 GHz wire 2  107        46     33     32     259    478
=================  =========  =====  =====  =====  =====  =====

Commit 79f802f:

=================  =========  =====  =====  =====  =====  =====
Case               line runs  sweep  probe  rest   exit   total
=================  =========  =====  =====  =====  =====  =====
tt 1.2 GHz         0          23     51     23     342    439
tt 1.6 GHz         133        16     39     26     255    468
tt 1.2 GHz wire 2  148        25     44     27     289    533
tt 1.6 GHz wire 2  0          20     39     34     211    304
=================  =========  =====  =====  =====  =====  =====

The four cases took 2,138 s in the first run and 1,743 s in the second.
The machine carried a load of 5 to 6 during the first run and 9 to 12 during the second, and decks that did not change took up to 30% more CPU time in the second (line_taps 104 to 113 s against 75 to 90 s, the probe 39 to 51 s against 31 to 46 s).
To compare the exit runs under the same load, the exit folders of tt, 1.2 GHz from both runs were run again side by side: 312 s for the deck of commit 904388d and 265 s for that of commit 79f802f.

The standby figures of the same cases:

=================  ==============  ================  ================
Case               Shift (ps)      Duty low (%)      Duty high (%)
=================  ==============  ================  ================
tt 1.2 GHz         0.442, 0.443    49.822, 49.819    49.822, 49.819
tt 1.6 GHz         0.491, 0.491    50.007, 50.007    50.060, 50.059
tt 1.2 GHz wire 2  0.632, 0.636    50.212, 50.212    50.212, 50.212
tt 1.6 GHz wire 2  0.730, 0.731    50.271, 50.267    50.273, 50.269
=================  ==============  ================  ================

The first value is of commit 904388d and the second of commit 79f802f.
The shift moves with the dither offset, which is half the interpolator step from the 1.6 GHz line fit, and the duty with the duty corrector's start state.

In the clean-clone CI run of commit e65ccf9 (every corner, with every other bench beside it) the twelve cases took 3,951 s against 6,079 s in the CI run of commit 915d8c1: 382 to 440 s at 1.2 GHz, whose cases ran the line runs, and 225 to 276 s at 1.6 GHz, whose cases copied them.
Every dac code fell inside the short sweep, every exit window held four output edges, and every row was met (standby_phase 0.36 to 0.51 ps, 0.42 to 1.20 ps at wire = 2, duty 49.77 to 50.06%).

Open items
----------

A case at 1.2 GHz still takes more than the plan allows: its exit run took 214 to 268 s in that CI run, and the case also runs the line runs for both frequencies. The bench took 66 minutes against the 50 of the plan.
The mismatch seed, which runs outside CI, was not run with these changes.
