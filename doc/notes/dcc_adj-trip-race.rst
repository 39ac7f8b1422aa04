Adjuster trip shorter than the output latch
===========================================

With the rebuilt bias in place, seed 1 of the duty_mismatch bench at tt (``signoff sim signoff/strobe_dll.toml duty_mismatch --corner tt``) lost the output pulse in its 1.2 GHz DAC sweep: dqs rose at 3.70 ns and stayed high until 7.49 ns.
The seed's draw differs from the one before the bias changed, because the bias block's devices come first in the draw.

Cause
-----

Each ramp cell cleared its run latch with its own trip.
The trip output rose, the run latch cleared, the precharge pulled the ramp back above the trip threshold, and the trip fell again, so the trip pulse lasted only as long as the run latch took to clear.
In a copy of the sweep deck with the adjuster's nodes saved, the falling cell's trip reached 0.48 to 0.52 V for about 30 ps, and the output latch, whose clearing device is one nmos_rvt fin, pulled q to 0.29 V once and to 0.35 V the next time, when it flipped back high.
On this seed the falling cell's run-latch nmos had +119 mV of threshold offset, and the output latch's devices decided the rest.
The cell had no margin against its own timing: nothing made the trip outlast the latch it drives.

Fix
---

The run latch now clears only when the trip is high and the output latch has taken it: the rising cell's when q is high, the falling cell's when o1 (q inverted) is high.
The trip stays high, held by the snap, until the latch has flipped.
The falling cell reads o1 rather than q_b, because with both trips high the NOR latch holds q and q_b both low; from that state, which a uic start reached in the first try, neither cell could clear.
With o1, one of the two is always taken, so that state ends within a gate delay.

The clear is a series pair at the foot of the run latch, trip above and taken below, with no pmos on taken.
A first form had a pmos on taken beside the one on trip: when the falling cell tripped during the rising cell's ramp, as it does at codes 0 to 12 at 1.6 GHz where the output is still high at the next input edge, the falling edge of q coupled through that pmos into the rising cell's run node and made the rising trip 3 ps later.
bench/dcc_adj.sp at tt gave adj_rise_shift_ps 3.31 with it, 0.11 with the run latch cleared by the trip alone, and 0.14 without the pmos.
While trip is high and taken still low, run holds on its own capacitance, sharing some charge with the node between the pair, for the few gate delays that the output latch takes to flip.

A copy of the seed 1 sweep deck, with the final cells and the seed's offsets kept on the old device names (so the run latch's clearing nmos, now of 2 fins, keeps its +119 mV), kept every pulse over the whole 1.2 GHz sweep (460 ps high at code 8, 202 ps at code 63).
