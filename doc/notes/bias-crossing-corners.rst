Bias current at the crossing corners
====================================

The first bias was a beta multiplier alone, in weak inversion, so its current was proportional to absolute temperature over the resistor.
At the corners of the specification the two effects cancelled (5.4 uA at ss, 105 C with the resistor 20% high, and 5.6 uA at ff, -40 C with the resistor 20% low).
At the crossings they added, and the current left the plus or minus 35% band: 3.2 uA (-36%) at ss, 0.665 V, -40 C and 8.3 uA (+67%) at ff, 0.665 V, 105 C.

The output current is now a quarter from the beta multiplier and three quarters from a Vgs-over-R core, whose current falls with temperature.
Both parts are set by a resistor, so the sum still moves with rscale, but no longer with temperature.
A resistor across the diode of the beta multiplier does not give the same result, because it takes current from the diode, lowers the effective mirror ratio and so lowers the current.

==================================  ==============  ==========
Case                                Mirror current  Deviation
==================================  ==============  ==========
tt, 0.70 V, 25 C                    4.86 uA         -3%
ss, 0.665 V, 105 C, rscale 1.2      4.08 uA         -18%
ff, 0.735 V, -40 C, rscale 0.8      6.14 uA         +23%
ss, 0.665 V, -40 C, rscale 1.2      3.83 uA         -23%
ff, 0.665 V, 105 C, rscale 0.8      6.10 uA         +22%
==================================  ==============  ==========
