Duty and dcc benches with the comparator reversed
=================================================

The planted fault cmp_swap swaps the comparator's inputs at its preamplifier.
Each bench ran once at tt with the fault applied to a copy of the project at commit a678bab (level-shift adjuster with the run latch that waits for the output latch, rebuilt bias), and once without it on the same circuits, schematic, wire = 1, on the shared 8-core machine.

dcc bench
---------

Run: ``signoff sim signoff/strobe_dll.toml dcc --corner tt``, in the worktree and in the copy with the patch applied (``patch -p1 < tests/faults/cmp_swap.patch``).

================  =======  =============
Figure            Without  With cmp_swap
================  =======  =============
cmp_offset_mv     0.21875  0.21875
cmp_polarity      1        -1
duty_cycles       660      20,000
row duty_cycles   met      missed
cpu_s             240.1    239.3
================  =======  =============

With the polarity at -1 the model's counter runs away from 40 and 60% input, and no case comes within 50 +- 2% in the 20,000 cycles.

Duty bench
----------

Run: ``DUTY_CASES=1.6e9:0.4 DUTY_JOBS=2 bash bench/duty tt`` in the copy with the patch applied, outside signoff.
The case without the fault is the same case of ``signoff sim signoff/strobe_dll.toml duty --corner tt`` on the same circuits.

===============================  =============  =============
Figure                           Without        With cmp_swap
===============================  =============  =============
sweep's code                     17             17
start code                       14             14
code after update 1              15             13
code after update 2              16             12
vp - vn at the last strobe (mV)  10.73          21.56
vp - vn at the end (mV)          9.29           23.04
measured duty (%)                50.11 - 50.86  51.28 - 51.98
converging                       1              0
duty_min_pct, duty_max_pct       50.11, 50.86   0, 100
===============================  =============  =============

The differentials are means of vp - vn over two input cycles.
With the fault the comparator reads low with vp above vn, and the counter walks from 14 to 13 and 12, away from the sweep's code, while the differential grows.
The bench printed "draw_0/case_1g6_40 fails its rows: update 1 goes from code 14 to 13, not toward 17", with duty_min_pct 0 and duty_max_pct 100, so both duty_low and duty_high fail.
The duty measured over this short run, 51.28 to 51.98%, is still inside 48 to 52%: the two wrong steps move it by under 1%, which is why the bench judges the direction of each step and not the duty alone.
The faulty run took 153.2 CPU seconds, the sweep and the case together.
