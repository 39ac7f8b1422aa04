Linear falling-edge delay in dcc_adj
====================================

A ramp charged by the control current alone gives a trip time of C·V/I, which is hyperbolic in the current.
With the DAC and the transconductor adding linearly to that current, the pulse-width range about code 32 came out strongly one-sided (about +140 ps against -50 ps), and the LSB varied several times over the code range.

The control current therefore charges the ramp only inside a fixed window of about 45 ps after the input falls, while a fixed current of 5 uA charges it for the whole low phase.
As long as the trip comes after the window, the trip time is (C·V - I_ctl·t_win)/I_0, which is linear in the control current.
The window is itself a small ramp from the same pbias, so the slope in picoseconds per microampere tracks the bias current and the capacitor spread.
