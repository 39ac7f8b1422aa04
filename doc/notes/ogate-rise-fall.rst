Standby gate rise and fall balance
==================================

With the through path at the kit's cell sizes (NAND2 with 2 p and 3 n fins, output inverter with 3 and 3), the rising delay from in to out was 0.62 ps longer than the falling delay at tt and 0.96 ps longer at ss.
That is over the 0.3 ps allowed, and the gate would add the difference to the output duty.
At these sizes one fin more or less on any device moves the difference by 1.0 to 2.1 ps at tt, so the fins were doubled to get finer steps.

The NAND now has 4 p and 6 n fins and the output inverter 6 p and 5 n.
The difference is -0.08 ps at tt, +0.14 ps at ss and -0.14 ps at ff, at 1.2 and 1.6 GHz, and +0.18 and -0.10 ps at the two crossings.
With every wire load doubled it is -0.11, +0.31 and -0.24 ps at 1.6 GHz, so ss is just over 0.3 ps there.
The input load on the adjuster output is 12 fins for each gate.
