CPU cut of the standby testbench
================================

The exit and lock runs of the standby testbench hold the line at two codes, the held code and the code above it, from which the logic walks down at the start of each run.
Only the delay cells up to the highest tap of those two codes and the selector gates on the two selected paths move in these runs.
Both runs are held to a 1 ps step and take close to one time point a picosecond, and in a 1.2 ns profile of the exit deck at tt, 1.6 GHz (``rusage all``) the matrix load, which holds the device evaluation, took 57 of the 63 s.
Their CPU time therefore follows the number of transistors, and the two runs now simulate a cut copy of the line that holds only what moves.
The wire = 2 cases, which feed only the phase row, also stop their runs two periods earlier.

Cut line
--------

bench/standby_line writes the subcircuit standby_line from dll_line in levels.sp and the selectors in cells.sp, and standby.sp instantiates it in place of dll_line.
The testbench calls it once the lock code is known.

===========================  ==========================================================================
Part                         In the cut line
===========================  ==========================================================================
Delay cells                  Up to two cells past the highest tap that the held or entry code selects,
                             followed by the dummy cell that loads t64 in dll_line
Taps past the cut            Tied, at the selector leaves, to the level of the line at rest (vss where
                             inv is 0, vdd where it is 1)
Selector leaves              A leaf on a tied tap whose select is low is constant (its output is high)
Selector gates               A gate whose inputs are all constant is constant and is left out, unless
                             it drives a gate whose inputs move. That gate stays, with its inputs tied
                             to their levels, so the moving gate sees the same driver
Interpolator                 Unchanged
===========================  ==========================================================================

Every delay cell that carries the edge to a selected tap is kept, and so are its next two cells, so each selected tap sees the same load up to three cells downstream.
Wire capacitance goes with its node.
The node voltages from line_rest and the threshold offsets of a mismatch seed are passed to the exit and lock runs only for the nodes and devices that remain, using the list of removed names that bench/standby_line writes (line_cut.txt).
held_code already fails the testbench if the logic selects any code other than the held and entry codes, so a selector leaf or a tap that was removed can never carry the edge in a run that passes.

bench/standby_line_test checks the cut on the line of spice/ for a cut after t27 with leaf 12 selected, for a selected leaf past the cut, for a cut that removes nothing, and for bad arguments and a missing subcircuit.
It runs under ``make unit``.

Runs with doubled wire
----------------------

The duty rows are judged at wire = 1 only, so at wire = 2 the exit run now stops 7.5 periods after tstart instead of 9.5.
The window from the fourth cycle after stby falls then holds two output rising edges (cycles 6 and 7) instead of four, and the lock run stops a tenth of a period after the second one as before.
The testbench fails if the window holds fewer than two edges at wire = 2 or fewer than four at wire = 1.
The window can hold the required edges exactly when the first judged edge lies within 0.75 period of its start, which is the same condition for two edges in 1.75 periods as for four in 3.75 periods.

The phase figure is now the worst of two edges instead of four.
In the clean-clone CI run of commit c0346ae the shifts of edges 2 and 3 exceeded those of edges 0 and 1 by at most 0.003 ps.

===================  ======================  ======================  =================
Case (wire = 2)      Worst of edges 0 and 1  Worst of edges 0 to 3   phase_shift_ps
===================  ======================  ======================  =================
tt, 1.2 GHz          0.166 ps                0.167 ps                0.16694
tt, 1.6 GHz          0.158 ps                0.161 ps                0.16142
ss, 1.2 GHz          0.074 ps                0.075 ps                0.074533
ss, 1.6 GHz          0.151 ps                0.151 ps                0.15128
ff, 1.2 GHz          0.196 ps                0.196 ps                0.19584
ff, 1.6 GHz          0.228 ps                0.228 ps                0.22812
===================  ======================  ======================  =================

The per-edge shifts are read from exit.txt of that run, which prints them to 0.001 ps.
The duty figures that a wire = 2 case still prints now come from one period.

Time step
---------

