CPU cut of the loop bench
=========================

The loop bench judges the closed loop in two runs at each corner and frequency.
The settling run (652 devices) has the line, selectors, interpolator and divider behavioural and every other block on transistors, and it walks from a start 4 or more fine steps away to a held lock flag.
The whole-IP run (2,028 devices) continues from its end with every block on transistors until its own decisions turn.
In the clean-clone CI run of commit c0346ae these two runs took 339 of the bench's 464 CPU minutes.
Three changes shorten them.
None of them touches a limit, a row, a corner, a frequency or the number of updates that the lock flag needs.

Two ignored updates
-------------------

The settling run starts from the end state of the probe, which holds position 512, and the logic jumps to the planned start code at time 0.
fb then moves for about ten cycles.
The logic ignores its first updates, and the event model's run of the same step ignores the same number (``dllmodel step --ignore``).
The second update acts on the detector sample of cycle 4 or 5, and the third on that of cycle 12 or 13.
The table gives fb - ref at the detector in the settling runs of the clean-clone CI run of c0346ae, in ps, with the settled value as the mean over cycles 16 to 23.

======  ===========  =====  =====  =====  =====  =======  ========================
Case    Start above  c4     c5     c12    c13    Settled  Second update read
======  ===========  =====  =====  =====  =====  =======  ========================
tt 1.2  no           -4.88  -3.80  -3.35  -3.34  -3.35    early, right
tt 1.6  yes          -0.07  0.89   2.32   1.96   2.17     early, wrong
ss 1.2  yes          2.17   2.33   4.52   4.12   4.21     late, right
ss 1.6  yes          1.52   1.70   4.45   4.50   4.50     late, right
ff 1.2  no           -5.52  -5.29  -5.22  -5.23  -5.23    early, right
ff 1.6  yes          1.56   2.57   3.04   3.06   3.05     late, right
======  ===========  =====  =====  =====  =====  =======  ========================

The second update must therefore still be ignored, but the third reads fb within 0.35 ps of its settled value at every corner.
The settling run and the model now ignore two updates instead of three, which moves the first step one update earlier.

Settling run ends after a step up
---------------------------------

The whole-IP run starts on the settling run's last code and first acts on the settling run's last decision.
It stops at the first update, from the third on, whose direction differs from the one before.
In the clean-clone CI run of c0346ae the transistor lock point lay level with the settling run's or one code below it.

======  ===============  ========================  ==================
Case    Settling dither  Whole IP, early / late    Turned at update
======  ===============  ========================  ==================
tt 1.2  416 to 417       415 / 416                 3
tt 1.6  176 to 177       175 / 176                 4
ss 1.2  190 to 191       189 / 190                 3
ss 1.6  300 to 301       299 / 300                 3
ff 1.2  710 to 711       710 / 711                 2
ff 1.6  394 to 395       394 / 395                 2
======  ===============  ========================  ==================

Where the settling run ends on the lower code of its dither, the whole-IP run first steps up and then needs two more updates to come back below.
The settling run now stops only once the lock flag has been read high at three updates in a row and the last update stepped the code up.
The whole-IP run then starts on the upper code with a step down pending, and it turns at its third update (update 2), or at its fourth where the step down waits one update for the free selector at a coarse boundary (tt, 1.6 GHz, at 176).
This costs the settling run one update where the third read of the flag falls on a step down.

Whole-IP run stops at the turn
------------------------------

The logic raised done at the falling lclk edge after the turning update, four input cycles later, and nothing read those cycles.
The phase error is taken over the codes held up to the turning update, and the divider count, the signs and the pump differential need no later point.
done now rises 2 ps after the turning update, and the deck stops about 10 ps later.

Thinned line_start input
------------------------

The line_start replay drives the line's input with the settling run's v(line_in) at every one of its time points.
Each point is a breakpoint, after which ngspice took steps of about 0.2 ps, so the 0.63 ns replay cost 118 CPU s at tt, 1.6 GHz.
The input now keeps only the points that a straight line from the last kept one would miss by more than 0.1 mV (81 of 650 at tt, 1.6 GHz, 97 of 858 at ss, 1.2 GHz), and the maximum step is 0.35 ps.
With the thinned input alone at the 1 ps step the replay took 40 s, but line nodes ended up to 53 mV from the reference run, which is why the step limit is needed.

Each replay below ran on the settling run of the "after" column in the runs further down, and its end state was carried into the same whole-IP run.

======================  =============  =============  ===============  ===============
Run                     tt 1.6, every  tt 1.6,        ss 1.2, every    ss 1.2,
                        point          thinned        point            thinned
======================  =============  =============  ===============  ===============
line_start CPU s        118            82             166              103
largest node change     reference      4.0 mV         reference        3.2 mV
whole-IP phase_ps       -0.249897757   -0.2498978     0.252182525      0.252183061
fb - ref at the turn    0.427, 0.476,  0.427, 0.476,  0.460, -0.608    0.460, -0.608
(ps)                    -0.151         -0.151
locked                  1              1              1                1
======================  =============  =============  ===============  ===============

The whole-IP runs visited the same codes at the same times, fb - ref at every update agreed within 0.000001 ps, and phase_error_ps moved by under 0.000001 ps.
The thinned replay takes a further 36 CPU s off the total at tt, 1.6 GHz and 63 s at ss, 1.2 GHz, which the table below does not yet count.

Runs
----

