CPU time of the duty bench
==========================

A case of the duty bench is a DAC sweep of 22 input cycles with the pump equalised and a closed run of 48 cycles with the counter co-simulated.
The closed run takes its start code from the sweep and starts from the node voltages at the end of it (duty_bench-start-state).
Every transient runs at a 1 ps step, so the CPU time follows the simulated time, at 3 to 4 ms a picosecond at tt on the shared machine.
The plan allows 1.7 to 2.2 CPU minutes a case, about 410 to 530 s a corner of four cases, and about 720 s for duty_mismatch.
The clean-clone CI run of commit 915d8c1 took 761 to 828 s a corner and 1,154 s for duty_mismatch.

Shared sweep
------------

One sweep now serves every case of a draw at its frequency, at the input duty of the first of those cases.
A code shifts the output high time by the same step at any input duty, and the input duty shifts it by duty × period, so dutycheck code reads the start code for the other duty from the same sweep (option --sweep-duty).
In the clean-clone CI run of commit 5f0f7f9 the sweeps at 40% and at 60% gave the same start code for both duties at tt, ss and ff and at both frequencies.
The closed run at the other duty starts from the end of that sweep with its own input duty from the first cycle.
The sweep ends at code 63 at either duty, and the counter's first update comes 24 cycles later.
In the runs below the figures of the 60% cases moved by 0.001% or less.
With threshold offsets every seed runs one case, so duty_mismatch still runs one sweep a seed and its decks did not change.

Runs
----

The runs are ``signoff sim signoff/strobe_dll.toml duty --corner tt --out build/signoff/duty_tt_before`` of commit 904388d and the same command with ``duty_tt_after`` of commit 9192d70, both with DUTY_JOBS=2, schematic, wire = 1, on the shared 8-core machine.

============  ==========  ============  =======  =======  =======  =======
Case          Start code  Settled code  Low      Low      High     High
                                        904388d  9192d70  904388d  9192d70
============  ==========  ============  =======  =======  =======  =======
1.2 GHz, 40%  14          15            50.2146  50.2146  50.5271  50.5271
1.2 GHz, 60%  51          52            49.9186  49.9186  50.1911  50.1911
1.6 GHz, 40%  18          19            49.7755  49.7755  50.2187  50.2187
1.6 GHz, 60%  46          47            50.1102  50.1111  50.5119  50.5119
============  ==========  ============  =======  =======  =======  =======

Low and high are the lowest and highest output duty in percent after the counter's update, and the codes are the same in both runs.
duty_low and duty_high are 49.7755% and 50.5271% in both.

=====================  =======  =======
Run                    904388d  9192d70
=====================  =======  =======
sweep, 1.2 GHz, 40%    58.0     58.3
sweep, 1.2 GHz, 60%    57.7
sweep, 1.6 GHz, 40%    42.4     47.1
sweep, 1.6 GHz, 60%    43.4
closed, 1.2 GHz, 40%   131.7    152.5
closed, 1.2 GHz, 60%   141.8    163.1
closed, 1.6 GHz, 40%   142.7    116.0
closed, 1.6 GHz, 60%   122.9    119.6
cpu_s                  740.7    656.7
=====================  =======  =======

All figures are CPU seconds.
The simulated time fell from 204 to 172 ns a corner.
The closed runs did not change, and their sum moved from 539 to 551 s with the load on the machine.

The same command at ff (``--corner ff --out build/signoff/duty_ff_after``, commit f7e01c0) took 682 s, against 761 s and 817 s in the CI runs of commits 915d8c1 and 5f0f7f9.
Against the run of commit 5f0f7f9 it gave the same start and settled codes (7, 59, 13 and 49 at the start), the same figures in the 40% cases, and figures within 0.00002% in the 60% cases, so duty_low is 49.6826% and duty_high 50.8144% as before.
ss was not run after the change.

duty_mismatch ran once, as ``signoff sim signoff/strobe_dll.toml duty_mismatch --corner tt --out build/signoff/dm_tt_after`` of commit f7e01c0 with DUTY_JOBS=2.
Its decks are those of the CI runs, and it gave their figures to every printed digit: 13.776879% and 61.5538196% over the six seeds, with the same start and settled codes.
It took 1,302 CPU seconds (sweeps 54 to 85 s, closed runs 118 to 167 s), against 1,154 s and 1,339 s in the CI runs of commits 915d8c1 and 5f0f7f9.
No run of duty_mismatch was made before the change.

In the clean-clone CI run of commit e65ccf9, with every other bench beside it, duty took 1,781 s over tt, ss and ff against 2,401 s in the CI run of commit 915d8c1, and duty_mismatch 1,071 s against 1,154 s, with the same figures (duty 49.41 to 50.81% over the three corners, mismatch 13.78 and 61.55%).

Not met
-------

The closed runs are over the plan's line by themselves at 1.2 GHz, and they were not shortened.
The strobe at cycle 16 leaves the analog path time to settle after the pump is released (at tt, 1.2 GHz and 40% vp - vn was within 0.2 mV of its settled value at the strobe), the counter steps 8 cycles later at its next phase, and the 23 periods after the step are the measurement.
In seed 6 of duty_mismatch the duty still rose by about 0.01% over the last eight of them (CI run of commit 5f0f7f9).

The sweep keeps its nine codes, two cycles a code and an even number of cycles.
With threshold offsets the curves fold (seeds 1, 4 and 6 in the same CI run), the code is read in the cycle after it changes, and the pump's chopper divides dqs by two.

KLU on a 1.6 GHz sweep took 48.8 s against 50.8 s for the same deck run beside it, within the spread of the machine load, and was not kept.

A sweep at 1.6 GHz would give the start codes at 1.2 GHz as well, because in the CI run of commit 5f0f7f9 the high time at every code differed between the frequencies by the input duty times the difference in period, within 3 ps at every corner.
It would save about 58 s a corner.
It was not done, because the closed runs at 1.2 GHz would then start from a state reached at another clock, and their start codes would rest on that property instead of on a sweep at their own frequency.