The step stays at 1 ps.
The exit deck of tt, 1.6 GHz, wire = 1 with the delay cells cut but the selectors still whole (run A below) was run again with a 2 ps maximum step (``.tran 1p {tstop} 0 2p uic``).
It took 3,130 time points against 6,103 and 180 s against 314 s, but the rising edges of dqs moved by 2.2 ps, those of rep_dqs by 2.3 ps and those of line_out by 2.0 ps against the 1 ps run.

Measured
--------

Every run is ``bash bench/standby CORNER FIN`` with STANDBY_JOBS=1 and WIRE set, outside signoff, so the corner header is written by bench/prepare.
The runs before the cut are of commit 59f2c5b, in a copy of the tree outside the repository.
The runs after it are of this change, in another copy, except run A and run B of tt, 1.6 GHz, which were made in build/standby of the working tree.
Run A had the delay cells cut but the selectors whole, and run B is the change as committed, with inputs to the exit and lock runs identical to those of the committed script.
Two of these runs went at a time, on an 8-core machine that ran other benches beside them (load average 7 to 8), so the CPU time of a deck that did not change moved by up to 20% between runs.
The figures before the cut are the same, to every printed digit, as those of the clean-clone CI run of commit c0346ae.

CPU seconds of each run, as the testbench prints them:

=========  ==========  ==========  ==========  ==========  ===========  ===========  ===========
Run        tt 1.6 GHz  tt 1.6 GHz  tt 1.6 GHz  tt 1.2 GHz  tt 1.2 GHz   ss 1.6 GHz   ss 1.6 GHz
           before      run A       run B       wire 2      wire 2       before       after
                                               before      after
=========  ==========  ==========  ==========  ==========  ===========  ===========  ===========
line_taps  128.0       142.2       129.3       140.4       148.4        149.6        106.0
pi_steps   46.3        53.6        47.4        58.1        65.7         66.6         61.1
sweep      19.6        12.6        16.9        25.1        22.7         21.6         20.5
probe      70.9        62.7        71.4        91.8        73.9         95.2         62.7
line_rest  21.9        22.0        20.8        30.2        21.8         42.8         40.3
exit       330.5       313.9       243.0       431.4       195.0        347.0        194.4
lock       360.5       323.7       238.6       452.6       154.6        316.3        161.8
total      978.0       930.9       767.6       1,230.1     682.5        1,039.4      647.0
=========  ==========  ==========  ==========  ==========  ===========  ===========  ===========

The exit and lock runs together went from 691 to 482 s at tt, 1.6 GHz, from 884 to 350 s at tt, 1.2 GHz with doubled wire and from 663 to 356 s at ss, 1.6 GHz.

================================  ===================  ===================  ===================
Exit and lock runs                tt 1.6 GHz           tt 1.2 GHz wire 2    ss 1.6 GHz
================================  ===================  ===================  ===================
Transistors                       1,777 / 1,141        1,777 / 925          1,777 / 1,021
Line cut after tap                27                   15                   19
Exit run, simulated               5.96 / 5.96 ns       7.94 / 6.28 ns       5.96 / 5.96 ns
Exit run, time points             6,103 / 6,103        8,096 / 6,404        6,103 / 6,103
Lock run, simulated               5.91 / 5.91 ns       7.61 / 5.95 ns       5.69 / 5.69 ns
Lock run, time points             6,040 / 6,040        7,761 / 6,069        5,828 / 5,828
Largest edge difference           0.0045 ps            0.0009 ps            0.0010 ps
================================  ===================  ===================  ===================

Each pair is before and after the cut, with run B at tt, 1.6 GHz.
Transistors are counted through the subcircuits of the exit deck.
The edge difference is the largest over the rising and falling crossings of vdd/2 by dqs, rep_dqs, line_out, adj_out and line_in in both runs, over every edge that both runs hold.

Figures of the testbench before and after the cut:

=======================  ============  ============  =============  =============  ============  ============
Figure                   tt 1.6 GHz    tt 1.6 GHz    tt 1.2 GHz     tt 1.2 GHz     ss 1.6 GHz    ss 1.6 GHz
                         before        run B         wire 2 before  wire 2 after   before        after
