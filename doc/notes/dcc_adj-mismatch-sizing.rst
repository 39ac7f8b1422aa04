Adjuster sizing against threshold mismatch
==========================================

The duty_mismatch run at tt met 48 to 52% for two of six seeds (doc/notes/dcc_adj-duty-mismatch.rst).
The faults were traced in copies of the DAC sweeps of that run (build/adjmm), with the offsets of one seed applied in full, with groups of them removed, and one device at a time.
Every figure here is a schematic figure with wire = 1, at tt unless a column says otherwise.

Falling trip past the rising trip
---------------------------------

In seed 4 (1.6 GHz, 60% input) the falling trip comes 489 ps after the input falls at code 0 and 403 ps at code 16, while the rising trip comes 388 ps after the input falls (138 ps after it rises).
For codes 0 to 16 the falling trip therefore clears the output latch just after the rising trip has set it, so the pulse collapses to under 100 ps and the codes beside it lose an edge.
With the offsets of the adjuster removed the rising trip moves 110 ps later and the sweep has no fold, so the cause is a difference of about 110 ps between the delays of the two ramp cells at the same control current.
The jumps of seeds 3 and 6 between codes 8 and 16 are the same fold.

The delay of a ramp cell is (C·V - I_ctl·t_win)/I_0, about 300 ps at code 32, and the two terms are of similar size, so a few percent of error in either current moves the delay by tens of picoseconds.
The control currents of the two cells also reach them through different mirrors: the DAC reference chain and the pair tail on the falling side, and the mid-scale source on the rising side.
The table gives the shift for one device offset by one sigma (30 mV / sqrt(nfin)) at code 32, 1.6 GHz, 60% input, as the change of the trip delay for a ramp cell device and of the pulse width for the others (build/adjmm/sens, sens.sp and top.sp).

=====================================  ====  =================
Device                                 nfin  Shift (ps)       
=====================================  ====  =================
xdac.nref3                             4     63
xdac.nref1                             2     57
xdac.nref4                             4     53
nmid_src                               10    43
nsum                                   12    32
nmid_sum                               12    31
ramp cell nctl_src                     12    30
ramp cell nwin_src                     4     29
xdac.nref2                             13    27
xdac.ncs5                              32    26
ramp cell nmid_n                       1     22
ramp cell nramp_src                    2     22
ramp cell nwfb_m                       1     18
ngm_tp                                 5     16
ramp cell nwin1_n                      1     14
=====================================  ====  =================

The ramp cell alone gives 60 ps rms of delay, or 85 ps between the two cells, and the mirrors give about 125 ps, against a DAC span of about +-130 ps.
The run latches, the input inverter and the sampled latch and output devices move an edge by under 3 ps each.

Bias offsets
------------

The bias block carries its own offsets in the same run, and they move nbias and pbias far from their nominal 0.295 V and 0.386 V.
The sweeps of the last column are in build/adjmm/orig_biasonly.

====  ============  ============  ==========================================
Seed  nbias (V)     pbias (V)     Sweep with the bias offsets alone
====  ============  ============  ==========================================
1     0.280         0.392         monotonic, 460 to 204 ps
2     0.383         0.284         588 to 505 ps over all codes
3     0.271         0.428         edges lost, not monotonic
4     0.298         0.394         monotonic, 562 to 245 ps
5     0.265         0.452         edges lost at code 0, not monotonic
6     0.276         0.428         flat from code 0 to 8
====  ============  ============  ==========================================

In seed 2 both bias currents rise, the ramps of both cells trip 80 to 170 ps after their input edge instead of about 300 ps (build/adjmm/s2_a1), and at high codes the ramp reaches the trip level at the end of the window, so the whole code range moves the pulse by only 83 ps.
In seeds 3, 5 and 6 pbias rises by 42 to 66 mV, the ramps slow down, and the falling trip at low codes runs past the next rising trip or out of the period.
These sweeps use the committed adjuster and DAC with nominal devices, so the loss of range in seed 2 and the lost edges in seeds 3 and 5 come from the bias block and not from the adjuster.

Attempt 1
---------

