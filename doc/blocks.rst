Block figures
=============

Each block has its own testbench under bench/, run outside signoff with ``bench/run bench/BLOCK.sp CORNER DIR``. The figures below come from schematic simulation of those testbenches, with wire loads at their stated values (wire = 1) unless a column says otherwise. Corners are tt (0.70 V, 25 C), ss (0.665 V, 105 C) and ff (0.735 V, -40 C). Where a block was also run at the crossings, ss at -40 C and ff at 105 C and 0.665 V, the columns say so. Mismatch runs are stated where they were made.

Line, selectors and interpolator
--------------------------------

Run: bench/line_taps.sp with ``skew=1`` and bench/pi_steps.sp at each corner, 1.2 GHz, and the line bench (``bash bench/line CORNER``). The line bench selects tap 6 through the even selector at interpolator weight 0, moves the select to tap 58 between the first and second input periods, and times each output edge against the t0 edge that caused it. Figures are from the line bench except the selector and interpolator rows.

=========================================  =============  =============  =============  ===========
Figure                                     tt             ss             ff             Budget
=========================================  =============  =============  =============  ===========
cell delay, rise / fall (ps)               13.25 / 13.13  17.52 / 17.60  10.29 / 10.01  9.8 to 20
rise minus fall per cell (ps)              0.12           -0.08          0.28           under 0.3
t64 minus t0, rising (ps)                  847            1121           658
selector delay from its tap, rising (ps)   103            145            74
selector skew over all taps (ps)           0.75           1.08           0.50           under 1
t6 to t58 at the output, rise / fall (ps)  688.9 / 682.6  911.3 / 914.8  535.0 / 520.3
range beyond 500 ps (cells)                13.9           23.5           2.0            1 or more
range beyond 500 ps, wire = 2 (cells)      23.8           31.2           14.5           1 or more
interpolator step, min / max (ps)          0.65 / 0.94    0.90 / 1.28    0.50 / 0.76    0.5 to 1.3
=========================================  =============  =============  =============  ===========

The range row is the line_range figure. It is the delay from tap 6 to tap 58, the ends of the search window, less the widest gap between lock points (0.6 of the 833 ps period, 500 ps), in units of the mean cell delay between the same taps. The smaller of the rising and falling figures is kept. The line bench takes 70 to 90 CPU seconds a corner. The crossings have not been run for these decks.

bench/line_taps.sp now loads the interpolator with the duty adjuster itself, with its bias and DAC, as in dll_core. Its earlier 4-fin inverter was lighter than the adjuster's input, and the interpolator ran 4.2 ps fast at ss, 1.6 GHz with the taps of code 208 (396.93 against 401.17 ps rising, 385.71 against 389.00 ps falling; a copy of the whole IP with the codes held gave 401.32 and 389.00 ps), which moved the loop bench's stand-in off the whole IP (doc/notes/loop-stand-in-offset.rst). The tap delays do not depend on that load, and the range figure is the difference of two output edges through it. The blocks bench at ss, wire = 2 gave the same model figures as before (lock_cycles 426, phase_error_ps 5.60, ``WIRE=2 bash bench/blocks ss``); the line bench was not rerun alone.

The selector skew was 1.70 ps at tt in the first cut. Most of it came from the edges at the end taps, because t64 had no following cell and the testbench drove t0 more weakly than the gate block does in the core (doc/notes/tapsel-end-taps.rst). A dummy cell now loads t64, and the line testbenches drive t0 through the output stage of the gate block. What remains is the falling path through t64, 0.7 ps early at tt and 1.0 ps at ss, and the rising path through t0, 0.5 to 0.7 ps early. The ss figure is 0.08 ps over the budget after this one attempt. Taps 1, 32, 33 and 63 agree within 0.2 ps at every corner, and both end taps lie outside the search window.

