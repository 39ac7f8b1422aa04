CPU time of the block decks
===========================

The blocks and loop benches run seven block decks at each corner and wire factor for the event model's parameters: the detector (bench/pd.sp), the divider (div8.sp), the gate (gate.sp), the replica (replica.sp), the receiver (rx.sp), the line (line_taps.sp) and the interpolator (pi_steps.sp).
The standby, power and line benches run line_taps.sp and pi_steps.sp as well.
Every transient runs at a 1 ps step, so the CPU time of a deck follows its simulated time and its transistor count.

The event model prints its static phase error to six digits, and that figure moves with very small changes of the block figures.
At tt, tap delays up to 0.025 ps longer moved it from 0.971147 to 0.967347 ps, and a replica mismatch 0.009 ps larger moved it to 0.980224 ps.
A deck is therefore shortened only where the edges that the model reads stay where they were: by ending it after its last measured edge, or, for the detector, by a sweep that visits the same grid of offsets.

=======  =======================================  =================================  ================
Deck     Before                                   After                              Points
=======  =======================================  =================================  ================
pd       two sweeps of 42 cycles, 54.35 ns        two sweeps of 21 cycles, 28.10 ns  56,562 to 29,321
div8     34 periods at 1.0 and 1.8 GHz, 52.89 ns  22 periods at each, 34.22 ns       53,742 to 34,782
replica  9 periods at 1.6 GHz, 5.63 ns            7.5 periods, 4.69 ns               5,772 to 4,809
gate     21 periods at 1.6 GHz, 13.12 ns          19 periods, 11.88 ns               13,394 to 12,122
=======  =======================================  =================================  ================

The line, interpolator and receiver decks did not change.

Detector
--------

The deck moves fb against ref by 0.2 ps a cycle, once upwards and once downwards, and takes each flip point as the midpoint of the two offsets between which the decision changes.
The former sweeps ran from -4.2 to +4.2 ps and from +4.2 to -4.2 ps, while the flip points found at all corners and wire factors lie between -0.9 and +1.2 ps.

Each sweep now starts further in on the same grid and runs 21 cycles: the rising sweep skips its first 12 cycles and starts at -1.8 ps, the falling sweep skips 10 and starts at +2.2 ps.
The number skipped is even because the first stages of the two dividers toggle on every edge and move ref by about 0.3 ps between even and odd cycles, so each offset still meets the same divider state as before.
In the clean-clone CI run of commit c0346ae the flips lie 7 to 16 cycles into the rising sweep and 6 to 16 cycles into the falling one.
The deck fails when a sweep has no flip, or when the flip lies in its first 4 or its last 2 cycles.

A falling sweep that starts from the rising flip was tried and not kept.
It skipped 2 floor((14.5 - 5 x)/2) cycles, x being the rising flip in ps, and ran 16 cycles, which would have saved 5 cycles a run.
At ff with wire = 2 it started 0.4 ps higher than the sweep above, one offset next to the flip came out 0.06 ps lower (0.840 against 0.903 ps), the decision there was late, and the falling flip moved from 0.9925 to 0.776 ps.
The skip of 10 cycles gave the flip of the former sweep at every corner run, and the flips sit so close to the threshold that a sweep must not be moved without running every corner and wire factor again.

The capture window is now read once, from the rising sweep.
dec comes up high from the uic start and falls at the first load, and that change gives the clock to dec time.
The load edge counted to lclk is the last ld pulse ahead of the last lclk edge, at least 4 cycles after the start, because the dividers can pulse at the wrong times during their first cycles (div8-startup).
pd_load_edges_before_lclk, which the model reads, is 3 as before at every corner run.
pd_dec_final is no longer printed, because the short sweeps end before dec takes the new decision.
pd_wrong_outside_1p5_ps now counts wrong decisions only over the offsets the sweeps visit, about -1.8 to +2.2 ps, where the former sweeps covered -4.2 to +4.2 ps.

Divider
-------

The divider deck measures from the fifth input period instead of the tenth.
Its dynamic stages sat near mid-rail for up to 2 ns at ff, 105 C and 0.665 V (div8-startup), and the fifth period starts 5 ns after the start at 1 GHz and 2.8 ns at 1.8 GHz.
The run ends 17 periods later, which covers the first lclk edge after the settling time (up to 8 periods), the next one 8 periods later and the ld ripple windows 3.5 periods after the load edge.
With wire = 1 the deck measures the same lclk edges as before.
With wire = 2 it measures the edges one divider cycle earlier, and lclk_delay_ps moved by 0.001 ps.

