Load and method of the dcc_dac testbench
========================================

With the whole adjuster as the load, each of the 64 operating points of the DAC testbench needed source stepping, the run took 68 s at tt, and the adjuster's operating point does not converge at ff.
A single transient with a new code every 150 ps, or every 300 ps, read steps from -6.8 to +3.1 LSB, because the idac node and the unit reference had not settled after each step.
The testbench now loads the DAC with the adjuster's sum diode and the pair current that shares it at vp = vn, and reads each code from an operating point, which takes about 2 s.
In the core the code changes once every 48 cycles, so the settling after a step is not a DAC figure.
The dcc_adj testbench changes the code once a cycle, 0.3 periods after the input falls, which leaves most of a period for idac to settle before the next window.
