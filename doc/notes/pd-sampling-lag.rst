Sampling lag of the sense-amplifier flop
========================================

The sense amplifier does not sample ref at the 50% point of the fb rising edge.
Its tail turns on as fb passes the nmos threshold, and the input pair then integrates the difference between ref and refb for several picoseconds before the cross-coupled pair takes over.
With ref and refb wired straight to the input pair, the decision flipped when fb rose 8.4 ps ahead of ref at tt, which is well outside the 1.5 ps aperture budget.

Each data input now passes through two inverters (3 fins, then 1 fin) before it reaches the input pair, so the data arrives late by about the same time as the sampling lag.
The first inverter sets most of the delay, because it drives the second one and its wire.
Making the second inverter larger moved the flip point the wrong way, since it loads the first one more.
The two delays are gate delays of the same kind, so they track over corners to first order, and the pd testbench checks the flip point at each corner.
