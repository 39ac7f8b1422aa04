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

Where a cut could come from
---------------------------

None of these is made yet; each needs the before-and-after check on the same corner against every figure the deck feeds (edges within 0.1 ps, rows within their printed digits).

- The loop bench's settling and whole-IP runs are 339 of the 1,025 minutes. The settling run walks from a start 4 or more fine steps away, ignores three updates and then needs the lock flag read at three updates (the loop bench's CPU note); the whole-IP run walks two to four updates before it turns. Starting both from the same phase error in picoseconds with no more ignored updates than the start needs, and ending the whole-IP run once the dither it must show has turned, are the largest candidates.
- The detector deck (pd) runs 54 ns with 56,562 points at each of 12 loop and blocks cases for one flip point and its slope: 91 minutes. A bisection on the flip point needs a few short runs instead of the sweep.
- The standby bench runs its exit deck twice, with and without standby, because the exit is read against the pins with the lock offset of a run without the event (design review D4): 162 minutes over 12 cases. Both runs could end at the fourth cycle after exit plus the cycles the duty figure reads.
- The divider and gate decks simulate 53 and 13 to 17 ns for a ratio and two delays.

Even all of these together do not bring 1,025 minutes to 200 by any estimate made here: the loop and standby benches alone, halved, would still be 346 minutes. ci_cpu stays on signoff/pending with this run's figure.
