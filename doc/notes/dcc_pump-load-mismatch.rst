Load and tail mismatch in dcc_pump
==================================

With threshold offsets of sigma 30 mV / sqrt(nfin) on every device, the pump's duty offset is set at balance by the difference of its two load currents, (I_load_p - I_load_n) / (2 I_tail).
The loads were 2-fin devices in weak inversion at 2.5 uA, where gm/ID is about 20 /V.
Their current mismatch is about 20 mV x 20 /V, or 40%, which gives a quarter of that, about 10% of duty, as a 1-sigma offset.
The two tails had the same problem in a weaker form.
Each tail feeds one of the two pairs whose dead-time errors cancel, and a run at tt with one pair alone read +1.26% and the other -0.47%, so a tail mismatch of 30% moved the offset by about 0.25%.

The loads and the tails are now chopped by a divide-by-two of the sense input inside the pump.
On alternate cycles each load feeds vp or vn, and each tail feeds pair a or pair b, so their mismatch averages out on the integrating capacitors.
A first version derived the chopper phases from a TSPC divider and inverters, and a second one made the phases overlap through a NAND latch.
The overlap raised the offset from 0.66% to 0.90%, so the final version uses plain gates (see dcc_pump-operating-point for the divider).

The chopped load mismatch leaves a square ripple of about 4 mV a cycle on vp - vn, and the pump's leak (a time constant of about 9 cycles) pulls its mean back towards zero after release.
The testbench therefore averages each output over whole chopper periods and fits the leak before it reads the step at zero differential.
The residual after chopping is about a twentieth of the unchopped load error, and 4-fin loads halve it again.

The sigma of the duty offset was estimated before the seed runs from sigma(Vt) and gm/ID, at 1.6 GHz:

- steering pairs: 1-fin devices, 42 mV between the two of a pair, against the 66 mV/ps at which the gate difference crosses, give 1.3 ps of pulse width a pair and 0.9 ps for the two, or 0.15%,
- sense inverters: a switching threshold of about 18 mV rms in the first inverter moves the pulse width seen by the pairs by about 1.05 ps, or 0.17%,
- loads after chopping: 30% rms between the two loads, a quarter of it as duty, of which about 1% is left by the unequal switching edges, or 0.08%,
- tails after chopping: negligible.

The sum is about 0.24%, so 3 sigma is about 0.7%.
Over seeds 1 to 8 at tt the testbench gave a sigma of 0.30% (3 sigma 0.90%), which is inside the 1% limit with little margin.
