Sign-off run with the repaired blocks
=====================================

Run: ``bash .ci/run`` with CI=true and an empty HOME in a fresh clone of commit 3578935, on an 8-core machine that was also running other benches. The blocks bench and the standby bench were then run again through ``signoff sim`` on commit aa523d8, which mends the blocks bench's stop-time probe and puts the standby bench into the configuration. Every figure is a schematic figure, at wire = 1 unless the row name ends in _wire2, or a model figure where the row is a model row.

The verdict of the clean run was SIGNOFF FAIL, for two reasons. The blocks bench stopped on every run, because the line deck now prints its own stop time and the bench's own stop-time check counted it twice. The loop bench was stopped by its 45-minute time-out in the whole-IP run at all six corners and frequencies, after every settling run had set and held the lock flag (table below). The time-out is now 100 minutes, and the whole-IP run has six updates instead of four, because in a check at tt, 1.6 GHz it still stepped down from the settled dither after two updates. The loop rows have no figure from this run.

Rows
----

=====================  ======================  ==============================================  ============  =========================
Row                    Limit                   tt / ss / ff                                    Met           Run
=====================  ======================  ==============================================  ============  =========================
line_range             1 cell or more          13.9 / 23.5 / 2.03                              yes           clean run
line_range_wire2       1 cell or more          23.8 / 31.2 / 14.5                              yes           clean run
tap_pulse              45% or more             49.3, 49.0 / 49.0, 48.7 / 49.4, 49.1 (1.2,      yes           clean run
                                               1.6 GHz)
tap_pulse_wire2        45% or more             47.8, 48.4 / 48.3, 45.4 / 48.5, 48.0            yes           clean run
duty_cycles            2,048 cycles or fewer   81 / 84 / 501 (model)                           yes           clean run
duty_low, duty_high    48 to 52%               49.78-50.53 / 49.40-50.78 / 49.68-50.81         yes           clean run
duty_mismatch          48 to 52%               13.78-61.55 (tt, six seeds)                     no, pending   clean run
power                  3 mW or less            0.620 (tt, 1.6 GHz)                             yes           clean run
power_wire2            3 mW or less            0.710                                           yes           clean run
logic_bench            0 failures              0                                               yes           clean run
logic_reset            0 unknown               0                                               yes           clean run
lock_cycles            1,024 or fewer          552 / 537 / 659 (model)                         yes           signoff sim blocks
lock_cycles_wire2      1,024 or fewer          571 / 426 / 576 (model)                         yes           signoff sim blocks
lol_cycles             8 or fewer              7 / 7 / 7 (model)                               yes           signoff sim blocks
lol_false_alarms       0                       0 / 0 / 0 (model)                               yes           signoff sim blocks
model_phase_error      6 ps or less            0.58 / 2.53 / 2.57 (model)                      yes           signoff sim blocks
phase_error_wire2      6 ps or less            2.01 / 5.60 / 1.66 (model)                      yes           signoff sim blocks
s1_lock                1,024 or fewer          525 / 470 / 585 (model)                         yes           signoff sim blocks
standby_phase          6 ps or less            0.26 to 0.54 over the six cases                 yes           signoff sim standby
standby_duty           48 to 52%               49.70 to 50.04 over the six cases               yes           signoff sim standby
standby_phase_wire2    6 ps or less            0.98 to 1.09 at ss, tt and ff also met          yes           signoff sim standby
=====================  ======================  ==============================================  ============  =========================

The planted fault selector_moved failed logic_bench as it must. The standby rows at wire = 2 first stopped at ss in the line deck's measure window, which is now 1.7 ns in the standby bench, and were run again at ss, where they were met.

Loop settling runs
------------------

=======  =======  ===============  =============  =========  =========
Corner   fin      planned lock     settled        lock flag  DAC code
=======  =======  ===============  =============  =========  =========
tt       1.2 GHz  361, inv 0       361 to 363     held       31
tt       1.6 GHz  112, inv 0       112 to 113     held       33
ss       1.2 GHz  116, inv 0       115 to 116     held       33
ss       1.6 GHz  210, inv 1       208 to 209     held       31
ff       1.2 GHz  703, inv 0       703 to 704     held       29
ff       1.6 GHz  380, inv 0       380 to 381     held       29
=======  =======  ===============  =============  =========  =========

CPU
---

The clean run printed 7,585 CPU seconds for the benches that finished, without the loop and blocks runs. Per run: line 83 to 101 s, tapchange 153 to 207 s, dcc 217 to 235 s, power 374 to 419 s, duty 687 to 830 s, duty_mismatch 1,079 s, logic 2.5 s. The blocks bench took 308 to 340 s a run in the designers' runs. The duty, duty_mismatch, dcc, power and tapchange benches are over their lines in the plan's CPU table, and the whole run took 3,822 s of wall time with the loop runs cut at 45 minutes.

Loop check at tt after the time-out
-----------------------------------

Run: ``bash bench/loop tt 1.6e9`` outside signoff on commit aa523d8 with the four-update whole-IP run (run folder build/integ/tree1/build/loop/tt_1.6e9). The settling run held lock with the dither 112 to 113. The whole-IP run stepped 113, 112, 111, 110 and turned at 111, every correction of the right sign, the divider count 8.00, and the pump differential moved from 6.0 to 0.6 mV. The output duty was 58.0% in the first period and 49.8% in the last. With one turn the phase error is the mean over codes 110 and 111, 0.64 ps (whole_dither = 0), and locked = 1. CPU: probe 249 s, settling 743 s, whole IP 747 s, 1,939 s in all. The committed bench runs six updates, which were not run to the end in this session.
