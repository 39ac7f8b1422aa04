Replica mismatch with doubled wire
==================================

With every wire load doubled the replica mismatch moves by +1.1 ps at tt, +1.7 ps at ss and +0.7 ps at ff, to 0.9, 3.0 and -0.9 ps.
The largest part comes from the wire on outp, which adds to the designed 1.45 fF behind the 4.9 kohm source resistance of the network, and the rest from the slower replica buffer edge.
At ss this exceeds the 2 ps allotted to the replica in the phase error budget by 1.0 ps, and the case is not mended.
The capacitor on outp sets the offset, so it can be reduced once the wire on that net is known.
Reducing the source resistance of the network lowers the sensitivity but raises its static current, which is 28 uA at tt and 37 uA at ff.
