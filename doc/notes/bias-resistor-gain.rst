Resistor spread raised by the core loop
=======================================

A Vgs-over-R core feeds its Vgs device from a copy of the current it sets, so a change of that current moves the Vgs device's own bias and feeds back.
The loop gain is g = 1/(gm/ID · Vgs), and the current goes as R to the power -1/(1 - g) instead of -1.

A draft with the Vgs device near its zero-temperature-coefficient density (an nmos_slvt stack at 4.7 uA per fin, gm/ID about 15 /V, Vgs 0.27 V) had g = 0.25.
It held nbias within 1.2 mV at tt, ss and ff, but the current went as R to the power -1.3, and ss devices at 105 C with rscale 0.8 gave 41.6% over tt against the plus or minus 35% band.

The core device of the block as placed is a pmos_lvt stack in weak inversion (gm/ID about 20 /V at 0.286 V, g = 0.175), and the fall of its Vsg with temperature is cancelled by the output copies, which run at about a fifth of their diode's density.
The same crossing now gives 33.3% on nbias and 35.9% on pbias.
A core fed from a current that does not follow its own, which would take the gain out entirely, needs a second reference and was not built.
