Stop of the settling run
========================

The settling run stops at the end of the divider cycle in which the lock flag has been read high at three updates in a row, because the whole-IP run starts at count 7 of the divider with its sources at time 0.
The logic raises done for it through a bridge, and the deck pauses on a stop condition.

The first version never stopped.
A stop condition only sees vectors that are saved, and the deck's save list did not hold v(done), so each run went on to its bound of cycles.

The second version timed the bridge ramp of done to end on the divider cycle and stopped on done above 0.99 V.
In the clean-clone CI run of commit 05dfc10 three of the six runs (ss 1.6 GHz, ff 1.2 and 1.6 GHz) then stopped 0.5 ps past the cycle end and the bench failed them.
A dac_bridge ramp sets no breakpoint at its end, and the time point after the crossing fell half a step later.
A small deck with a 1 ps maximum step had stopped exactly on the ramp's end only because its time points lay on a 1 ps grid there.

The deck now holds a grid source whose 1 ps ramps end exactly on every eighth input period, and the stop needs both done and the grid high.
Breakpoints at both ends of each ramp put a time point on the cycle end, and done rises 30 ps before the end it is meant for, so no other cycle end lies in between.

The stop also waits for an update that steps the code up, so that the whole-IP run starts on the upper code of the dither with a step down pending.
Its lock point has lain level with the settling run's or one code below, and from the upper code it turns at its third update, or at its fourth where the step down waits at a coarse boundary (see the note on the CPU cut of the loop bench).
