Replica path loads
==================

In dll_core the receiver's outputs ref and refb drive the line's input gate and the detector's data and clock inputs, and ref also drives the divider in dll_top.
The replica receiver's fb drove only the detector's fb input, fbb drove nothing but a local wire, and rep_dqs lacked the pump's sense input that dqs carries.
The replica testbench stood for the loads of ref and refb with inverters and left the output buffer pair out, so it saw neither difference.

Loads
-----

fb and fbb now carry copies of what ref and refb drive:

- gate_load, the gate's inversion select up to its sel nand, with inv from the logic as in the gate
- a second detector with fb and fbb on its ref inputs and ld tied low, which holds its output and leaves its input loads as they are
- the divider's first stage (div8_tspc), for the divider in dll_top

The second detector also puts its fb input on ref, so ref and fb carry the same set of inputs.
fbb now carries the same 1f*wire as refb.
rep_dqs carries dcc_pump_sense, the pump's sense inverter and steering gates with their wires.

The copies were checked in two scratch decks at tt, ss and ff, 1.6 GHz, wire = 1.
Two receivers driven from the same pins, one loaded as ref and refb are in dll_core and dll_top and the other as fb and fbb, differed by less than 0.004 ps on either edge, also with inv high.
With the detector's data stage changed as in the note Detector threshold with fb loaded like ref, they still differ by under 0.005 ps at ss and ff, but by 0.15 ps at tt (fb earlier on its rising edge and later on its falling edge), which was not traced.
When the two receivers share one bias node, as in the testbenches, an edge of one moves the other by up to 0.3 ps within a few picoseconds of it.
Two output buffers into 50 fF, one with the pump and the other with the copy, differed by less than 0.007 ps.
The pump's gates add only 0.02 to 0.04 ps to what its 1 fF of wire on dqs gives.

Testbench
---------

bench/replica.sp now builds both paths as dll_core does: the gate with the line's first cells behind it, the detector and its copy, and the divider on ref and refb, the copies on fb and fbb, and both output buffers from one driver, each with the sense copy.
Its figure replica_mismatch_ps is the delay from dqs to fb less that from the pins to ref, which is how the event model places fb.
It is the sum of two printed parts, obuf_pair_ps (rep_dqs against dqs) and replica_path_ps (rep_dqs to fb against the pins to ref).
The run starts from rest, because the dividers and flops have no operating point, and the sixth edges are measured. The ninth edges agree within 0.01 ps.

Pad network
-----------

With equal loads the pad network as it was gave +0.51, +2.04 and -0.94 ps at tt, ss and ff, and +1.61, +3.79 and -0.26 ps at wire = 2, outside both budgets.
The spread came from the capacitor on outp.
Without it the path was flat over the corners (-4.15, -4.45 and -4.15 ps), so the capacitor's share was 4.7 ps at tt, 6.5 ps at ss and 3.2 ps at ff, close to the 0.72 to 1.32 that rscale times cscale gives.
The crossing at a fifth of the swing, which comes earlier on the slower buffer edge at ss, could not offset a delay that grew that much.

The capacitor is now an nmos_slvt device of 68 fins with its channel on vss.
Its gate capacitance at the crossing is 3.9 fF at tt, 3.2 fF at ss and 4.9 fF at ff, which moves against the resistors, so their product stays within 1.2% of its tt value.
The resistors were halved (Rin 3.9 kohm, Rup_p 6.5 kohm), which halves the delay that the 0.45 fF of wire on outp adds, and the capacitor was sized to centre the three corners.
The outputs keep their levels and the crossing its place.
The network's static current rises from 28 to 45 uA at tt, and is 36 uA at ss and 59 uA at ff.

The tries were made with a copy of the testbench in which the network's resistors were divided by k and the capacitor changed, at 1.6 GHz (replica_mismatch_ps in ps):

