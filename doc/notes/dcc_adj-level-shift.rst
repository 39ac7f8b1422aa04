Level-shift adjuster: failures met while placing it
===================================================

Every figure here is a schematic figure at wire = 1, from short decks of the adjuster and DAC with the clock driver of bench/dcc_adj.sp, or from the benches named.

Starved edge against a fixed chain
----------------------------------

The first form slowed the falling edge with one ramp whose start level the control set, and took the rising edge through a chain of loaded full-strength inverters.
At code 32 the falling delay less the rising delay was +68 ps at tt, -87 ps at ss and +98 ps at ff, because the chain follows the devices while the ramp current of a degenerated source rises when hot.
Cause: the two edges were timed by different physics.
Fix: the rising edge has a ramp cell of its own with the same current, capacitor and trip, started from a fixed mid-scale level, so the spread cancels (+1 to +7 ps over tt, ss and ff).

Stall at the trip
-----------------

With a 64 + 24 fin trip inverter for matching, seed 2 of the mismatch runs lost its output: near the trip the inverter's Miller charge, about 0.9 fC, held the ramp for over 100 ps and the two trips overlapped in the output latch.
Fix: a 32 + 12 fin trip and a one-fin snap, enabled by the run latch, that carries the ramp through the trip.

One cycle a code
----------------

The start levels settle with a time constant of about 0.7 ns, so bench/dcc_adj.sp, which stepped one code a cycle, read the width 20 to 90 ps from its settled value after a jump and gave a rising-edge shift of up to 65 ps.
Fix: the bench reads a code three cycles or more after a jump, and the one-cycle steps of the sweep lag by under one step.
A uic start leaves the adjuster about ten cycles from its settled state, and an .ic on a node with only device capacitance (the averaging node of the first transconductor) did not hold at time zero, so the bench starts with twelve cycles at code 0.
The duty bench's DAC sweep now holds each code four cycles, because with two the sweep's code came out three to four codes above the loop's own point at 1.2 GHz, 40% input, and the counter stepped away from it.

Common mode on the rising edge
------------------------------

The first transconductor averaged vp and vn through two 2 Mohm resistors and sank a copy of the common-mode current from the rising level.
In the loop bench's probe at tt, 1.6 GHz the feedback edge still moved 7.5 ps between its last two groups of four cycles, because the pump's common mode settles slowly after the start and moved the rising edge by about 0.6 ps a millivolt.
Fix: a degenerated pair whose vp side sinks from idac, and on ref_level a copy of its idle side driven from a divider at the pump's nominal common mode, so neither level follows the pump's common mode (a 20 mV change moved the rising edge by under 0.1 ps).
