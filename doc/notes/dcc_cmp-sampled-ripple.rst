Pump ripple at the comparator input
===================================

Within each cycle the pump steers its tail current into one output and then the other, so vp - vn carries a triangular ripple of about 45 mV peak to peak at 1.6 GHz and 60 mV at 1.2 GHz.
The strobe comes from lclk, which is locked to the input clock, so every decision samples this ripple at the same phase.
The duty loop then brings the sampled value, not the mean, to the comparator threshold, and the analog path of the adjuster (about 0.4 ps/mV) carries the difference as a duty error.
Without filtering this is up to about 12 ps at 1.2 GHz.

The 0.7 ns pole of the preamplifier cuts the ripple to an estimated 4 mV peak at 1.2 GHz and 2.3 mV at 1.6 GHz, or up to about 1.7 ps of pulse width.
A slower pole would not let the auto-zero settle (dcc_cmp-auto-zero-settling).
The chopped pump adds a square ripple at half the input frequency, about 4 mV at one sigma of load mismatch, and the strobe, every 48 cycles, also sees it at a fixed phase.
Neither figure comes from a simulation of the loop. They are estimates from the pump and comparator benches.
