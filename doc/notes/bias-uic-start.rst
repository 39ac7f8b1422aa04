Bias after a uic start from presets
===================================

Most testbenches of the duty corrector and the loop start with uic and preset every node of the bias from its operating point.
ngspice nevertheless behaves as if the OSDI devices started from the charges they hold at zero terminal voltage, so that at the first time step each device's charge jumps to its value at the preset voltages.
Nodes without a large capacitor are dragged toward the nodes that sources and decoupling capacitors hold, and a large device drags them further.
A pmos gate whose source sits near vdd is kicked up by most of the supply (doc/notes/dcc_adj-mismatch-sizing.rst).

The first rebuild of the bias had an nmos core and a pmos follower diode, with the gates of about 7,900 pmos fins on the follower's node.
After a uic start with every node preset, the copies were kicked off, the core fell into its zero-current state, and the start-up branch took about 8 ns to bring the output back.
In bench/dcc_pump.sp at tt nbias averaged 0.219 V over the measuring window instead of 0.295 V, and vd_hi1 read 37 mV instead of 72 mV.

The block as placed turns the core over: the resistor and the Vsg stack sit at vdd, the follower is a small pmos_slvt device, and the follower's diode and the large copies are nmos devices with their sources near vss.
The pmos devices that remain are the core stack, whose gate hangs on the core resistor, a turn of 192 and 260 fins with 0.23 V on its resistors, and the pbias stack beside its 100 fF decoupling.
From the presets nbias now moves by 11 mV at most and comes within 2 mV of its final value after 2.0 ns at tt, 2.7 ns at ss and 1.4 ns at ff (bench/bias.sp, fifth copy), where the block it replaced moved by 2 mV and settled in 0.5 ns.
In the dcc bench at tt, bench/dcc_pump.sp reads nbias 0.2953 V and vd_hi1 71.9 mV, against 0.2952 V and 71.7 mV with the earlier block.

A deck that measures in its first 3 ns still reads a bias that is settling.
The adjuster deck reads code 0 in its third cycle, and at tt it gave +172.1 ps for code 0 against code 32 and a rising-edge shift of 12.5 ps, against +143.4 ps and 0.18 ps with its first input edge moved from 0.2 to 3 ns.
Larger currents in the follower and turn branches or smaller devices on those nodes would shorten the settling, but the supply budget and the matching leave little of either, so decks that measure early must start their measurements about 3 ns after t = 0.