Replica and gate
----------------

The replica deck measures on the sixth input edge, which comes 6.1 periods after the start, and ref_period needs the seventh rising edge.
It now ends at 7.5 periods instead of 9, and the extremes of the pad network are taken over periods 5 to 7 instead of 5 to 8.
The edge must stay the sixth: on odd edges the replica mismatch was 0.3 ps smaller at tt (0.032 ps on the third edge, 0.012 ps on the fifth, against 0.326 and 0.317 ps on the fourth and sixth), because the divider's first stage loads ref differently on alternate cycles.

The gate deck measures its four delays by period 14 and enables the gate for the last time 5 ps before the clkp edge of period 17.
It now ends at period 19, so the shortest-pulse check still covers the two pulses after that enable, and pulses counts 8 instead of 10.

Line and interpolator
---------------------

line_taps.sp takes its tap table on the second input period and runs the 1.7 ns window that the benches give it past the second falling edge.
A probe at tt that read the first period as well gave every tap within 0.025 ps of the second period, but the interpolator output rose 0.11 ps later, and the first-period tap table alone moved the model's phase error from 0.971147 to 0.967347 ps.
The window is set by the slowest line (tap 64 is 1.55 ns from t0 at ss with wire = 2), while the line at tt is 0.85 ns long.
A shorter run at the faster corners needs a window from the bench or a stop condition in the deck, and both are open.

pi_steps.sp holds each of the 17 weights for one input period and ends 150 ps plus half a period after the last falling edge.
Its only cut without a faster input clock would be that half period, about 3%, and it was not made.

Runs
----

Every run was made with bench/run_deck from a folder prepared with bench/prepare, outside signoff, one deck at a time, two runs at once on the shared 8-core machine with a load average of about 8.
The decks before the change are those of commit 59f2c5b.
The former decks gave the detector figures of the clean-clone CI run exactly at tt, ss and ff and at tt with wire = 2, so the runs with wire = 2 at ss and ff are compared with that run.

=========  =====  ====  ==========  =========
Deck       Case   Wire  CPU before  CPU after
=========  =====  ====  ==========  =========
pd         tt     1     430.5       254.4
pd         ss     1     441.3       218.7
pd         tt     2     501.8       191.1
pd         ff     2     (not run)   243.0
pd         ss     2     (not run)   203.0
pd         ff     1     378.8       206.0
div8       tt     1     53.0        42.0
div8       ss     1     64.4        30.9
div8       tt     2     57.3        36.7
div8       ss     2     (not run)   37.8
div8       ff     1     (not run)   28.6
div8       ff     2     (not run)   40.6
replica    tt     1     62.1        44.8
replica    ss     1     55.0        45.1
gate       tt     1     37.4        22.9
gate       ss     1     41.4        29.1
=========  =====  ====  ==========  =========

All figures are CPU seconds, which vary by 20 to 30% with the load of the machine; the simulated time and the points in the first table do not.

Detector figures (ps, edges for pd_load_edges_before_lclk):

==========================  ========  ========  ========  ========  ========  ===========
Figure                      tt        tt after  ss        ss after  tt w2     tt w2 after
==========================  ========  ========  ========  ========  ========  ===========
pd_flip_rising_ps           -0.105    -0.103    -0.505    -0.5015   1.05      1.0455
pd_flip_falling_ps          -0.48     -0.478    -0.885    -0.886    0.66      0.666
pd_offset_ps                -0.2925   -0.2905   -0.695    -0.69375  0.855     0.85575
pd_load_edges_before_lclk   3         3         3         3         3         3
pd_resolve_max_ps (rising)  65.9      65.912    719.63    719.631   125.28    125.283
pd_load_tcq_ps              18.742    18.8835   26.1864   26.2864   26.0498   26.2212
pd_window_open_ps           -1928.03  -1928.08  -1948.14  -1948.12  -1945.85  -1945.92
==========================  ========  ========  ========  ========  ========  ===========