The interpolator is monotonic at every corner, and its step is listed as meeting the budget with no margin at either end. The step is the cell delay shared among sixteen legs, and the legs moved first onto the later input move the output more than the last ones (doc/notes/pi-step-linearity.rst). Within one corner the largest step is 1.42 (ss) to 1.52 (ff) times the smallest, and the cell at ss is 1.7 times slower than at ff. The product, 2.56 from the smallest step at ff to the largest at ss, nearly equals the 2.6 ratio of the budget's ends, so a change that opens margin at one end closes it at the other. Only a more linear interpolator or a narrower spread of cell delay over corners would mend it. With doubled wire loads the steps run from 1.21 to 1.87 ps at ss and from 0.64 to 1.01 ps at ff, so the largest step at ss is 0.57 ps over the budget at wire = 2.

Coarse-tap change
-----------------

Run: ``bash bench/tapchange CORNER FIN`` at 1.2 and 1.6 GHz with 50% input duty. The line up to t20, both selectors and the interpolator are on transistors (1,036 transistors with the bench drivers), loaded by the duty adjuster input. The selector leaves of t21 to t64 stay deselected throughout, so their cells are left out and their tap inputs are tied low (doc/notes/cpu-cut-tapchange-bench.rst). Each code bit that moves is driven by a source standing for a flop of the logic, through an inverter of 2 fins and a route of {1f*wire}, and the selects that never move are tied.

The codes follow dll_ctrl.sv from cell 6. Two search steps move the whole weight from t6 to t7 and from t7 to t8, each followed by the freed selector advancing two taps (even t6 to t8, odd t7 to t9). Tracking then moves one leg onto t9, moves it back, returns the odd select from t9 to t7 and moves one leg onto t7, which crosses the coarse boundary at t8 in both directions. In tracking the odd select leaves t9 only on the falling lclk edge after a further step down is asked for, and the leg moves at the next rising edge (doc/notes/dll_ctrl-boundary-reversal.rst), which is the order of moves used here. A first short run with the codes held finds where each tap pair splits at the interpolator inputs. Each whole-weight move is then centred between the two edges it splits, the first between rising edges and the second between falling edges or the other way round. The idle input periods between lclk edges are left out (doc/notes/tapchange-idle-periods.rst). Every output pulse after the first edge reaches t20 is measured.

==========  ===============  ===============  ===============  ===============
Corner      1.6 GHz          1.2 GHz          1.6 GHz,         1.2 GHz,
                                              wire = 2         wire = 2
==========  ===============  ===============  ===============  ===============
tt          48.99            49.33            48.40            47.80
ss          48.72            49.01            45.41            48.25
ff          49.15            49.41            47.96            48.49
==========  ===============  ===============  ===============  ===============

The figures are the shortest high or low pulse in percent of the period (min_pulse_pct), against a limit of 45. Most of the margin is taken by the path itself, which passes a falling edge faster than a rising one (12 ps in the selectors at tt), so that with 50% input the interpolator output already has 49.1% high pulses at tt, 1.6 GHz and 47.7% at ss, 1.6 GHz with doubled wire. A whole-weight move adds to this. At ss, 1.6 GHz with doubled wire the output edge after the second search step came 14 ps earlier than it would from either tap alone, which points to the internal nodes of the idle branches sharing their stored charge with the mixing node when the sixteen legs switch. The bench prints how far each move landed from the centre of its split (step1_offset_ps, step2_offset_ps), within 3.1 ps in these runs. At that corner, moving the weight changes 8 and 4 ps earlier and 4 and 8 ps later than the centre gave 47.43, 45.32, 45.61 and 45.87%, so the worst phase found is 45.32%, 0.09% below the bench's own figure. With the line cut at t20 and the sequence started one period earlier where the fill allows, a case takes 147 to 237 CPU seconds beside other runs on the 8 cores, against 289 to 304 s before (doc/notes/cpu-cut-tapchange-bench.rst), which is still over the 2 minutes allotted to it.

Bias
----

Run: bench/bias.sp at tt, ss and ff with ``bench/run`` and at the crossings with ``bench/crossing`` (run folders build/run/bias_CORNER), and ``make bias-mismatch`` for the block's own threshold offsets (build/run/bias_mismatch_tt).

