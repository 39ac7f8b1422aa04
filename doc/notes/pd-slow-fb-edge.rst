Detector threshold with fb loaded like ref
==========================================

The detector's sense amplifier is clocked by fb, and its data come from ref and refb through two inverters, whose delay cancels the sampling lag after the fb edge.
That delay was sized in the detector testbench, which drove ref, refb and fb through 5-fin inverters and gave fb no load but the detector.
Once fb and fbb carried copies of the loads on ref and refb (note Replica path loads), fb rose as slowly as ref, and the sense amplifier sampled later after its edge.

The loop bench showed it at tt, 1.6 GHz (``bash bench/loop tt 1.6e9``, build/loop/tt_1.6e9): its whole-IP run read late with fb 1.27 ps ahead of ref, and phase_error_ps was 2.09 against 0.67 in the last clean-clone CI run.
A copy of the detector testbench that drives the detector from two receivers with the loads of dll_core (below) put the threshold, fb - ref at the flip, at these places (ps):

==========================  ======  ======  ======  ==========  ==========
Loads on fb and fbb         tt      ss      ff      tt, wire 2  ss, wire 2
==========================  ======  ======  ======  ==========  ==========
detector input and wire     -0.92   -2.02   -0.42               -2.44
copies of ref's loads       -2.60   -3.94   -1.57   -2.74       -4.70
==========================  ======  ======  ======  ==========  ==========

The replica path had been fast by about as much, so the two errors partly cancelled at tt before.

Fix
---

The first stage's pull-ups (Nb1 on ref, Nb5 on refb) are now one pmos_lvt fin instead of three pmos_rvt fins.
For a rising ref the data path passes through the pull-up on refb, so its strength sets how late ref_early falls.
The tries, with the first stage's fins and flavours changed on both sides (threshold in ps, tt unless stated):

=================================  ====================  ====================
First stage, pull-up / pull-down   wire = 1              wire = 2
=================================  ====================  ====================
3 rvt / 3 rvt, as it was           -2.60                 -2.74
2 rvt / 2 rvt                      -1.72                 -1.24
2 rvt / 1 rvt                      -1.82                 -1.34
1 slvt / 3 rvt                     -1.43                 -0.86
1 lvt / 3 rvt (placed)             -0.29 (ss -0.70,      +0.86 (ss +0.49,
                                   ff +0.09)             ff +1.08)
1 rvt / 2 rvt                      +0.85                 +2.75
1 rvt / 1 rvt                      +0.47 (ss +0.48,      +2.57 (ss +3.13,
                                   ff +0.46)             ff +2.28)
=================================  ====================  ====================

One rvt fin centres wire = 1 at every corner, but it drives the wire on ref_mid so weakly that doubled wire moves the threshold by 1.8 to 2.7 ps.
One lvt fin keeps that move near 1 ps.

Testbench
---------

bench/pd.sp now drives the detector as the loop does.
The pins reach ref and refb through a receiver, and a second pair of pins, whose period is 0.2 ps longer in one sweep and shorter in the other, reaches fb and fbb through a second receiver.
All four nets carry the loads of dll_core and dll_top: the gate with the line's first cells behind it, the divider, the detector copy, gate_load and the divider's first stage.
Its pd_offset_ps and flip points go to the event model as before.
A corner takes about 200 CPU seconds, against 80 to 96 before.

==============================  ======  ======  ======  ==========  ============  ============
Figure (ps)                     tt      ss      ff      wire = 2    ss, -40 C,    ff, 105 C,
                                                        (tt/ss/ff)  0.665 V       0.665 V
==============================  ======  ======  ======  ==========  ============  ============
pd_offset_ps                    -0.29   -0.70   +0.09   +0.86,      -1.65         +0.28
                                                        +0.49,
                                                        +1.08
==============================  ======  ======  ======  ==========  ============  ============

The slow cold crossing is 0.15 ps outside the 1.5 ps of the budget, and no attempt was made on it.