The runs below are ``bash bench/loop CORNER FIN`` with LOOP_JOBS=1, schematic, wire = 1, on this machine beside other benches at a load of 8 to 10 on 8 cores.
The bias, block and probe runs were copied from the clean-clone CI run of c0346ae and not run again, because their decks and inputs did not change.
The "before" figures and CPU are those of that CI run.
To check that the load here was comparable, its settling run at tt, 1.6 GHz was run again from the same folder: the same loop log to the last digit, 1,407.8 CPU s against 1,411.6 s in CI.
The whole-IP run before the change was started again as well, but stopped at 827 CPU s, before its end, to free the slot for the ss run.

CPU seconds, with simulated time, input cycles and time points (rows of settle.dat and whole.dat):

==============  =====================  =====================  =====================  =====================
Run             tt 1.6 before          tt 1.6 after           ss 1.2 before          ss 1.2 after
==============  =====================  =====================  =====================  =====================
probe           237 (12.5 ns)          unchanged              317 (16.7 ns)          unchanged
settle          1,412 (75.0 ns,        1,323 (75.0 ns,        2,071 (106.7 ns,       1,761 (93.3 ns,
                120 cycles, 77,334)    120 cycles, 77,355)    128 cycles, 109,317)   112 cycles, 95,655)
line_start      122 (0.63 ns)          118 (0.63 ns)          165 (0.83 ns)          166 (0.83 ns)
whole           1,702 (22.6 ns,        1,230 (15.2 ns,        1,748 (23.5 ns,        857 (13.5 ns,
                36 cycles, 23,084)     24 cycles, 15,453)     28 cycles, 23,897)     16 cycles, 13,749)
total of these  3,473                  2,908                  4,301                  3,101
==============  =====================  =====================  =====================  =====================

Figures:

==================  ===========  ===========  ===========  ===========
Figure              tt 1.6       tt 1.6       ss 1.2       ss 1.2
                    before       after        before       after
==================  ===========  ===========  ===========  ===========
locked              1            1            1            1
phase_error_ps      0.253803209  0.249897757  0.249761956  0.252182525
step_agree_pct      0.284169573  0.424303693  0.215691815  0.329298269
step_dead_time_ps   15139.2      10139.2      20172.3      13506.6
model_dead_time_ps  15096.179    10096.179    20128.79     13462.123
settle_cycles       120          120          128          112
whole codes         176 177 176  177 176 176  190 191 190  191 190 189
                    176 175 176  175 176      189 190      190
==================  ===========  ===========  ===========  ===========

At tt, 1.6 GHz the settling run walked and dithered as before, one update earlier, and its third read of the flag fell on a step down, so it ran to the same 120 cycles.
The whole-IP run held 176 and 175 around its turn in both runs, and fb - ref at the detector at those codes was 0.427 and 0.476 ps at 176 and -0.151 ps at 175 after the change against 0.426, 0.474 and -0.157 ps before.
phase_error_ps is the mean output error over the same two codes and moved by 0.004 ps, which is the change in the carried-over state of a run that starts one update earlier in the settling run's dither.
step_agree_pct is compared with the model's run of the same new start: the transistor and model dead times both moved by one update (5,000 ps), and their difference stayed 43 ps, now a larger share of a shorter dead time.
The slew (-1 code an update) is the same in both.

At ss, 1.2 GHz the settling run took its first step one update earlier, and its third read of the flag fell on a step up, so it stopped 16 cycles earlier, at 112.
The whole-IP run started on 191, stepped to 190 and 189 and turned at update 2, where it turned at update 3 before.
It held 190 and 189 around its turn in both runs, with fb - ref at the detector of 0.460 ps at 190 and -0.608 ps at 189 against 0.456 and -0.610 ps before, and phase_error_ps moved by 0.002 ps.
The dead times moved by one update (6,667 ps) in both the transistor run and the model, whose difference went from 43.5 to 44.5 ps.
The duty of the last output period (duty_end_pct, which no row reads) is 49.73% against 50.04%, because that period now ends at the stop.

The same bench was also run at ss, 1.6 GHz in the same way.
Its settling run stopped at 128 cycles as before (1,498 CPU s against 1,566 s in CI), and its whole-IP run started on 301 and turned at update 2 after 10.2 ns (620 CPU s, 16 cycles) against update 3 after 17.7 ns (1,220 s) before.
It held 300 and 299 around its turn in both runs (fb - ref 1.132 and 0.035 ps against 1.122 and 0.035 ps).
locked stayed 1, phase_error_ps went from 0.943120264 to 0.948391909, and step_agree_pct, against the model's run of the same new start, from 0.216681125 to 0.288087, with a difference of dead times of 43.7 ps in both.

Not done
--------

- The other three cases (tt 1.2, ff 1.2 and ff 1.6 GHz) were not run with these changes, and neither was the bench from start to end with its own block and probe runs.
- The thinned line_start replay was checked at tt, 1.6 GHz and ss, 1.2 GHz only. The run at ss, 1.6 GHz used the replay at every point.
- The probe still runs 20 cycles. At tt, 1.6 GHz fb moved by 0.26 ps between cycles 12 and 19, and the probe's offset sets the planned start code, so a shorter probe can move the start by a code.
- The bench stays well above 20 CPU minutes a case. The settling run needs two ignored updates, a walk of four or more codes, four reversals for the lock flag, up to two updates for the flag to pass the register clock synchroniser, and two more reads, about 15 updates (120 cycles). The whole-IP run needs three updates on 2,028 devices.
