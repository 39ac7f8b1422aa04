Operating point of the chopped pump
===================================

The chopper divider was first a TSPC stage.
One of its nodes floats in either clock phase, and with three pumps on the bias block the operating point of the dcc_pump testbench failed at tt without mismatch (gmin and source stepping both failed) while it converged for most seeds.
A static master-slave flop and a larger gmin each helped in some decks and not in others, and a shunt of 1e12 ohm on every node did not help.

The divider is now a static flop built from transmission gates, so no node of the pump floats.
The testbench skips the operating point (``uic``) and starts the bias block and each pump's common-mode loop from their settled values at the corner.
They are held by the equaliser for 2.5 ns, and the measurement starts two cycles after release.
Benches that compute an operating point of the whole duty corrector may meet the same failure and should start the same way.
