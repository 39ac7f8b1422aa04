Duty corrector at the crossings
===============================

The adjuster with its DAC (bench/dcc_adj.sp), the pump (bench/dcc_pump.sp) and the comparator (bench/dcc_cmp.sp) were run once at each crossing with ``bench/crossing DECK CROSSING``, outside CI, schematic, wire = 1, with the rebuilt bias block and the adjuster whose run latches clear once the output latch has taken the trip (note Adjuster trip shorter than the output latch).
bench/crossing writes the header in the form of bench/prepare, because the crossings are not corners of the configuration.

==========  =========  =======  ===========  ======  ======
Crossing    Devices    VDD (V)  T (C)        rscale  cscale
==========  =========  =======  ===========  ======  ======
ss_cold     ss         0.665    -40          1.2     1.1
ff_hot      ff         0.665    105          0.8     0.9
ff_hot_hv   ff         0.735    105          0.8     0.9
ss_fast_rc  ss         0.665    105          0.8     0.9
ff_slow_rc  ff         0.735    -40          1.2     1.1
==========  =========  =======  ===========  ======  ======

Adjuster and DAC at 1.6 GHz, 50% input (run folders build/run/dcc_adj_CROSSING):

=============================================  =========  =========  =========  ==========  ==========
Figure                                         ss_cold    ff_hot     ff_hot_hv  ss_fast_rc  ff_slow_rc
=============================================  =========  =========  =========  ==========  ==========
DAC, code 0 against code 32 (ps)               +247.1 *   +91.6      +89.4      +93.4       +210.9
DAC, code 63 against code 32 (ps)              -186.5     -76.9      -70.3      -88.5       -166.0
DAC asymmetry (ps)                             60.6 *     14.7       19.1       4.9         44.9
analog span, half (ps)                         59.6       38.3       35.0       37.4        68.3
rising-edge shift, all codes (ps)              13.8 *     0.41       0.40       0.37        0.26
ramp end before the next rise (ps)             70.0       214.1      217.7      207.4       109.2
edges lost over the codes and both corners     0          0          0          0           0
adjuster supply current (uA)                   91         181        227        153         131
=============================================  =========  =========  =========  ==========  ==========

Every edge is kept at every code at every crossing.
The span follows the ramp current, which a divider and a degenerated source set and which rises when hot, and the resistor and capacitor spread.
At the fast and hot crossings and with passives against slow devices it is -70 to -89 ps on the lower side, which does not cover 60% input at 1.2 GHz (83 ps plus the path's own distortion).
That miss is listed in signoff/pending.

The figures marked * are not steady.
At ss_cold the falling ramp takes longer than the period less the time its precharge needs at codes 0 to 18, so the next falling ramp starts from below its level and trips early, and the one after it starts from its level again: the high time alternates from cycle to cycle: 551 and -87 ps by the bench's pairing of edges over the twelve cycles at code 0, then, with one code a cycle, 514 and 219 ps at codes 4 and 5, 389 and 374 ps at codes 18 and 19, settling by code 22 (362 ps).
The mean of each pair of cycles rises from codes 4 and 5 (366 ps) to codes 12 and 13 (401 ps) and then falls, so at ss_cold the width is monotonic in the code from code 12 to 63 only: from +96 to -187 ps about code 32.
The loop needs about +-62 ps there for 40 to 60% input at 1.6 GHz (codes 23 to 41 at 6.9 ps a code), inside that range.
The rising edge is steady within 0.7 ps over codes 1 to 63 and both corners, and the 13.8 ps is the alternation at code 0 and the start from uic in the cycles before it.
The adjuster as committed before its run latch changed, run on the same header, alternated in the same way at codes 0 to 24 (rise shift 3.6 ps); the earlier record of this page, made with the bias block before its rebuild, did not look at the widths cycle by cycle.
Precharge devices of 8 lvt fins instead of 4 rvt fins, tried once in scratch, lengthened the ramp's margin from 70 to 89 ps but left the alternation as it was.

Pump and comparator, with the rebuilt bias block (run folders build/run/dcc_pump_CROSSING and dcc_cmp_CROSSING):

=============================================  =========  =========  =========  ==========  ==========
Figure                                         ss_cold    ff_hot     ff_hot_hv  ss_fast_rc  ff_slow_rc
=============================================  =========  =========  =========  ==========  ==========
pump offset at zero differential (% duty)      +0.03      -0.07      -0.03      -0.35       +0.02
pump step at 1% duty error (mV a cycle)        1.24       2.46       2.50       2.61        1.21
pump common mode (mV)                          312        332        364        332         343
comparator residual offset (mV)                0.78       0.03       0.03       0.03        0.66
comparator polarity                            +1         +1         +1         +1          +1
=============================================  =========  =========  =========  ==========  ==========

The bias block's own crossings are in doc/blocks.rst (Bias). Not run at the crossings in this record: the replica path and the duty bench with the counter.
