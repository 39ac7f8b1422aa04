Start state of the standby gate
===============================

The synchroniser flops have no reset.
In the first bench only the flop outputs were preset, and the slave latches took their state from the masters at the first low phase of in, so the gate started closed and the first two output pulses were missing.
At ff the operating point of the keeper loops also failed for some sizings with "timestep too small" at the first time point.

The testbench now starts with uic from the open state: in, stby and frozen low, every master and slave node of both flops holding request_b high, and en high.
In the IP no reset is needed, because stby is low after power-up and the first two falling edges of in load the open state into the flops.
The output can miss at most its first two pulses.
