Run time of the tap-change bench
================================

The logic moves codes only at lclk edges, four input periods apart, and the sequence of two search steps and a coarse-boundary crossing in each direction needs eight of them.
Simulated in real time it lasts about 33 input periods after the line has filled, 21 to 28 ns, which at about 22 CPU seconds a nanosecond for its 1,396 transistors is 9 to 11 minutes a run against the 2 minutes allotted to it.

Between two code changes the line, selectors and interpolator repeat the same period, because every node between a code input and the output is driven again within each period.
The bench therefore leaves out the idle whole periods and places each change in the next period where its tap pair splits, at least one period after the last weight change and 0.6 of a period after a select change.
With the idle periods kept (``TAPCHANGE_IDLE=3``) the shortest pulse at tt and 1.6 GHz was 306.17 ps (48.99%), against 306.16 ps without them, and the run took 556 CPU seconds against 157.

A run still takes 130 to 200 CPU seconds, which is over that allotment.
The first run, which finds where each tap pair splits, costs about 20 s, and the line takes 1.0 to 1.7 ns to fill before the first change.
