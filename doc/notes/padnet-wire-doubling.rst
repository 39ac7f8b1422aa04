Replica mismatch with doubled wire
==================================

With every wire load doubled the replica mismatch moves by +1.1 ps at tt, +1.7 ps at ss and +0.7 ps at ff, to 0.9, 3.0 and -0.9 ps.
The largest part comes from the wire on outp, which adds to the designed 1.45 fF behind the 4.9 kohm source resistance of the network, and the rest from the slower replica buffer edge.
At ss this exceeds the 2 ps allotted to the replica in the phase error budget by 1.0 ps, and the case is not mended.
The capacitor on outp sets the offset, so it can be reduced once the wire on that net is known.
Reducing the source resistance of the network lowers the sensitivity but raises its static current, which is 28 uA at tt and 37 uA at ff.

Lower source resistance, tried
------------------------------

The network's resistors were divided by k and the capacitor on outp raised to restore the offset, and bench/replica.sp was run at tt, ss and ff with wire = 1 and 2 (``bench/run bench/replica.sp C``, schematic, in a copy of the tree with spice/padnet.sp changed; replica mismatch in ps):

============================  =====  =====  =====  ==========  ==========  ==========
Network                       tt     ss     ff     tt, wire 2  ss, wire 2  ff, wire 2
============================  =====  =====  =====  ==========  ==========  ==========
as built, k = 1, 1.45 fF      -0.18  +1.28  -1.58  +0.92       +3.03       -0.88
k = 3, 4.35 fF                -2.11  -1.21  -3.03  -1.81       -0.50       -2.97
k = 3, 6.3 fF                 -0.26  +1.35  -1.72  +0.04       +2.08       -1.66
k = 3, 7.0 fF                 +0.37  +2.21  -1.29  +0.68       +2.94       -1.22
k = 4, 8.5 fF                 -0.45  +1.09  -1.88  -0.25       +1.69       -1.89
============================  =====  =====  =====  ==========  ==========  ==========

With the same RC on outp, the wire's share falls with k as expected (at k = 3 and 4.35 fF the doubled wire moves ss by 0.71 ps against 1.75), but the capacitor that restores the offset brings most of the sensitivity back, and the spread from ff to ss at wire = 1, about 3 ps, stays: it comes from the buffer edge and the receiver, not from the wire.
k = 4 with 8.5 fF brings every wire = 2 case within the 2 ps of the budget, but ff at wire = 1 moves from -1.58 to -1.88 ps, against 1 ps, and the static current of the network grows about four times by its resistor values, to about 110 uA at tt (a figure from the 28 uA measured before, not from these runs).
No change was placed; the ff to ss spread is what a fix has to take out first.