The current is set by a resistor from vdd across the source-gate voltage of a four-device pmos_lvt stack (a Vsg-over-R core). A pmos_slvt follower closes the loop into an nmos_slvt diode of its own, and degenerated nmos copies of that diode feed the two outputs: nbias through a degenerated pmos turn into a 17-device nmos_lvt stack, and pbias directly into a 15-device pmos_lvt stack. The copies run at about a fifth of the diode's density, so their resistors carry a term that rises with temperature and cancels the fall of the core's Vsg. The block has 59 transistors and draws 58.4 uA at tt. Every current below is that of an offset-free mirror device of 2 fins on nbias or pbias, with its drain at its gate, and the bias current of the front-end table is the nbias one.

=====================================  =============  =============  =============
Figure                                 tt             ss             ff
=====================================  =============  =============  =============
nbias (V), mirrors sized for           0.2953         0.2837         0.3046
                                       0.295          0.284          0.306
pbias (V)                              0.3852         0.3778         0.3982
nbias mirror current (uA)              4.87           4.09 (-16.0%)  6.00 (+23.2%)
pbias mirror current (uA)              5.11           4.22 (-17.5%)  6.41 (+25.5%)
supply current (uA)                    58.4           48.1           73.2
nbias ripple, 20 gates kicked (mV)     3.9            3.1            4.9
settled within 2%, from a 1 ns ramp,   6.0 / 5.5 /    7.0 / 6.5 /    5.2 / 4.6 /
0 V, zero-current state, step (ns)     6.5 / 5.5      7.6 / 6.5      5.5 / 4.6
start from the presets, worst nbias    10.9 / 2.0     10.8 / 2.7     11.0 / 1.4
error (mV) / within 2 mV after (ns)
=====================================  =============  =============  =============

The crossings are ss at -40 C and ff at 105 C, both at 0.665 V with their own corner's passives, ff at 105 C and 0.735 V, and passives against transistors: ss devices at 105 C and 0.665 V with rscale 0.8 and cscale 0.9, ff devices at -40 C and 0.735 V with rscale 1.2 and cscale 1.1.

=====================================  =============  =============  =============  =============  =============
Figure                                 ss, -40 C      ff, 105 C,     ff, 105 C,     ss, fast RC    ff, slow RC
                                                      0.665 V        0.735 V
=====================================  =============  =============  =============  =============  =============
nbias mirror current (uA)              3.93 (-19.2%)  6.16 (+26.5%)  6.23 (+28.0%)  6.49 (+33.3%)  3.84 (-21.0%)
pbias mirror current (uA)              4.15 (-18.8%)  6.39 (+25.0%)  6.42 (+25.7%)  6.94 (+35.9%)  4.05 (-20.7%)
supply current (uA)                    47.9           72.1           74.3           78.2           47.4
slowest start, zero-current state (ns) 8.8            4.8            4.6            5.0            8.4
=====================================  =============  =============  =============  =============  =============

Every copy of every case starts: from a 1 ns supply ramp, with the supply present at t = 0 and every node at 0 V, from the zero-current state, and after a supply step. A supply ramp of 1 us was also run once, outside the testbench, at ss -40 C, ff with slow RC, ff 105 C and tt. The block started at each, and at 90% of the supply its current was within 1 to 3% of its final value. The pbias current with fast passives at ss is 35.9% over its tt value, just outside the band that the corners meet.

Over 60 fixed seeds of threshold offsets on the block's own devices (sigma 30 mV / sqrt(nfin)), the nbias current has a sigma of 2.38% at tt, 2.18% at ss and 2.63% at ff, and the pbias current 2.36%, 2.14% and 2.67%, against 3%. The largest nbias error, seed 24, is +7.8% at tt. The first 12 seeds alone give 2.36% and 2.95% at tt. The estimate device by device is in the sizing tables (Bias matching).