The window figures after the change come from a falling dec, so they are compared with those of the former falling sweep.
The clock to dec time of the first load after the start is 0.1 to 0.17 ps longer than that of a load later in the run (18.88 against 18.74 ps at tt).
The falling sweeps gave pd_resolve_max_ps of 64.897, 937.289 and 125.352 ps against 64.9, 937.25 and 125.362 ps.
At ff with wire = 2 the flips were 1.176 and 0.9925 ps, against 1.175 and 0.9915 ps in the clean-clone CI run, at cycles 16 and 6 of the sweeps.
At ss with wire = 2 they were 0.879 and 0.0895 ps, against 0.88 and 0.095 ps, at cycles 14 and 11.
At ff the flips were 0.275 and -0.092 ps against 0.275 and -0.09 ps before, at cycles 11 and 12, because the two offsets on either side of the falling flip came out 0.006 and 0.002 ps apart from those of the former sweep (0.134 and -0.318 against 0.14 and -0.32 ps).
pd_flips (1) and pd_wrong_outside_1p5_ps (0) did not change at any corner run.

The divider figures at tt and ss, the gate delays, min_pulse_pct, replica_mismatch_ps, replica_fall_ps and every other replica figure did not change, except rep_n_min, whose shorter window moved it by 0.01 mV at tt and 0.02 mV at ss.
With wire = 2 at tt, lclk_delay_ps went from 97.228 to 97.227 ps at 1.0 GHz and from 96.8115 to 96.812 ps at 1.8 GHz, and the other divider figures by at most 0.003 ps.
Against the clean-clone CI run, the divider figures at ff did not change, and lclk_delay_ps with wire = 2 was 137.037 against 137.038 ps at ss and 69.959 against 69.963 ps at ff (1.0 GHz).

The event model's blocks run (bench/dllmodel blocks) on the detector figures before and after, with every other block figure from the clean-clone CI run, gave the same lock_cycles, lock_misses, s1_lock_cycles, lol_reg_cycles, lol_false_alarms, phase_error_ps and dither_codes at tt, ss, and at tt, ss and ff with wire = 2.
At ff its phase_error_ps went from 0.336624 to 0.35079 ps, and the other figures did not change.
The model's phase error is not continuous in the detector figures: pd_offset_ps 0.001 ps lower alone, or the falling flip 0.002 ps lower alone, gives the same jump, because the window decides which edge distances take a random decision.
The largest model phase error over the corners, 0.971147 ps at tt, did not change.
With wire = 2 the divider figures after the change gave the same model figures as well, at tt, ss and ff.
The blocks bench at tt with the new decks (``BLOCKS_JOBS=1 bash bench/blocks tt``, outside signoff) printed lock_cycles = 613, lock_misses = 0, s1_lock_cycles = 499, lol_reg_cycles = 7, lol_false_alarms = 0, dither_codes = 3 and phase_error_ps = 0.971147, the figures of the clean-clone CI run.
Its seven decks took 588.9 CPU seconds, against 808.6 s for the same decks before the change, run one at a time.
At ss (``BLOCKS_JOBS=2``) it printed lock_cycles = 561, lock_misses = 0, s1_lock_cycles = 474, lol_reg_cycles = 7, lol_false_alarms = 0, dither_codes = 3 and phase_error_ps = 0.781155, also those of the clean-clone CI run, and its decks took 596.3 s against 795.3 s.

Not run
-------

The replica and gate decks were run at tt and ss with wire = 1 only, and their edges before the new stop time cannot move.
The former detector deck was not run at ss and ff with wire = 2, nor the former divider deck at ss and ff with wire = 2 and at ff.
The loop bench, which runs the same decks, was not run.

Open
----

The detector deck takes 190 to 255 s a run against a target of 100 s.
The sweeps need a fixed length that covers the flips of every corner, about 10 cycles apart, and 4 cycles of history before each flip.
A sweep that finds the flip in coarse steps and then resolves it in 0.2 ps steps needs a transient that is paused, moved and resumed (stop when, alter, resume), and bench/run_deck fails every transient that returns before its stop time, so it could not be used.

The event model's phase error at ff moved from 0.336624 to 0.35079 ps with flips 0.002 ps apart, and any cut of the detector deck that does not reproduce its offsets exactly can move it in this way.
Whether a change of that size is accepted, or the model is made to depend less on the last digits of the detector figures, is still to be decided.
