Follower diode out of saturation when hot
=========================================

The first draft of the rebuilt bias had an nmos Vgs-over-R core, and its follower drained into a pmos_slvt diode that the output copies mirrored.
To leave the follower drain headroom at ss, -40 C, 0.665 V, the diode ran at 0.025 uA per fin, where its source-drain voltage at ss, 105 C was 34 mV, about one thermal voltage.
A device in weak inversion carries (1 - exp(-Vds/UT)) of its saturated current, so at the same gate voltage the diode passed about two thirds of the current of a saturated copy.
The degenerated copies ran 12.5% over the core current at ss and 15.2% at ff, 105 C, against 1 to 4.4% at 25 C and -40 C (an operating point of the block alone at each corner and crossing), so part of the output's temperature behaviour came from the diode's bias point and not from a designed term.

A diode that its copies mirror must hold a source-drain voltage of about four thermal voltages at 105 C, 0.13 V.
In the block as placed the follower's diode is a four-device nmos_slvt stack at 0.54 uA per fin of its equivalent single device, with 0.178 V across it at tt and 0.149 V at ss.