=======================  ============  ============  =============  =============  ============  ============
lock_code                390           390           197            197            264           264
dac_code                 28            28            27             27             31            31
dither_offset_ps         0.465693      0.465693      0.650811       0.650811       0.577910      0.577910
phase_shift_ps           0.059391      0.059431      0.16694        0.16615        0.40160       0.40160
duty_min_pct             50.693        50.693        50.791         50.791         48.345        48.345
duty_max_pct             50.701        50.701        50.792         50.791         48.396        48.396
output_twin_ps           0.52500       0.52504       0.48489        0.48490        0.97869       0.97869
lock_offset_ps           177.707       177.706       822.885        822.837        590.225       590.225
lock_spread_ps           0.43840       0.43907       0.15076        0.10250        1.1676        1.1676
twin_shift_ps            0.000181      0.000181      0.0000604      0.0000606      0.00101       0.00101
first_edge_cycles        2.54560       2.54560       2.24646        2.24646        2.20460       2.20460
edges                    4             4             4              2              4             4
=======================  ============  ============  =============  =============  ============  ============

At wire = 1 the rows agree to the digits that signoff prints, except phase_shift_ps at tt, 1.6 GHz, which moved by 0.00004 ps with the edges, as did output_twin_ps.
At tt, 1.2 GHz with doubled wire phase_shift_ps, duty_max_pct, lock_offset_ps and lock_spread_ps moved because the window holds edges 0 and 1 only: the shift of edges 2 and 3 was 0.167 ps against 0.166 ps, the last duty period is the first one, and the lock offset of the last judged cycle is that of edge 1.
The edges of both runs moved by less than 0.001 ps there.

ff against the CI run
---------------------

Two ff cases were run after the cut only, in the copy of the change, and compared with the clean-clone CI run of commit c0346ae, whose figures the runs before the cut reproduced exactly at the three cases above.
The CPU times of that run were taken on a more heavily loaded machine and are given only for scale.

=========================  ======================  ======================
Figure                     ff 1.2 GHz              ff 1.6 GHz wire 2
=========================  ======================  ======================
Transistors                1,777 / 1,469           1,777 / 925
Line cut after tap         46                      15
Exit and lock CPU          1,007 / 737 s           691 / 281 s
Exit run, time points      8,096 / 8,096           6,104 / 4,832
lock_code, dac_code        702, 28 / 702, 28       197, 26 / 197, 26
phase_shift_ps             0.0022203 / 0.0022537   0.22812 / 0.22751
duty_min_pct               49.592 / 49.592         51.696 / 51.696
duty_max_pct               49.593 / 49.593         51.699 / 51.696
output_twin_ps             0.29344 / 0.29348       0.26813 / 0.26815
Largest edge difference    0.0052 ps               0.0051 ps
=========================  ======================  ======================

Each pair is the CI run and the run after the cut.
At ff, 1.6 GHz with doubled wire the phase figure is the worst of edges 0 and 1, as above.

Planted fault
-------------

tests/faults/standby_delay.patch was applied to a copy of the changed tree and run at tt, 1.6 GHz, wire = 1.
The output ran 10.374 ps from its twin in the lock run, beyond the 1 ps bound, so the testbench printed phase_shift_ps = 312.5 and duty 0 to 100%, and standby_phase fails.
The measured shift was 9.909 ps, which fails the 6 ps limit by itself.

Not checked
-----------

The seven other cases were not run with the cut.
The cut depends on the lock code of a case, and it is largest where the code is low (the cut after tap 15 at lock code 197), and least at ff, 1.2 GHz (the cut after tap 46 at lock code 702).
A mismatch seed (STANDBY_SEED) was not run. Its threshold offsets of removed devices are dropped from the exit and lock runs, and bench/standby_line_test does not cover that filter.
No signoff run was made, so the report tables were not regenerated.
The testbench still runs line_taps and pi_steps at 1.6 GHz to plan the lock code, and with the probe they take 220 to 310 s a case, now about a third of it.
A case took 597 to 1,117 s after the cut (the most at ff, 1.2 GHz, which also runs the wide dac sweep), against the 240 s planned, so this cut alone does not bring the bench to its share of the CI budget.