=====================================  =====  =====  =====  ==========  ==========  ==========
Network                                tt     ss     ff     tt, wire 2  ss, wire 2  ff, wire 2
=====================================  =====  =====  =====  ==========  ==========  ==========
k = 1, 1.45 fF capacitor (as it was)   +0.51  +2.04  -0.94  +1.61       +3.79       -0.26
k = 1, no capacitor                    -4.15  -4.45  -4.15  -2.79       -2.41       -3.26
k = 1, nmos_slvt 8 fins                -2.51  -2.70  -2.62  -1.28       -0.76       -1.85
k = 1, nmos_slvt 24 fins               +0.27  +0.39  -0.10  +1.38       +2.18       +0.55
k = 1.5, nmos_slvt 40 fins             -0.39  -0.67  -0.46  +0.32       +0.58       -0.09
k = 2, nmos_slvt 48 fins               -1.47  -2.11  -1.27  -0.97       -1.13       -1.05
k = 2, nmos_slvt 64 fins               -0.16  -0.61  -0.11  +0.34       +0.36       +0.10
k = 2, nmos_slvt 68 fins (placed)      +0.17  -0.25  +0.16  +0.65       +0.72       +0.37
k = 2, nmos_slvt 72 fins               +0.47  +0.10  +0.42  +0.96       +1.07       +0.65
=====================================  =====  =====  =====  ==========  ==========  ==========

At 4 and 8 fins, nmos_lvt, nmos_rvt and a pmos_rvt on vdd gave 0.1 to 0.4 ps less delay than nmos_slvt with the same fins, and the same spread over the corners.
At k = 1 the doubled wire still moves ss by 1.8 ps, which leaves no margin against 2 ps at wire = 2.

Results
-------

``bench/run bench/replica.sp CORNER`` at 1.6 GHz, and at both crossings with the corner's rscale and cscale:

=====================  =====  =====  =====  ==========  ==========  ==========  ============  ============
Figure (ps)            tt     ss     ff     tt, wire 2  ss, wire 2  ff, wire 2  ss, -40 C,    ff, 105 C,
                                                                                0.665 V       0.665 V
=====================  =====  =====  =====  ==========  ==========  ==========  ============  ============
replica_mismatch_ps    +0.32  -0.25  +0.15  +0.66       +0.71       +0.50       +0.52         +0.17
obuf_pair_ps           -0.52  -0.97  -0.30  -0.48       -0.91       -0.27       -0.68         -0.55
replica_path_ps        +0.84  +0.72  +0.45  +1.14       +1.62       +0.77       +1.20         +0.72
=====================  =====  =====  =====  ==========  ==========  ==========  ============  ============

These figures are with the detector's data stage changed. Before that change they were the same within 0.01 ps except tt (+0.17) and ff at wire = 2 (+0.37), and the tries above were run before it.
The replica buffer is 0.3 to 1.0 ps faster than the output buffer on its rising edge, because the network's pull-up helps it.
At 1.2 GHz the figures at tt, ss and ff are within 0.02 ps of those at 1.6 GHz.

The blocks bench (``signoff sim signoff/strobe_dll.toml blocks --corner C``, which runs wire = 1 and wire = 2) gave these model figures, against those of the last clean-clone CI run.
The first run had only the loads and the network changed. The second also had the detector change, whose offset the detector testbench now measures with the receivers and loads of the loop.

======================  ==================  ==================  ==================
Row                     before (tt/ss/ff)   loads and network   with the detector
======================  ==================  ==================  ==================
model_phase_error       0.45 / 2.43 / 2.47  0.54 / 0.90 / 0.74  0.97 / 0.78 / 0.35
phase_error_wire2       1.89 / 5.38 / 1.61  1.62 / 3.07 / 0.36  0.53 / 0.80 / 0.82
lock_cycles             560 / 561 / 659     560 / 561 / 659     613 / 561 / 677
lock_cycles_wire2       518 / 417 / 613     518 / 417 / 613     540 / 454 / 552
s1_lock                 525 / 474 / 585     525 / 474 / 585     499 / 474 / 591
======================  ==================  ==================  ==================

lol_cycles (7) and lol_false_alarms (0) did not change, and the line bench at tt gave the same line_range figures (13.9 and 23.8 cells).
The first run's model figures do not include the later sampling after the slower fb edge, because its detector testbench still drove fb with a sharp edge.
In the second, the model's dither spans four codes at ff with wire = 1, where it spanned three.
