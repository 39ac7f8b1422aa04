CPU of the duty corrector benches
=================================

The dcc bench runs the adjuster, pump and comparator decks on transistors at each corner and hands their figures to the event model, which gives duty_cycles.
The duty bench closes the loop on transistors with the counter co-simulated, and duty_mismatch repeats it at tt with threshold offsets over six fixed seeds.
The planted faults dac_sign and cmp_swap both fail duty_cycles, so signoff runs the dcc bench three times at every corner, and every second saved in it counts three times in CI.

dcc bench
---------

The bench reads only some of the figures its decks print.

========  ===============================================================================  ============
Deck      Figures read by the bench                                                        Used for
========  ===============================================================================  ============
dcc_adj   adj_dac_up_ps, adj_dac_down_ps, adj_analog_half_ps, adj_mid_error_ps             model
dcc_adj   adj_meas_failed                                                                  bench check
dcc_adj   adj_rise_shift_ps                                                                printed
dcc_pump  pump_gain_mv_per_pct, pump_offset_pct, pump_cm_mv                                model
dcc_cmp   cmp_offset_mv, cmp_resolution_mv, cmp_polarity                                   model
dcc_cmp   cmp_search_railed                                                                bench check
obuf      obuf_width_shift_ps                                                              model
========  ===============================================================================  ============

Each of the three long decks now takes a parameter characterise, 0 by default.
With characterise=1 a deck runs exactly as before and prints every figure it printed before, which doc/blocks.rst quotes.
At tt the three decks with characterise=1 printed the figures of the before runs to every digit, every edge of the adjuster included.
The bench passes no parameter, so its runs take the short form described below.

Adjuster (bench/dcc_adj.sp)
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The full deck ramps every code from 1 to 63 at one cycle a code, then reads code 63, code 32, the five analog points and both corners of the range, 104 cycles in all.
The ramp below code 56 fed only the step, DNL, settled-code and supply-current figures, and the corners fed only the corner margins, none of which a bench or row reads.
The short form holds code 0 for 13 cycles, jumps to code 56 and ramps one code a cycle to 63, then follows the full deck from there without the corners: 44 cycles and 27.45 ns instead of 104 cycles and 64.95 ns.

The readings at code 63, at code 32 after it and over the analog range are not settled values.
Code 32 was still moving by 5 ps a cycle when it was read at tt, so each of these readings depends on the lag that the ramp leaves behind.
A jump straight to code 63 would change them by several picoseconds.
Code 63 is read 10 cycles after the jump to 56.
Ramps from code 48 and from code 56 both gave the readings of the full ramp within 0.002 ps at tt, and the ramp from 56 gave them within 0.03 ps at ss.

The jump switches all six DAC sources 0.2 periods before the rising input edge of the cycle ahead of it, and at ss it moved that rising edge by 0.1 ps.
Code 0 is therefore held one cycle longer than in the full deck, so that the cycle read for code 0 (the twelfth) is not the one hit by the jump.
The cycle hit by the jump takes the readings of the code 0 cycle before it in the rising-edge range and in the margins.

Comparator (bench/dcc_cmp.sp)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The deck holds three comparators on the same strobe and auto-zero drivers: the offset search, a copy for the decision time and a copy for the kickback.
The bench reads only the search, so the other two copies (58 of the 95 transistors) are placed only with characterise=1.
The timing of the deck is unchanged.
The strobe and auto-zero drivers now see one comparator instead of three, which moved cmp_az_settle_mv by 0.2 nV at tt and left the offset and polarity unchanged at tt and ss.

Pump (bench/dcc_pump.sp)
^^^^^^^^^^^^^^^^^^^^^^^^

The run went on for 1.2 ns after the measurement window to read the equaliser's residual (pump_eq_residual_mv), which nothing reads.
The short form ends 50 ps after the window, and the residual is printed only with characterise=1.
Every other figure of the deck is identical.

Runs
----

Every run is ``bash bench/dcc CORNER`` with DCC_JOBS=1 (wire = 1, outside signoff) on copies of the worktree in which each deck also printed its accepted time points.
The before runs are of commit 59f2c5b and the after runs of this change.
At ff the before and after runs ran side by side, and at tt and ss the two after runs ran side by side, with the load average of the machine at 6 to 8 on 8 cores throughout.

=========  ===========  =========  =======  ========  =========  =======  ========
Deck       Transistors  Simulated  Points   CPU (s)   Simulated  Points   CPU (s)
                        before     before   before    after      after    after
=========  ===========  =========  =======  ========  =========  =======  ========
dcc_adj    56           64.95 ns   66,723   155-193   27.45 ns   28,203   66-78
dcc_pump   335          14.95 ns   15,525   116-149   13.80 ns   14,329   116-120
dcc_cmp    95, then 37  60.00 ns   60,302   102-122   60.00 ns   60,248   40-44
obuf       13           5.10 ns    5,196    1-2       5.10 ns    5,196    1-2
=========  ===========  =========  =======  ========  =========  =======  ========

