CPU cut of the tap-change bench
===============================

The tap-change bench runs bench/tapchange.sp twice a case.
The first run holds the codes and finds where each tap pair splits at the interpolator inputs, and the sequence run makes the eight code changes placed from those splits.
The figure min_pulse_pct (rows tap_pulse and tap_pulse_wire2) is the shortest output pulse from the fill of the line to the end of the sequence run, and the pulses that set it are the ones around the code changes.
Two changes shorten both runs.
Neither drops a code change or moves one against its split.

Line on transistors up to t20
-----------------------------

The sequence uses taps t6 to t9, and only the selects se3, se4, so3 and so4 move.
A tap past t20 reaches nothing but its own selector leaf, which is deselected for the whole run and holds its output high whatever the tap does.
The deck therefore places cells 1 to 20 of dcell in place of dline, and the leaf inputs of t21 to t64 are tied low.
This leaves out 45 cells (the dummy cell at t64 included), so the deck has 1,036 transistors instead of 1,396.
Cell 21 no longer loads t20, but t16, the last tap the bench measures, still has four loaded cells after it.

The far taps could reach the output only as charge kicked through the gates of deselected leaves.
A sequence run with the short line and the code times of the full-line run (tt, 1.6 GHz, wire = 1, the same e1 to e8) moved no output pulse by more than 0.008 ps, and step2_offset_ps by 0.002 ps.

First change one period earlier
-------------------------------

The sequence waited for the first edge to reach t64, 1.0 to 1.7 ns, before the first code change.
The bench still works out the schedule from that fill, because the fill decides whether the first search step splits rising or falling edges.
All eight changes are then moved earlier by as many whole periods as the fill of t20 allows, so that the first change still comes at least half a period after the t20 edge reaches the interpolator.
The line repeats the same period, so every change keeps its phase against the input and its split.
At 1.2 GHz with wire = 1 (tt and ff) no whole period is gained, and in every other case the sequence starts one period earlier and is 0.625 or 0.833 ns shorter.
Pulses are measured from the first edge at t20 (line_filled), and the bench still fails when that edge comes less than half a period before the first change.

The first whole high pulse at the output is about 0.1 ps longer than the later ones (307.316 against 307.215 ps at tt, 1.6 GHz, wire = 1).
The short line with the old code times gave the same pair (307.314 and 307.214 ps), so the far line is not the cause.
No change may fall into that pulse, and it must not be measured.
In all twelve runs below the t20 edge came 57 to 77 ps after the first rising output edge, so that pulse is left out, and the first change comes later still.

A first version placed the first change from the fill of t20 alone.
At ss, 1.6 GHz, wire = 1 its first search step then split rising edges instead of falling ones, which is another case (min_pulse_pct 48.628 against 48.717 before the change), so the phase of the whole line is kept.

Runs
----

The runs below are ``WIRE=W bash bench/tapchange CORNER FIN``, one at a time beside six to nine ngspice runs of other work on the 8 cores (load 7 to 9).
The runs before the change were made on commit 59f2c5b.
CPU seconds of single runs under that load vary by 20 to 30%.

====================  ========  ==========  =========  ==========  =========  ==========  =========
Case                  Run       CPU s       CPU s      ns before   ns after   Points      Points
                                before      after                             before      after
====================  ========  ==========  =========  ==========  =========  ==========  =========
tt, 1.6 GHz           first     49.6        29.0       0.91        0.91       940         940
tt, 1.6 GHz           sequence  253.9       161.8      4.78        4.16       4,933       4,297
ss, 1.6 GHz           first     39.9        30.0       0.91        0.91       940         940
ss, 1.6 GHz           sequence  255.9       153.6      5.18        4.55       5,340       4,704
tt, 1.2 GHz, wire 2   first     40.9        37.7       1.02        1.02       1,046       1,046
tt, 1.2 GHz, wire 2   sequence  248.3       192.9      6.36        5.52       6,509       5,663
====================  ========  ==========  =========  ==========  =========  ==========  =========

Both runs of a case have 1,396 transistors before and 1,036 after.
A case took 303.5, 295.8 and 289.2 CPU seconds before and 190.9, 183.5 and 230.6 s after, in the order of the table.
The points are the data rows that ngspice reports, one for each accepted time point, and the step stays at 1 ps.

The same three cases were then run again with the bench before and after the change side by side, so that each pair shared the same load (5 to 7).
These runs gave the same figures as above.

====================  ========  ==========  =========
Case                  Run       CPU s       CPU s
                                before      after
====================  ========  ==========  =========
tt, 1.6 GHz           first     38.1        26.6
tt, 1.6 GHz           sequence  188.8       164.1
ss, 1.6 GHz           first     44.6        32.0
ss, 1.6 GHz           sequence  254.6       154.3
tt, 1.2 GHz, wire 2   first     55.1        39.0
tt, 1.2 GHz, wire 2   sequence  275.1       144.7
====================  ========  ==========  =========

Over the three cases the paired runs took 856 CPU seconds before and 561 s after, 0.65 times as much.
The tt, 1.6 GHz pair is the odd one out.
Its two sequence decks were run once more side by side with ngspice's rusage and took 219.4 s for 16,488 Newton iterations at 4,934 time points before, and 140.3 s for 13,452 iterations at 4,298 time points after.
That is 13.3 against 10.4 ms an iteration, close to the ratio of the transistor counts.

Figures
-------

The bench prints these figures for the same three cases (wire = 1 unless given):

=================  ===============  ===============  ===============  ===============  ===============  ===============
Figure             tt, 1.6 GHz                       ss, 1.6 GHz                       tt, 1.2 GHz, wire 2
-----------------  --------------------------------  --------------------------------  --------------------------------
                   before           after            before           after            before           after