Every device of the ramp cells, the sum and mid-scale mirrors, the transconductor and the DAC was made four times wider, with the ramp and window capacitors, the decoupling and the DAC unit scaled to match (Cramp 22.85 fF and Cwin 1.65 fF, which keep the share of the fixed 0.15 fF wire loads).
The timing then stays close to that of the committed cell, and every offset falls by half.
The run latches were doubled and the input inverter and the trip inverters raised to 4 and 2 fins for the larger gate loads.
The files are build/adjmm/a1/dcc_adj.sp and build/adjmm/a1/dcc_dac.sp.

Nominal figures at 1.6 GHz, 50% input (bench/dcc_adj.sp, run folders build/adjmm/a1/adj_CORNER_16g):

=====================================  ================  ================  ================
Figure                                 tt                ss                ff
=====================================  ================  ================  ================
DAC, code 0 against code 32 (ps)       +140.9            +177.2            +110.4
DAC, code 63 against code 32 (ps)      -123.1            -144.5            -97.5
DAC asymmetry (ps)                     17.8              32.7              12.9
DAC step, average (ps)                 4.19              5.11              3.30
analog span, half (ps)                 69.2              77.5              56.6
rising-edge shift (ps)                 0.80              0.45              0.64
adj_ramp_margin_ps                     168.6             126.1             204.8
supply current (uA)                    378               326               462
=====================================  ================  ================  ================

The asymmetry is smaller at every corner, but the analog half span at ff falls to 56.6 ps against the 60 ps budget, and the supply current is about 3.6 times that of the committed adjuster.

The table gives the pulse width at codes 0, 32 and 63 in the DAC sweeps (ps), against a target of 417 ps at 1.2 GHz and 312 ps at 1.6 GHz.
The runs are build/duty_mismatch/tt, build/adjmm/orig_nobias, build/adjmm/a1/duty_mismatch and build/adjmm/a1/nobias, in the order of the columns.

====  ============  ================  ================  ================  ================
Seed  Case          Committed, all    Committed, no     Attempt 1, all    Attempt 1, no
                    offsets           bias offsets      offsets           bias offsets
====  ============  ================  ================  ================  ================
1     1.2 GHz, 40%  635 / 494 / 277   625 / 466 / 300   555 / 427 / 267   554 / 411 / 245
2     1.2 GHz, 60%  605 / 561 / 524   652 / 621 / 577   591 / 535 / 502   634 / 566 / 488
3     1.6 GHz, 40%  495 / 175 / 154   470 / 197 / 184   edges lost        418 / 179 / 96
4     1.6 GHz, 60%  91 / 506 / 359    33 / 499 / 358    572 / 431 / 272   573 / 425 / 293
5     1.2 GHz, 40%  1153 / 400 / 258  568 / 364 / 267   1087 / 421 / 162  521 / 364 / 239
6     1.2 GHz, 60%  803 / 304 / 284   624 / 373 / 359   823 / 261 / 212   620 / 406 / 319
====  ============  ================  ================  ================  ================

Without the bias offsets the attempt makes all six sweeps monotonic, and five of them reach their target.
Seed 2 still ends at 488 ps, because the adjuster and DAC alone still leave an offset of 66 ps at code 32 together with a shallow slope.
With the bias offsets seed 2 still misses its target, seed 3 loses edges, and seeds 5 and 6 keep steps of up to 310 ps between the sweep codes below 24, against about 35 ps without offsets.
The duty_mismatch run of the attempt (build/adjmm/a1/duty_mismatch) therefore ended at the sweep of seed 3, and the attempt was not placed in spice/.

Remaining work
--------------

The duty_mismatch_low and duty_mismatch_high rows are still not met.
The attempt halves the offsets of the adjuster and DAC, which is not enough.
The bias block must hold its output currents under mismatch first, because sizing the adjuster does not recover the range lost in seed 2.
The adjuster then needs about a quarter of its present offset, for example by feeding the rising cell from the same reference chain as the DAC, so that the chain's error is common to both edges, and by making the delay at code 32 shorter.
More area alone would need roughly sixteen times the present fins on the listed devices.

Attempt 3
---------

The third attempt rebuilt the bias block so that its output currents hold under threshold offsets, and left the adjuster and the DAC as they were.
Every figure in this section is a schematic figure at wire = 1, from runs of the benches named in a working copy with this bias block in place.

