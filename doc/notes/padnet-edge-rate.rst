Replica mismatch and the buffer edge
====================================

A plain divider whose outputs cross at the middle of the buffer swing gave a replica mismatch of +2.7 ps at ss and -1.7 ps at ff.
The receiver delay grows with the input transition time, and the replica buffer edge moves from 17 ps at ff to 38 ps at ss (10 to 90%), while the pad edge is fixed.
The network now makes outp cross outn at a fifth of the in swing, which comes earlier on a slower edge and cancels most of that growth.
This leaves a nearly constant negative offset, which the capacitor on outp removes.
The capacitor scales with rscale and cscale, so it is kept small, and the remaining spread is about 3 ps from ff to ss at -40 C.
