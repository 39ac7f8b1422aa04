Duty corrector at the crossings
===============================

The adjuster with its DAC (bench/dcc_adj.sp), the pump (bench/dcc_pump.sp) and the comparator (bench/dcc_cmp.sp) were run once at each crossing, outside CI, schematic, wire = 1, with the blocks as committed with the level-shift adjuster.
The header of each run was written by hand in the form of bench/prepare, because the crossings are not corners of the configuration.
The pump and comparator decks still start from the settled voltages of the bias block as committed before its rebuild.

==========  =========  =======  ===========  ======  ======
Crossing    Devices    VDD (V)  T (C)        rscale  cscale
==========  =========  =======  ===========  ======  ======
ss_cold     ss         0.665    -40          1.2     1.1
ff_hot      ff         0.665    105          0.8     0.9
ff_hot_hv   ff         0.735    105          0.8     0.9
ss_fast_rc  ss         0.665    105          0.8     0.9
ff_slow_rc  ff         0.735    -40          1.2     1.1
==========  =========  =======  ===========  ======  ======

Adjuster and DAC at 1.6 GHz, 50% input:

=============================================  =========  =========  =========  ==========  ==========
Figure                                         ss_cold    ff_hot     ff_hot_hv  ss_fast_rc  ff_slow_rc
=============================================  =========  =========  =========  ==========  ==========
DAC, code 0 against code 32 (ps)               +234.8     +90.9      +88.7      +92.3       +212.1
DAC, code 63 against code 32 (ps)              -187.2     -79.0      -72.3      -88.9       -168.4
DAC asymmetry (ps)                             47.7       11.9       16.4       3.4         43.7
analog span, half (ps)                         62.2       38.7       35.3       38.0        68.7
rising-edge shift, all codes (ps)              2.58       0.28       0.29       0.24        0.25
ramp end before the next rise (ps)             74.4       214.0      217.6      207.3       106.0
edges lost over the codes and both corners     0          0          0          0           0
adjuster supply current (uA)                   89         178        224        151         128
=============================================  =========  =========  =========  ==========  ==========

Every edge is kept at every code at every crossing.
The span follows the ramp current, which a divider and a degenerated source set and which rises when hot, and the resistor and capacitor spread.
At the fast and hot crossings and with passives against slow devices it is -72 to -89 ps on the lower side, which does not cover 60% input at 1.2 GHz (83 ps plus the path's own distortion).
That miss is listed in signoff/pending.
At ss_cold and ff_slow_rc the span is larger than needed and the asymmetry reaches 48 ps, which the loop absorbs.

Pump and comparator:

=============================================  =========  =========  =========  ==========  ==========
Figure                                         ss_cold    ff_hot     ff_hot_hv  ss_fast_rc  ff_slow_rc
=============================================  =========  =========  =========  ==========  ==========
pump offset at zero differential (% duty)      +0.03      -0.07      -0.03      -0.34       +0.01
pump step at 1% duty error (mV a cycle)        1.19       2.44       2.62       2.54        1.29
pump common mode (mV)                          312        332        364        332         343
comparator residual offset (mV)                0.78       0.03       0.03       0.03        0.66
comparator polarity                            +1         +1         +1         +1          +1
=============================================  =========  =========  =========  ==========  ==========

Not run at the crossings in this record: the bias block, the replica path and the duty bench with the counter.