The output diodes Nout_n, Nout_m and Nout_p fix nbias and pbias at the voltages every mirror is sized for, so their offsets reach every mirror in full whatever the rest of the block does.
Only fins reduce these offsets, so each diode has 64 fins and carries 155 to 161 uA.
The Vgs-over-R core is replaced by a Vsg-over-R core whose loop closes through Nout_n, so two thirds of the output needs no mirror.
The other third comes from the beta multiplier, whose nmos pair stays in weak inversion in four-device stacks and whose pmos mirror and 4.5:1 leg are four-device stacks in moderate inversion.

A first version kept the old topology with stacked pmos mirrors of several thousand fins.
Its offsets were as small, but a uic start kicks every pmos gate by a full supply step at t = 0, that core took 3.4 ns to recover, and the dcc bench read 964 ps for code 0 against code 32 at tt.
In the block as placed the large devices sit on nmos gates or on nodes that carry the whole output, and nbias and pbias come within 2 mV of their final values 0.6 ns (tt), 0.9 ns (ss) and 0.4 ns (ff) after such a start.
The settled-bias presets of bench/dcc_adj.sp and bench/dcc_pump.sp and the zero-current state of the third copy in bench/bias.sp were rewritten for the new nodes.

=====================================  ==============  ==============  ==============
Figure (bench/bias.sp)                 tt              ss              ff
=====================================  ==============  ==============  ==============
bias current, before (uA)              4.86            4.08            6.14
bias current, attempt 3 (uA)           4.84            4.12            5.96
start from zero current (ns)           0.47            0.59            0.32
start with the supply ramp (ns)        1.03            1.07            0.99
supply current, before (uA)            24.5            20.9            30.9
supply current, attempt 3 (uA)         375.8           324.6           458.9
=====================================  ==============  ==============  ==============

With the offsets of seeds 1 to 6 the block holds nbias at 0.289 to 0.302 V and pbias at 0.381 to 0.399 V, against 0.265 to 0.383 V and 0.284 to 0.452 V before.
Added over one-sigma shifts of each device, the rms error of a mirror current is 9.4% on nbias and 12.9% on pbias, against 61% and 79% before.

=====================================  ==============================  ==============================
Figure (bash bench/dcc, bench/duty)    Before, tt / ss / ff            Attempt 3, tt / ss / ff
=====================================  ==============================  ==============================
DAC, code 0 against code 32 (ps)       +147.6 / +186.3 / +116.3        +146.8 / +186.0 / +117.7
DAC, code 63 against code 32 (ps)      -125.0 / -152.8 / -85.0         -125.5 / -151.3 / -88.2
analog span, half (ps)                 75.4 / 85.5 / 60.0              75.6 / 84.7 / 61.8
rising-edge shift (ps)                 0.75 / 1.72 / 0.25              0.26 / 1.07 / 0.09
duty_cycles (model)                    81 / 84 / 501                   81 / 84 / 248
output duty, duty bench (%)            49.78-50.53 / 49.40-50.78 /     49.77-50.53 / 49.47-50.79 /
                                       49.68-50.81                     49.77-50.86
=====================================  ==============================  ==============================

The duty_mismatch run (``bash bench/duty_mismatch tt``) met both rows, with 48.38 to 50.97%.

====  ============  ==========  ============  ===============  =========================
Seed  Case          Start code  Code after    Output duty      Sweep, codes 0 / 32 / 63
                                the update                     (ps)
====  ============  ==========  ============  ===============  =========================
1     1.2 GHz, 40%  32          33            50.77 to 50.97%  580 / 418 / 280
2     1.2 GHz, 60%  13          12            48.68 to 50.07%  629 / 341 / 331
3     1.6 GHz, 40%  6           7             49.04 to 50.66%  385 / 175 / 79
4     1.6 GHz, 60%  48          47            49.94 to 50.57%  492 / 380 / 281
5     1.2 GHz, 40%  24          25            50.60 to 50.82%  508 / 407 / 304
6     1.2 GHz, 60%  12          11            48.38 to 48.57%  651 / 384 / 373
====  ============  ==========  ============  ===============  =========================

