Block figures
=============

Each block has its own testbench under bench/, run outside signoff with ``bench/run bench/BLOCK.sp CORNER DIR``. The figures below come from schematic simulation of those testbenches at the first cut, with wire loads at their stated values (wire = 1) unless a column says otherwise. Corners are tt (0.70 V, 25 C), ss (0.665 V, 105 C) and ff (0.735 V, -40 C). Where a block was also run at the crossings, ss at -40 C and ff at 105 C and 0.665 V, the columns say so. No block has been run with mismatch except the comparator, as stated below.

Line, selectors and interpolator
--------------------------------

Run: bench/line_taps.sp and bench/pi_steps.sp at each corner, 1.2 GHz.

==============================  =============  =============  =============  ==========
Figure                          tt             ss             ff             Budget
==============================  =============  =============  =============  ==========
cell delay, rise / fall (ps)    13.25 / 13.13  17.53 / 17.59  10.29 / 10.00  8.5 to 20
rise minus fall per cell (ps)   0.13           -0.06          0.29           under 0.3
t64 minus t0, rising (ps)       848            1122           659            510 or more
selector delay from its tap     103            145            74
interpolator step, min / max    0.65 / 0.94    0.90 / 1.28    0.50 / 0.76    0.5 to 1.3
==============================  =============  =============  =============  ==========

The interpolator is monotonic at every corner. The selector skew at the default taps (32 and 33) is under 0.12 ps. With the first and last taps included (``skew=1``) it is 1.70 ps at tt, over the 1 ps budget, and the tap pair that causes it has not been found yet. The crossings and doubled wire loads have not been run for these decks.

Front end
---------

Run: bench/bias.sp, bench/rx.sp, bench/replica.sp and bench/gate.sp, at 1.2 and 1.6 GHz where the bench has a clock.

=====================================  =============  =============  =============  =============  =============
Figure                                 tt             ss             ff             ss, -40 C      ff, 105 C,
                                                                                                   0.665 V
=====================================  =============  =============  =============  =============  =============
bias current (uA, budget 5 +-35%)      4.86           4.08           6.14           3.83           6.10
rx delay, rise / fall (ps)             24.2 / 24.5    29.3 / 29.4    20.7 / 21.3    26.3 / 25.8    23.6 / 24.9
rx output duty at 1.6 GHz (%)          50.05          50.02          50.08          49.91          50.22
replica mismatch (ps, budget 2)        -0.18          +1.29          -1.58          +1.59          -1.17
gate delay, rise / fall (ps)           27.9 / 27.8    37.9 / 37.6    20.9 / 20.9    33.9 / 33.6    27.1 / 27.0
gate shortest pulse (% of period)      49.97          49.88          49.92          49.77          49.79
=====================================  =============  =============  =============  =============  =============

With every wire load doubled the replica mismatch is +0.92 ps at tt, +3.03 ps at ss and -0.88 ps at ff. The ss figure is over the 2 ps budget, mostly because of the wire on the replica network's output behind its 4.9 kohm source.

Duty corrector and output buffer
--------------------------------

Run: bench/dcc_adj.sp, bench/dcc_dac.sp, bench/dcc_pump.sp, bench/obuf.sp and bench/dcc_loop.sp (1.6 GHz, DAC code 32).

========================================  ===========  ===========  ===========  ==============
Figure                                    tt           ss           ff           Budget
========================================  ===========  ===========  ===========  ==============
analog pulse-width range (ps, +-0.15 V)   57.4         46.8         59.9         60
DAC pulse-width range, half span (ps)     89.5         103.0        87.0         93
DAC step, average (ps)                    2.84         3.27         2.76         3
rising-edge shift over the range (ps)     1.75         36.2         0.01         under 5
pump offset (% duty)                      0.49         0.52         0.83         under 0.5
output edges at 50 fF, rise / fall (ps)   16.4 / 16.1  24.9 / 22.9  10.9 / 11.3  under 30
duty-loop time constant (cycles)          6            8            5            24 or fewer
========================================  ===========  ===========  ===========  ==============

The analog range is short of 60 ps at tt and ss, and the pump offset is over budget at ss and ff. The DAC span is lopsided (+104 ps at code 0, -75 ps at code 63). At ss the rising-edge shift of 36 ps occurs only at codes below 8, where the ramp has not tripped before the next rising edge. Codes 8 to 63 move the rising edge by under 4 ps. At 1.2 GHz with 60% input duty the DAC alone cannot centre the pump, so the counter saturates at 63 and the analog path carries the rest.

Detector, divider and comparator
--------------------------------

Run: bench/pd.sp (1.6 GHz), bench/div8.sp (1.0 and 1.8 GHz) and bench/dcc_cmp.sp, also at both crossings.

=====================================  ======  ======  ======  ==========  =============  ==========
Figure                                 tt      ss      ff      ss, -40 C   ff, 105 C,     Budget
                                                                           0.665 V
=====================================  ======  ======  ======  ==========  =============  ==========
detector aperture offset (ps)          -0.06   -0.84   +0.645  -0.275      -0.42          under 1.5
divider count at 1.0 and 1.8 GHz       8       8       8       8           8              8
lclk delay from the ref edge (ps)      71.7    99.0    52.9    85.4        70.0
comparator offset (mV)                 0       0       0       0           0              under 5
comparator delay at 1 mV (ps)          68.3    89.4    53.2    93.6        61.1
=====================================  ======  ======  ======  ==========  =============  ==========

The detector figures at ss and ff and at the crossings were taken with the first divider, which has the same load edge. The comparator offset is zero within the 0.2 mV resolution of the bench, without mismatch. With 30 mV/sqrt(nfin) threshold offsets over six fixed seeds at tt, run outside the bench, it is 26 mV rms, so the 5 mV budget holds only for the nominal devices.
