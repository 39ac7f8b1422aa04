Settling of the comparator auto-zero
====================================

The comparator offset is now cancelled by output offset storage.
A resistor-loaded preamplifier (gain 5.6 to 8) drives the StrongARM latch through two 10 fF storage capacitors, and while az is high the latch inputs are held at a divided reference, so each capacitor stores the preamplifier's own output offset.
After az falls the latch sees the amplified input with that offset removed, and the latch offset is divided by the preamplifier gain.

The first version had 10 fF from each preamplifier output to ground as a ripple filter and 20 fF storage capacitors.
While az is high the storage capacitors also load the preamplifier, so its pole was about 6 ns.
A 20 mV step on the input at the start of a 10 ns auto-zero had not settled when az fell, the rest of it reached the latch afterwards, and the testbench read an offset of 3.3 mV at tt without mismatch.

The filter is now 2 fF and the storage capacitors 10 fF, which puts the pole at about 2.5 ns during auto-zero and 0.7 ns afterwards.
The same disturbance leaves 0.2 mV at tt and 0.6 mV at ss.
An auto-zero shorter than 10 ns, or a larger filter, will bring the error back.

With threshold offsets on every device, the residual offset over seeds 1 to 8 at tt has a sigma of 2.5 mV, against 26 mV for the comparator without auto-zero.
The latch inputs float between auto-zero periods.
At ss and 105 C they leak 0.40 to 0.45 pA, which over 20,000 cycles moves their common mode by 0.66 mV and their difference by 0.08 mV (0.015 mV at the input).
That figure holds for 20,000 cycles only; over the milliseconds the DLL tracks, the stored zero is lost (note Comparator zero lost in tracking).