The bench draws the offsets of a seed in netlist order from one stream, bias first.
The new block has 39 devices instead of 23, so every offset of the adjuster, DAC, pump, comparator and buffers differs from the earlier runs, and the runs cannot be compared seed by seed.
The spread of the adjuster itself, about 125 ps rms between its edges, is unchanged, and with the earlier draws and no bias offsets the sweeps of seeds 2 and 4 did not reach their targets.
The margin of this run, 0.38% at seed 6, therefore depends on the draw, and seeds 2 and 6 still show flat upper codes and a step of 150 to 220 ps between codes 0 and 8.
Feeding the rising ramp from the DAC reference chain and widening the adjuster, which would cut the adjuster's own spread, were not run.

The supply current of the bias rises by 351 uA at tt, which puts the bias alone at about 0.26 mW against the plan's budget of 0.2 mW for the duty corrector and bias together.

Review of the attempt
---------------------

The block changes the bias architecture, so it was reviewed before being placed, by reading and by twelve small ngspice runs of the block alone at the corners and crossings.
It starts from 0 V with supply ramps of 10 ns and 1 us at ss, -40 C and ff, 105 C, with no second state and both start-up branches off at every operating point, and its loop settles within 0.2 ns of a current kick.
Three faults held.

===  ===============================================================================  ========
No.  Failing case                                                                     Severity
===  ===============================================================================  ========
1    The bias draws 375.8 uA at tt, 263 uW, and up to 398 uW at ss, 105 C, 0.735 V,   medium
     in standby too, so it alone exceeds the plan's 0.2 mW for the duty corrector
     and bias. The IP would draw about 0.87 mW at tt against the 1.5 mW budget.
2    At ss, -40 C, 0.665 V the Vsg branch needs Vsg(Nq1) + Vgs(Nout_n) + Vdsat(Nq2)   medium
     = 0.763 V. Nq2 and Nq3 are in triode, Nq1 carries 17.8 uA instead of 30.2 uA,
     and the output moves by 4 to 7% between 0.665 and 0.70 V.
3    At ss, 105 C, 0.735 V with rscale 0.8 the output is 6.94 uA, 43% over its        medium
     value at tt, against the plan's band of +-35% over corners.
===  ===============================================================================  ========

A start from the presets of the loop and power testbenches (vdd, nbias and pbias only) also leaves the output 10 to 15% low for about 1 ns at ss, and the block adds 16 devices to every bench that contains it.
The attempt is therefore not placed in spice/, and the rows stay open with the figures of the block as built.
The next step is to move Nq2 off the nbias diode into a low-Vgs diode of its own, mirrored into nbias, which also restores the headroom of finding 2, and to get the matching from stacked devices at lower current rather than from 64-fin diodes at 155 uA.
With the bias of this attempt the loop bench at tt, 1.6 GHz planned position 110, and its settling run dithered over 109 to 111 (stopped in its whole-IP run, which was not finished).

