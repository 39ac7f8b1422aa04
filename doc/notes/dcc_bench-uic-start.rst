Supply step at a uic start
==========================

The operating point of the adjuster with both ramp latches does not converge at ff, with or without node sets, so the dcc_adj testbench starts its transient with uic and presets the bias nodes of the corner.
uic also holds every node that is not named at 0 V at the first time point, supplies included.
vdd then stepped to the supply at t = 0 and lifted pbias through its 100 fF decoupling to about 1.06 V.
pbias took about 10 ns to recover, and over that time the rising delay read 178 ps instead of 298 ps at tt, while the first 16 codes looked normal.
The testbench now presets vdd and vdd_adj as well, together with every node of the bias block, its start-up branch included.
A testbench that starts from uic must name its supplies in the .ic line.
