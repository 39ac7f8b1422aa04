Control-current headroom in dcc_adj
===================================

With 2-fin series switches in the control-current branch, the drain of the 8-fin control source sat within 0.1 V of vdd at the top codes.
The source left saturation, and the last 30 codes moved the pulse width by less than half the step of the first codes.
The window and input switches are 6 fins wide, so the source keeps about 0.25 V across it at 30 uA.

A second compression appears when the ramp reaches the trip level before the window closes, because the trip time is then hyperbolic again.
The trip inverter is skewed (3-fin pmos, 1-fin nmos) to raise its threshold above the charge delivered in the window at code 63.
The upper codes are still compressed, to about 1.9 ps a code against 3.6 ps at code 0.