The block as run::

   .subckt bias nbias pbias vdd vss
   * a uic start sees every pmos gate kicked by a full supply step, so large devices sit on nmos gates
   * or on nodes that carry the whole output, and the block settles within 1 ns of such a start
   * ptat core, beta multiplier with the nmos pair in weak inversion
   Np1_1 p1_1 ptat_p vdd vdd pmos_lvt l=20n nfin=8 $ stacks average the offsets of their devices
   Np1_2 p1_2 ptat_p p1_1 vdd pmos_lvt l=20n nfin=8
   Np1_3 p1_3 ptat_p p1_2 vdd pmos_lvt l=20n nfin=8
   Np1_4 ptat_n ptat_p p1_3 vdd pmos_lvt l=20n nfin=8
   Nn1_1 n1_1 ptat_n vss vss nmos_lvt l=20n nfin=32 $ weak inversion at 11u
   Nn1_2 n1_2 ptat_n n1_1 vss nmos_lvt l=20n nfin=32
   Nn1_3 n1_3 ptat_n n1_2 vss nmos_lvt l=20n nfin=32
   Nn1_4 ptat_n ptat_n n1_3 vss nmos_lvt l=20n nfin=32
   Np2_1 p2_1 ptat_p vdd vdd pmos_lvt l=20n nfin=8
   Np2_2 p2_2 ptat_p p2_1 vdd pmos_lvt l=20n nfin=8
   Np2_3 p2_3 ptat_p p2_2 vdd pmos_lvt l=20n nfin=8
   Np2_4 ptat_p ptat_p p2_3 vdd pmos_lvt l=20n nfin=8
   Nn2_1 n2_1 ptat_n ptat_s vss nmos_lvt l=20n nfin=256 $ eight times nn1, 69 mV across rptat
   Nn2_2 n2_2 ptat_n n2_1 vss nmos_lvt l=20n nfin=256
   Nn2_3 n2_3 ptat_n n2_2 vss nmos_lvt l=20n nfin=256
   Nn2_4 ptat_p ptat_n n2_3 vss nmos_lvt l=20n nfin=256
   Rptat ptat_s vss {6.3k*rscale} $ 11u at tt
   * ptat start-up
   Nps1 ptat_st1 ptat_n vdd vdd pmos_rvt l=20n nfin=1 $ three in series keep the sense branch under 2u
   Nps2 ptat_st2 ptat_n ptat_st1 vdd pmos_rvt l=20n nfin=1
   Nps3 ptat_sense ptat_n ptat_st2 vdd pmos_rvt l=20n nfin=1
   Nps4 ptat_sense ptat_n vss vss nmos_lvt l=20n nfin=4
   Npk ptat_p ptat_sense vss vss nmos_rvt l=20n nfin=1
   * ptat third of the output
   Nsum_ptat_1 sum_ptat_1 ptat_p vdd vdd pmos_lvt l=20n nfin=36 $ 4.5 times np2
   Nsum_ptat_2 sum_ptat_2 ptat_p sum_ptat_1 vdd pmos_lvt l=20n nfin=36
   Nsum_ptat_3 sum_ptat_3 ptat_p sum_ptat_2 vdd pmos_lvt l=20n nfin=36
   Nsum_ptat_4 nbias ptat_p sum_ptat_3 vdd pmos_lvt l=20n nfin=36
   * vsg over r core, falls with temperature
   * the nbias diode closes the loop and carries the whole output, so no mirror of this core is needed
   Nq1_1 q1_1 vgs_b vdd vdd pmos_lvt l=20n nfin=64 $ 0.4% of the output a sigma at 256 fins
   Nq1_2 q1_2 vgs_b q1_1 vdd pmos_lvt l=20n nfin=64
   Nq1_3 q1_3 vgs_b q1_2 vdd pmos_lvt l=20n nfin=64
   Nq1_4 vgs_a vgs_b q1_3 vdd pmos_lvt l=20n nfin=64
   Nq2 nbias vgs_a vgs_b vdd pmos_slvt l=20n nfin=64 $ slvt, wide, leaves vgs_a high enough for nq3
   Rvgs vdd vgs_b {2.95k*rscale} $ 105u at tt
   Nq3 vgs_a nbias vss vss nmos_lvt l=20n nfin=16 $ a quarter of the output into nq1
   Nout_n nbias nbias vss vss nmos_lvt l=20n nfin=64 $ 155 ua, its offset reaches every nbias mirror in full
   * vsg start-up
   * the kick sits beside the follower nq2, so it cannot hold nbias high against the loop
   Nqs1 vgs_st1 vgs_b vss vss nmos_rvt l=20n nfin=1
   Nqs2 vgs_st2 vgs_b vgs_st1 vss nmos_rvt l=20n nfin=1
   Nqs3 vgs_sense vgs_b vgs_st2 vss nmos_rvt l=20n nfin=1
   Nqs4 vgs_sense vgs_b vdd vdd pmos_lvt l=20n nfin=4
   Nqk nbias vgs_sense vgs_b vdd pmos_rvt l=20n nfin=1
   * pbias from nbias
   Nout_m pbias nbias vss vss nmos_lvt l=20n nfin=64 $ as nout_n, 161 ua into nout_p
   Nout_p pbias pbias vdd vdd pmos_lvt l=20n nfin=64
   * decoupling against kicks from about 20 mirror gates
   Cn nbias vss {100f*cscale}
   Cp pbias vdd {100f*cscale}
   .ends
