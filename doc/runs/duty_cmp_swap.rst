Duty and dcc benches with the comparator reversed
=================================================

The planted fault cmp_swap swaps the comparator's inputs at its preamplifier.
Each bench ran once at tt with the fault applied to a copy of the project at commit e485b7e, and once without it, schematic, wire = 1, on the shared 8-core machine.

dcc bench
---------

Run: ``signoff sim signoff/strobe_dll.toml dcc --corner tt`` with DCC_JOBS=2, in the worktree and in the copy with the patch applied (``patch -p1 < tests/faults/cmp_swap.patch``).

================  =======  =============
Figure            Without  With cmp_swap
================  =======  =============
cmp_offset_mv     0.21875  0.21875
cmp_polarity      1        -1
duty_cycles       81       20,000
row duty_cycles   met      missed
cpu_s             222.2    235.7
================  =======  =============

With the polarity at -1 the model's counter runs away from 40 and 60% input, and no case comes within 50 +- 2% in the 20,000 cycles.

Duty bench
----------

Run: ``DUTY_CASES=1.6e9:0.4 bash bench/duty tt`` with DUTY_JOBS=2 in the copy with the patch applied, outside signoff.
The case without the fault is the same case of ``signoff sim signoff/strobe_dll.toml duty --corner tt`` at the same commit.

===============================  =============  =============
Figure                           Without        With cmp_swap
===============================  =============  =============
sweep's code                     18             18
start code                       15             15
decisions                        high, high     low, low
code after update 1 (10.05 ns)   16             14
code after update 2 (40.05 ns)   17             13
vp - vn before strobe 1 (mV)     13.05          13.05
vp - vn before strobe 2 (mV)     17.14          26.17
vp - vn at the end (mV)          14.86          28.39
measured duty (%)                50.37 - 51.12  51.70 - 52.42
converging                       1              0
duty_min_pct, duty_max_pct       50.37, 51.12   0, 100
===============================  =============  =============

The differentials are means of vp - vn over two input cycles.
With the fault the comparator reads low with vp 13 mV above vn, and the counter walks from 15 to 14 and 13, away from the sweep's code.
The differential grows at every step, and the bench printed "draw_0/case_1g6_40 fails its rows: update 1 goes from code 15 to 14, not toward 18", with duty_min_pct 0 and duty_max_pct 100, so both duty_low and duty_high fail.
The duty measured over the run, 51.70 to 52.42%, would itself have failed duty_high.
The run took 120.1 CPU seconds for the case and 27.5 s for the sweep.