A testbench that starts with uic from the operating point of the bias still sees nbias move by about 11 mV in its first nanosecond, and nbias comes within 2 mV of its final value only after 1.4 to 2.7 ns, where the block it replaced took 0.5 ns with 2 mV at most (doc/notes/bias-uic-start.rst). The dcc bench at tt (``signoff sim signoff/strobe_dll.toml dcc --corner tt``, with the adjuster deck's bias presets renamed for the new nodes) gave duty_cycles 82, a pump offset of -0.067% and a comparator offset of 0.22 mV, as before, but the adjuster deck, which reads code 0 in its third cycle, gave +172.1 ps for code 0 against code 32 and a rising-edge shift of 12.5 ps. With its first input edge moved from 0.2 to 3 ns the same deck gave +143.4 ps and 0.18 ps. The dcc bench took 283 CPU seconds, against 278 s in its last recorded run. The duty bench at tt (``signoff sim signoff/strobe_dll.toml duty --corner tt``) met duty_low and duty_high with 49.73 to 50.46% (49.78 to 50.53% before) and took 727 CPU seconds against 657 s, most of the rise in its DAC sweeps, where the bias is a larger share of the deck.

Front end
---------

Run: bench/bias.sp, bench/rx.sp, bench/replica.sp and bench/gate.sp, at 1.2 and 1.6 GHz where the bench has a clock.

=====================================  =============  =============  =============  =============  =============
Figure                                 tt             ss             ff             ss, -40 C      ff, 105 C,
                                                                                                   0.665 V
=====================================  =============  =============  =============  =============  =============
bias current (uA, budget 5 +-35%)      4.87           4.09           6.00           3.93           6.16
rx delay, rise / fall (ps)             24.2 / 24.5    29.3 / 29.4    20.7 / 21.3    26.3 / 25.8    23.6 / 24.9
rx output duty at 1.6 GHz (%)          50.05          50.02          50.08          49.91          50.22
replica mismatch (ps, budget 1)        +0.32          -0.25          +0.15          +0.52          +0.17
gate delay, rise / fall (ps)           27.9 / 27.8    37.9 / 37.6    20.9 / 20.9    33.9 / 33.6    27.1 / 27.0
gate shortest pulse (% of period)      49.97          49.88          49.92          49.77          49.79
=====================================  =============  =============  =============  =============  =============

The replica mismatch and every phase figure here are for one input clock: ckp and ckn each from 50 ohm, swinging 0.3 V peak to peak about 0.35 V with 40 ps edges. The pad network is matched to that clock, and slower edges or a smaller swing at the pins move the output later against the pins; the figures and the 6 ps limit are shown for that clock only. The replica mismatch is the delay from dqs to fb less that from the pins to ref, with both output buffers, both receivers and their loads as in dll_core, fb and fbb carrying copies of the loads on ref and refb and rep_dqs a copy of the pump's sense input. With every wire load doubled it is +0.66 ps at tt, +0.71 ps at ss and +0.50 ps at ff, against 2 ps, and at 1.2 GHz the tt, ss and ff figures are within 0.02 ps of those at 1.6 GHz. The pad network's capacitor is a MOS capacitor of 68 fins behind resistors half the earlier values, because a designed capacitor moved with rscale and cscale together and spread the figure by 3 ps from ff to ss (note Replica path loads). The network draws 45 uA at tt, 36 uA at ss and 59 uA at ff. With these figures and the detector's below, the blocks bench gives model_phase_error 0.97, 0.78 and 0.35 ps and phase_error_wire2 0.53, 0.80 and 0.82 ps at tt, ss and ff.

Duty corrector and output buffer
--------------------------------

Run: bench/dcc_adj.sp with characterise=1 at 1.6 GHz and 50% input (twelve cycles at code 0, codes 1 to 63 a cycle each, each jump read after three cycles, five analog points at code 32 and both ends of the range together), at tt, ss and ff with bench/run and at the crossings with a header written for each (doc/runs/crossings_dcc.rst). The pump rows are from the earlier runs of bench/dcc_pump.sp and bench/dcc_loop.sp with the transistor bias block, which this change did not touch.

The adjuster has one ramp cell for each input edge. A cell holds its ramp at a start level while idle, and on its edge a fixed current pulls the ramp down to a skewed inverter's threshold, with a run latch that keeps the ramp going after the input changes, so the falling delay can exceed the low phase. The rising cell starts from ref_level and the falling cell from idac, both dividers of vdd, and an output latch takes the two trips. The DAC is six resistors of 2^k unit conductances, each switched between vdd and vss by an inverter on its bit, so the conductance on idac does not change with the code. The pump's transconductor sinks its vp side from idac, and a copy of its idle side sinks the same current from ref_level, so the pump's common mode moves neither edge. The pump swaps its two loads and its two tails between the sides every output cycle, so their mismatch averages out in the integrator.

=============================================  ==================  ==================  ==================  ==================  ==============
Figure (1.6 GHz)                               tt                  ss                  ff                  crossings           Budget
=============================================  ==================  ==================  ==================  ==================  ==============
DAC, code 0 against code 32 (ps)               +136.9              +150.1              +116.0              +88.7 to +234.8     about +130
DAC, code 63 against code 32 (ps)              -122.5              -129.4              -106.3              -72.3 to -187.2     about -130
DAC asymmetry (ps)                             14.4                20.7                9.6                 3.4 to 47.7         under 10
DAC step, average (ps)                         4.12                4.44                3.53                                    about 4.2
largest step error (LSB)                       0.46                0.51                0.35                                    monotonic
analog span, half (ps)                         50.9                56.4                43.1                35.3 to 68.7        +-60
rising-edge shift, all codes (ps)              0.14                0.55                0.08                0.24 to 2.58        under 5
ramp end before the next rise (ps)             171.3               158.9               192.2               74.4 to 217.6       over 0
edges lost over the codes and both corners     0                   0                   0                   0                   0
adjuster supply current (uA)                   136                 128                 157                 89 to 224
pump offset at zero differential (% duty)      -0.07               -0.21               +0.02                                   under 0.5
pump step at 1% duty error (mV a cycle)        1.72                1.35                2.34
duty-loop time constant (cycles)               5                                                                               24 or fewer
output edges at 50 fF, rise / fall (ps)        16.4 / 16.1         24.9 / 22.9         10.9 / 11.3                             under 30
=============================================  ==================  ==================  ==================  ==================  ==============

The tt, ss and ff columns are from bench/dcc_adj.sp run with bench/run on the adjuster whose run latches clear only once the output latch has taken the trip (note Adjuster trip shorter than the output latch); the crossings column is from the runs of doc/runs/crossings_dcc.rst, made before that change and not repeated. The span follows the ramp current, which a divider and a degenerated source set, and the resistor and capacitor spread. It is about +-110 ps at ff, which still covers the 83 ps of 40 to 60% input at 1.2 GHz with the path's own distortion, but not with four codes to spare on the lower side. The asymmetry misses its 10 ps budget at tt and ss (14.4 and 20.7 ps), because the ramp's draw on idac is larger at the upper levels. At the fast and hot crossings the span falls to -72 ps, which does not cover 60% input at 1.2 GHz there; this is listed in signoff/pending. The time constant of the duty loop was measured with the earlier adjuster and has not been measured again.

With threshold offsets of sigma 30 mV / sqrt(nfin) on every device over seeds 1 to 8 at tt, the pump's duty offset has a sigma of 0.30%, so 3 sigma is 0.90% against 1%. Eight seeds leave about 25% of uncertainty on that sigma.

Standby gate
------------

Run: bench/ogate.sp at each corner at 1.2 and 1.6 GHz, at both crossings and at wire = 2 at 1.6 GHz, and over seeds 1 to 6 at tt, 1.6 GHz (run folders under build/ogate). stby drops at ten fixed phases of the input period, and the gate drives an obuf into 50 fF beside its always-on twin.

=====================================  ===============  ===============  ===============  ===============  ===============  ===========
Figure                                 tt               ss               ff               ss, -40 C        ff, 105 C,       Budget
                                                                                                           0.665 V
=====================================  ===============  ===============  ===============  ===============  ===============  ===========
delay, rise / fall (ps)                11.22 / 11.30    15.40 / 15.26    8.23 / 8.38      14.29 / 14.11    10.66 / 10.76
rise minus fall (ps)                   -0.08            +0.14            -0.14            +0.18            -0.10            under 0.3
rise minus fall, wire = 2 (ps)         -0.11            +0.31            -0.24                                              under 0.3
exit, input cycles from stby falling   3                3                3                3                3                3 or fewer
shortest output pulse (% of period)    49.88            49.96            49.82            49.93            49.88
=====================================  ===============  ===============  ===============  ===============  ===============  ===========

No output pulse is shortened on entry or exit, and the twin matches the gate's delay within 1e-5 ps with nominal devices. With mismatch the twin differs from the gate by 0.47 ps rms on the rising edge (worst 0.93 ps over six seeds), which the 0.3 ps budget does not cover (doc/notes/ogate-twin-mismatch.rst). At ss with doubled wire loads the rise-minus-fall difference is 0.01 ps over the budget.

Detector, divider and comparator
--------------------------------

Run: bench/pd.sp (1.6 GHz), bench/div8.sp (1.0 and 1.8 GHz) and bench/dcc_cmp.sp with characterise=1, also at both crossings.

=====================================  ======  ======  ======  ==========  =============  ==========
Figure                                 tt      ss      ff      ss, -40 C   ff, 105 C,     Budget
                                                                           0.665 V
=====================================  ======  ======  ======  ==========  =============  ==========
detector aperture offset (ps)          -0.29   -0.70   +0.09   -1.65       +0.28          under 1.5
divider count at 1.0 and 1.8 GHz       8       8       8       8           8              8
lclk delay from the ref edge (ps)      71.7    99.0    52.9    85.4        70.0
comparator offset (mV)                 0.22    0.59    0.03                               under 5
comparator delay at 1 mV (ps)          59.4    80.6    50.0
=====================================  ======  ======  ======  ==========  =============  ==========

The detector testbench drives ref and refb from the pins through a receiver, and fb and fbb through a second receiver from pins whose period differs by 0.2 ps, with the loads of dll_core and dll_top on all four, so its offset is the threshold the loop sees (note Detector threshold with fb loaded like ref). With doubled wire loads the offset is +0.86, +0.49 and +1.08 ps at tt, ss and ff, and the slow cold crossing is 0.15 ps outside the budget. The comparator is a preamplifier with resistor loads (gain 5.6 to 7.3) into the StrongARM latch through two 10 fF storage capacitors, whose latch sides are reset while cmp_az is high. While cmp_az is high, two switches also take the preamplifier inputs off vp and vn and two more hold both on the latch reference, so the zero is stored at zero input with the pump's charge kept. dll_ctrl raises cmp_az in sync, in standby and in the second and third lclk of every update, and strobes in the sixth, so the zero is at most about 25 ns old at a strobe. Leakage at the floating latch inputs forgets a stored zero within milliseconds: held 10 mV from zero for 5 ms without auto-zero, the latch-input difference went from 62.7 to 7.5 mV at tt, from 53.0 to -1.7 mV at ss and from 74.1 to 1.9 mV at ff (bench/dcc_cmp_hold.sp, no offsets), time constants of about 2.4, 1.5 and 1.4 ms, and row cmp_hold reads the sign after such a hold at every corner (note Comparator zero lost in tracking). In the event model, whose comparator holds its zero with the time constant of that run, the stored zero at a strobe stays within 0.00004 mV over 11.8 ms of the duty loop at tt, 1.6 GHz (row duty_hold, ``bash bench/dcc tt``). The offset figures that follow were made before the input switches were added: the offset includes what is left of a 20 mV input step applied at the start of a 10 ns auto-zero, and with threshold offsets over seeds 1 to 8 at tt the residual offset had a sigma of 2.5 mV, down from 26 mV in the first cut. With the switches the offset deck gives -0.03 mV at tt without offsets (bench/dcc_cmp.sp with characterise=1); the seeds were not run again. The comparator was not run at the crossings after the change.
