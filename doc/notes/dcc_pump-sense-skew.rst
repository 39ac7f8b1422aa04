Sense skew in dcc_pump
======================

The steering pair was first driven by the sensed clock and its complement from one inverter.
The complement lags by the inverter delay (about 7 ps) on both edges, so the two gates overlap on the rising edge and are both low on the falling edge.
During that dead time the tail discharges its own node, and the charge is taken back from vp when the complement turns on.
The pump read the duty about 1% low with an ideal, exactly 50% sense signal, and a complement from a delayed pass gate did not change it.
A pair with one gate on the reference voltage instead of the complement was worse (about -4%), because the tail node then swings with the sense input.

Two half-current pairs are used instead.
One is driven by the sense input and its complement, the other by the complement and a second inverted copy, so the dead time falls on opposite outputs and cancels.
A dummy load on the second copy matches the load on the complement.
The offset at tt is 0.49% of duty.
Stacking the tail devices to raise the output resistance raised the offset to 0.71%, so the tails are single devices.
