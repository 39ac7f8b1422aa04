Compression of the upper codes in dcc_adj
=========================================

With the DAC unit raised to a fifth of a bias fin, the pulse width moved by 5.9 ps a code near code 0 and by 1.0 ps near code 63 (+179 ps and -95 ps about code 32 at tt, 1.6 GHz).
The control current is switched into the ramp through pmos devices whose source follows the ramp, so at high codes the control source lost saturation inside the window and less charge reached the ramp.
At code 63 the ramp also reached about the trip level by the end of the window, where the trip inverter had already started to switch.

A unit of 2/13 of a bias fin and a 6 fF ramp capacitor kept code 63 further from the trip and brought the figures to +145 ps and -122 ps, with 12-fin sum diode and control source and 8-fin lvt switches.
Several other changes did not help and were dropped: a stacked control mirror, a pair whose standing current is returned to the sum node, the control current steered to vss instead of switched, and a ramp that falls from vdd with nmos steering.
The last two also lengthened the falling delay at code 0 by about 120 ps.
Switches placed between vdd and the control source linearised the delivered charge but left code 63 closer to the trip.

A copy of about a thirtieth of the control current now slows the window ramp, so the window widens slightly with the code and returns part of the lost charge.
The result at 1.6 GHz is +147 ps and -125 ps at tt, +116 ps and -85 ps at ff, and about +187 ps and -152 ps at ss.
The span follows the bias current and the capacitor spread, and the asymmetry of 22 to 38 ps is still outside the 10 ps budget.
A larger ramp capacitor would move code 63 away from the trip level, but at ss it pushes the falling trip at code 0 past the reset limit of dcc_adj-reset-at-ss.
