Replica common mode at the slow cold corner
===========================================

A first network held outn at 0.35 of the supply and made outp cross it at a quarter of the swing.
It met 2 ps at tt, ss and ff, but gave +2.8 ps at ss and -40 C, and the falling edge of the replica receiver came 60 to 86 ps late.
At 0.23 V of common mode the input pair and its tail device leave saturation when the threshold is high, so the pair is slow just at the crossing.
The network now holds outn at half the supply, the pad common mode, and scales in into the range 0.375 vdd to vdd so that the crossing still falls at a fifth of the swing.
