CPU of a CI run
===============

The clean-clone CI run of commit c0346ae (``bash .ci/run`` with an empty HOME, 8 cores, 8,393 s of wall time) is the first in which no bench copies another bench's runs.
It took 1,025.0 CPU minutes, fault reruns included, against the 200 minutes that a 2-core machine allows in CI's 120 minutes; on 2 cores it would need at least 600 minutes of wall time (the total over 2 plus the longest run, 5,237 s).
The machine also ran a build, one line bench at nice 10 for 30 minutes and one loop bench at nice 19 during the run, so the figures are somewhat high: an ngspice run's CPU seconds grow when every core is busy (the settling runs of commit d798397 took 684 to 935 s in a run stopped before its end on a machine without other runs, against 1,330 to 2,246 s in that commit's CI run beside lower-priority runs).

By bench (CI's own lines):

=============  ====  ===========
Bench          Runs  CPU minutes
=============  ====  ===========
loop           6     464.1
standby        12    227.9
blocks         6     78.0
tapchange      12    65.1
fault reruns   10    52.5
duty           3     47.3
duty_mismatch  1     28.5
power          2     24.6
dcc            3     21.2
line           6     15.8
logic          1     0.1
=============  ====  ===========

By deck, largest first (``bench/cpu_profile build/signoff/strobe_dll --partial`` on that run's folders; devices are transistors counted through the subcircuits, points the saved data rows, 0 where a deck saves none each step).
The line, tapchange, dcc and fault runs and the duty bench's bias runs of that commit did not write cpu_s into their run logs, so they are left out here and counted only in the table above; with bench/ngrun every run now writes it.

=========================  ====  ===========  =======  =============  ===============
Deck (bench)               Runs  CPU minutes  Devices  Simulated ns   Points
=========================  ====  ===========  =======  =============  ===============
settle (loop)              6     188.2        652      75 to 133      not saved
whole (loop)               6     151.1        2,028    12.6 to 23.5   not saved
pd (loop, blocks)          12    91.3         321      54.4           56,562
lock (standby)             12    81.4         1,804    5.7 to 7.6     5,828 to 7,766
exit (standby)             12    81.1         1,804    6.0 to 7.9     6,103 to 8,096
cases, sweeps (duty)       18    47.3         276      25 to 63       10,070 to 25,560
line_taps (four benches)   26    59.5         1,454    5.5            2,798
probe (loop)               6     27.9         652      12.5 to 16.7   12,884 to 17,077
pi_steps (four benches)    26    26.8         220      10.9           11,175
probe (standby)            12    16.1         679      3.8 to 5.0     3,872 to 5,142
whole (power)              2     15.5         2,028    6.3 to 6.9     6,380 to 7,017
line_start (loop)          6     13.1         1,360    0.6 to 0.8     2,901 to 3,826
div8 (loop, blocks)        12    11.4         55       52.9           53,742
gate (loop, blocks)        12    7.0          83       13.1 to 17.5   13,394 to 17,803
replica (loop, blocks)     12    11.0         350      not printed    5,772 to 7,661
=========================  ====  ===========  =======  =============  ===============

Cuts
----

Each cut was checked on the same corner before and after, against every figure its deck feeds; the runs, figures and CPU seconds are in the note of each bench.

=============  ==============================================================  ===============================  =====================================
Bench          Cut                                                             CPU of a case, before to after   Figures
=============  ==============================================================  ===============================  =====================================
block decks    detector sweeps of 21 cycles on the same 0.2 ps grid, started   808.6 to 588.9 s for the seven   edges identical; the model's phase
(blocks,       further in; divider from the fifth period; replica and gate     decks at tt, 795.3 to 596.3 s    error identical at tt and ss and at
loop)          decks ending after their last edge (cpu-cut-block-decks)        at ss                            every wire 2 case, at ff 0.336624 to
                                                                                                                0.35079 ps (explained in the note)
dcc            adjuster deck from code 56 instead of a ramp over every code;   392 to 227 s at tt, 463 to 229   duty_cycles 660 / 635 / 662 before
               comparator copies for decision time and kickback and the        at ss, 419 to 239 at ff          and after; both planted faults fail
               pump's equaliser tail only on request (cpu-cut-duty-benches)
tapchange      line on transistors up to t20, the rest of the selector         856 to 561 s for three cases     min_pulse_pct within 0.0003 points,
               leaves tied; the code changes one period earlier where the      side by side                     every pulse within 0.014 ps
               fill allows (cpu-cut-tapchange-bench)
standby        exit and lock runs on a copy of the line cut after the          978 to 768 s at tt 1.6 GHz,      edges within 0.006 ps; the planted
               selected taps; runs at wire 2 end after two judged edges        1,230 to 683 at tt 1.2 GHz       delay still fails standby_phase
               (cpu-cut-standby-bench)                                         wire 2, 1,039 to 647 at ss
loop           two ignored updates instead of three; the settling run ends     3,473 to about 2,870 s for       locked 1; phase_error_ps 0.2538 to
               after a step up, so the whole-IP run turns at its third or      probe, settle, line_start and    0.2499 at tt 1.6 GHz and 0.2498 to
               fourth update, and stops 2 ps after it; the line_start replay   whole at tt 1.6 GHz, 4,301 to    0.2522 at ss 1.2 GHz (one update
               thinned to the points that a line misses by 0.1 mV, at a        about 3,040 at ss 1.2 GHz        earlier in the dither); step_agree_pct
               0.35 ps step (cpu-cut-loop-bench)                                                                against the model's run of the same
                                                                                                                new start
=============  ==============================================================  ===============================  =====================================

The duty and duty_mismatch benches did not change: their strobes are set by the logic's own phase, the duty is judged over every period from the first counter update on, and the step is already held under the co-simulation's 3 ps answer delay (cpu-cut-duty-benches).
The line_taps and pi_steps decks did not change either, because a first-period tap table, within 0.025 ps of the present one, already moves the model's phase error in its sixth digit.
A larger time step was tried on the exit deck of the standby bench and on line_taps, and moved edges by 2 to 4.5 ps, so every deck keeps the 1 ps step.

The clean-clone CI run of commit 68c525b, with every cut above and nothing else on the machine, took 808.7 CPU minutes against 1,025.0, and 6,632 s of wall time on 8 cores against 8,393:

=============  ====  ===========  =======
Bench          Runs  CPU minutes  c0346ae
=============  ====  ===========  =======
loop           6     391.8        464.1
standby        12    156.6        227.9
blocks         6     57.6         78.0
duty           3     45.8         47.3
tapchange      12    40.3         65.1
fault reruns   10    32.7         52.5
duty_mismatch  1     30.5         28.5
power          2     25.2         24.6
line           6     15.9         15.8
dcc            3     12.3         21.2
logic          1     0.1          0.1
=============  ====  ===========  =======

The clean-clone CI run of commit 6d4fc77, a later session on the same machine with nothing else running, took 515.2 CPU minutes and 4,204 s of wall time. Its decks are those of 68c525b, with the comparator's hold runs added to the dcc bench (about 100 CPU s a corner, 200 s at ss). Every bench took 30 to 45% less CPU than in the run above, the blocks bench 30.8 against 57.6 minutes and the line bench 10.5 against 15.9 with unchanged decks and cells, so the machine ran faster that day. CPU figures of different sessions compare only on the same benches in the same run. On 2 cores that run would need at least 306 minutes.

Every row met in the run of c0346ae is met again at the same corners, frequencies and wire factors, and the planted faults fail 4 of 4.
The loop bench's case at tt, 1.2 GHz took 4,542 CPU s, more than its 1.6 GHz case: its settling run ended on the upper code of a dither whose transistor lock point lies a code lower, so the whole-IP run walked one update further before it turned.

Three attempts at 200 minutes are recorded here: the decks cut to their figures (above), the solver and its tolerances, and a larger time step (both below).

The floor under the specification's runs
----------------------------------------

A BSIM-CMG transistor costs about 22 us of CPU per picosecond simulated at the 1 ps step (the architecture's measurement, one run alone on the machine; with every core busy the same runs take 1.3 to 2 times as long).
Neither solver nor tolerance moves that much: KLU against the default solver gave 5% less on the 652-device probe and 5% more to 15% less on the 1,454-device line_taps deck, with the figures unchanged, and a relative tolerance of 3e-3 saved 6% of the Newton iterations (3.34 a time point at 1e-3), because 90% of the time goes into loading the devices.
A larger step is no way out either: 2 ps moved the line's last tap by 4.5 ps, and 5 ps with trtol = 1 by 35 ps.

The runs that the specification itself asks for then set a floor, with every deck cut to the cycles its figures need and no other bench counted:

==================================  ===========  =====================================  =====  ===========
Run                                 Devices      Simulated                              Runs   CPU minutes
==================================  ===========  =====================================  =====  ===========
loop, settling run                  652          14 updates of 8 cycles: two ignored,   6      117
                                                 a walk of four, four reversals for
                                                 the lock rule, two through the
                                                 flag's synchroniser, two reads held
loop, whole IP from the settled     2,028        ten reference cycles and the line's    6      37
state                                            fill, 11.5 cycles
standby, runs with and without      about 1,200  5 ns each                              24     53
the event, on the cut line
tapchange, sequence                 1,036        4.2 ns                                 12     19
total of these four                                                                            226
==================================  ===========  =====================================  =====  ===========

The minutes take 70 and 93 ns for the settling run and 7.2 and 9.6 ns for the whole IP at 1.6 and 1.2 GHz.
These four runs alone take more than the 200 minutes, before the block fits, the probes, the blocks, line, duty, dcc and power benches and the fault reruns.
So 200 CPU minutes cannot be reached with the runs the specification names at this cost per device, and ci_cpu stays pending with the best figure of a CI run.