The CPU columns give the range over tt, ss and ff, and the points and simulated time are the same at every corner within one point.

======  ===========  ==========
Corner  Before (s)   After (s)
======  ===========  ==========
tt      392          227
ss      463          229
ff      419          239
======  ===========  ==========

The pump runs 8% fewer points, which the spread of 20 to 30% in the CPU seconds of single runs on this machine hides.
CI runs the bench nine times (three corners, each for the design and for both faults), so at these figures the change saves about 190 CPU seconds a run and takes those nine runs from about 64 to about 35 CPU minutes.

Figures read by the bench and duty_cycles:

=====================  ==========  ==========  ==========  ==========  ==========  ==========
Figure                 tt before   tt after    ss before   ss after    ff before   ff after
=====================  ==========  ==========  ==========  ==========  ==========  ==========
duty_cycles            660         660         635         635         662         662
adj_dac_up_ps          136.945     136.948     150.095     150.087     115.989     115.996
adj_dac_down_ps        -122.52     -122.52     -129.35     -129.33     -106.34     -106.34
adj_analog_half_ps     50.945      50.945      56.425      56.425      43.1        43.1
adj_mid_error_ps       -3.33117    -3.33183    -7.53958    -7.52934    -0.890906   -0.891415
adj_rise_shift_ps      0.14        0.14        0.552       0.563       0.08        0.08
adj_meas_failed        0           0           0           0           0           0
pump_gain_mv_per_pct   1.72553     1.72553     1.36013     1.36013     2.2841      2.2841
pump_offset_pct        -0.0667086  -0.0667086  -0.209246   -0.209246   0.0184967   0.0184967
pump_cm_mv             336.821     336.821     330.479     330.479     345.516     345.516
cmp_offset_mv          0.21875     0.21875     0.59375     0.59375     0.03125     0.03125
cmp_polarity           1           1           1           1           1           1
cmp_search_railed      0           0           0           0           0           0
obuf_width_shift_ps    0.448367    0.448367    0.343084    0.343084    0.410175    0.410175
=====================  ==========  ==========  ==========  ==========  ==========  ==========

The before runs gave the same figures as the clean-clone CI run of commit c0346ae.
The largest difference in a pulse width is 0.03 ps, at code 63 at ss, where the ramp's lag after the jump is not quite that of the full ramp.
adj_rise_shift_ps at ss rose by 0.011 ps for the same reason, because its largest rising-edge delay is at code 63 (302.37 against 302.36 ps, both rounded to 0.01 ps by the measurement).
adj_mid_error_ps also takes the mean input width over fewer cycles, which changed it by under 0.001 ps.

Planted faults
^^^^^^^^^^^^^^

Each fault was applied with ``patch -p1`` to a copy of the tree outside the repository, and the dcc bench was run there at tt with DCC_JOBS=1.

========  ===========  =============  ===============  ============  =======
Fault     duty_cycles  adj_dac_up_ps  adj_dac_down_ps  cmp_polarity  CPU (s)
========  ===========  =============  ===============  ============  =======
dac_sign  20000        -133.433       128.87           1             247
cmp_swap  20000        136.948        -122.52          -1            240
========  ===========  =============  ===============  ============  =======

duty_cycles must be 2048 or less, so both faults still fail their row.
``signoff sim signoff/strobe_dll.toml dcc --corner tt`` with DCC_JOBS=1 judged the row met with 660 cycles on this change and missed with 20000 on each of the two copies.
In the clean-clone CI run of commit c0346ae the same faults gave 20000 at every corner, with -133.433 and 128.88 ps for the reversed DAC at tt, and took 423 to 454 CPU seconds a run.

duty and duty_mismatch
----------------------

Neither bench was changed.
Their rows are printed to five digits (50.106%), where one in the last digit is 0.008 ps of the 833 ps period at 1.2 GHz, and every part of their runs feeds those figures:

- The closed run strobes the comparator at input cycles 16 and 64 and steps the counter at 24 and 72, because the logic's duty phase advances once every lclk and a strobe at cycle 8 would come before the adjuster and pump have left the sweep's end state (about ten cycles).
  The duty is judged over every period from the first update to the end, and the walk needs the four cycles after the second update.
- The co-simulated logic answers 3 ps after its inputs, so the largest time step must stay under 3 ps, and it is 2.5 ps now.
- The sweep reads each code in its last cycle, and those readings and the end state at code 63, from which every closed run starts, depend on the sweep's whole history, as for the adjuster above.
  Fewer codes or cycles would move the start codes and the start state of every case.

No before or after runs were made of these two benches.

Not checked
-----------

The decks with characterise=1 were run at tt only.
Only the three runs at tt went through signoff, and the figures at ss and ff were judged against the limit by hand.