=================  ===============  ===============  ===============  ===============  ===============  ===============
min_pulse_pct      48.9855023       48.985249        48.7172609       48.7173164       47.8021455       47.8021775
shortest_high_ps   306.15939        306.157806       304.482881       304.483228       398.351212       398.351479
shortest_low_ps    314.329339       314.329477       319.346581       319.3461         420.393175       420.393859
shortest_at_s      3.48782558e-09   2.86282522e-09   4.19963472e-09   3.57463479e-09   2.94399582e-09   2.11066216e-09
longest_pulse_pct  52.73861         52.7383217       53.2222014       53.2221831       54.3457268       54.3457011
pulse_count        11               11               12               12               11               11
step1_offset_ps    0.0855           0.08615          -1.008           -1.008           1.857            1.8575
step1_window_ps    13.291           13.2911          17.682           17.682           17.736           17.735
step2_offset_ps    -1.0175          -1.0185          -3.0165          -3.0165          -0.3865          -0.386
step2_window_ps    13.121           13.121           17.455           17.455           17.867           17.868
line_filled        9.83247E-10      4.00052E-10      1.26016E-09      4.88806E-10      1.27502E-09      4.93393E-10
=================  ===============  ===============  ===============  ===============  ===============  ===============

min_pulse_pct moved by 0.00025, 0.00006 and 0.00003 percentage points.
The signoff table prints it to three decimals, which at tt, 1.6 GHz read 48.986 before and 48.985 after, because that figure lies on a rounding boundary.
shortest_at_s is one period earlier where the sequence starts one period earlier, and line_filled is now the first edge at t20.

The output pulses of the sequence runs, aligned on the code changes, are given below in ps.
A pulse holds a change when the 50% point of that code source lies within it.
The largest difference is 0.0018 ps (tt, 1.6 GHz, the pulses holding e3 and e4).
In the first runs the edges moved by 0.003 ps at most (first_fall_t16 at tt, 1.6 GHz).

==========  ==========  ==========  ==========  ==========  ==========  ==========
Pulse       tt, 1.6 GHz              ss, 1.6 GHz              tt, 1.2 GHz, wire 2
----------  ----------------------  ----------------------  ----------------------
            before      after       before      after       before      after
==========  ==========  ==========  ==========  ==========  ==========  ==========
holds e1    314.329     314.329     316.649     316.650     420.393     420.394
holds e2    323.751     323.751     325.726     325.725     430.724     430.725
after e2    317.859     317.860     305.029     305.029     425.567     425.567
holds e3    308.733     308.735     332.639     332.639     398.351     398.351
holds e4    329.616     329.615     310.430     310.431     452.881     452.881
holds e5    307.668     307.667     319.564     319.563     408.769     408.769
after e5    318.054     318.055     306.182     306.182     425.565     425.565
holds e6    306.159     306.158     319.449     319.449     406.569     406.569
holds e7    318.201     318.203     304.483     304.483     425.823     425.823
holds e8    306.745     306.744     319.347     319.346     407.652     407.653
after e8    317.552     317.554     304.909     304.909     424.768     424.768
==========  ==========  ==========  ==========  ==========  ==========  ==========

Other cases
-----------

The other nine cases ran with the change only.
Their reference is the clean-clone CI run of commit c0346ae, whose tap-change decks give the same output as those of 59f2c5b (the runs before the change above repeat its pulses exactly).
The largest difference is taken over the eleven pulses from the one holding e1 to the end.

====================  =============  =============  =========  =========  ============  ========
Case                  min_pulse_pct                 pulse_count             Largest       CPU s
--------------------  ----------------------------  --------------------  ------------  --------
                      c0346ae        after          c0346ae    after      difference    after
====================  =============  =============  =========  =========  ============  ========
tt, 1.2 GHz           49.3255143     49.3254292     11         12         0.0010 ps     225.9
tt, 1.6 GHz, wire 2   48.4005451     48.4005388     12         12         0.0013 ps     170.1
ss, 1.2 GHz           49.0066383     49.0066421     11         11         0.0017 ps     210.0
ss, 1.2 GHz, wire 2   48.2524404     48.2524689     12         12         0.0026 ps     236.9
ss, 1.6 GHz, wire 2   45.4061809     45.4062859     12         13         0.0010 ps     220.1
ff, 1.2 GHz           49.4139369     49.4140164     11         12         0.0018 ps     174.8
ff, 1.2 GHz, wire 2   48.4884881     48.4885825     12         11         0.0012 ps     177.7
ff, 1.6 GHz           49.1468046     49.146702      12         11         0.0141 ps     181.1
ff, 1.6 GHz, wire 2   47.9646031     47.9646042     11         11         0.0004 ps     147.0
====================  =============  =============  =========  =========  ============  ========

Where pulse_count differs, the measurement from the t20 edge takes in one steady pulse more or less before the first change.
The largest difference, 0.014 ps at ff, 1.6 GHz, is in the pulses holding e3 and e4, where step1_offset_ps moved from 0.493 to 0.495 ps, and longest_pulse_pct there moved from 52.44584 to 52.44383.
Over the twelve cases a run with the change took 147 to 237 CPU seconds, 2,350 s in all.

Open points
-----------

A case still takes 147 to 237 CPU seconds beside the other work, against about 90 s aimed for.
The sequence needs about 4.5 periods for its eight changes and one for the pulse before the first, and the selectors, which stay whole, are 680 of the 1,036 transistors.
The first run (29 to 38 s) simulates the same circuit as the sequence run up to the first change.
A single ngspice run that placed the changes itself would save it, but that was not tried.

The CPU figures are single runs under load.
``signoff sim`` was not run for this bench, and the runs with ``TAPCHANGE_IDLE`` or ``TAPCHANGE_SHIFT`` were not repeated.
