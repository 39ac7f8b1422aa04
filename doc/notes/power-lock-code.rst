Lock code below the search window
=================================

With every wire load doubled, the plan of the loop bench put the lock point at position 81 with inv 0, which is inside cell 5.
dll_ctrl searches from cell 6 upwards, so it never reaches that code.
The first logic activity run read the detector as late for every code above 81, so the search never saw an early read and the logic did not lock within 1,024 logic clocks.

The plan searches from tap 0, while the logic starts at cell 6 and chooses inv from its own two reads.
The activity run now models the detector as a clock sampled across the line.
Its phase repeats every two half periods of code and moves by half a period with inv, and the half period is taken from the line fit.
The logic then locks at position 363 with inv 1 (tt, wire 2), and the transistor run holds the code where the logic locked, not the planned one.
At wire 1 both agree on position 231 with inv 0.

Those codes come from a probe that starts with vdd at 0 V, which runs the duty adjuster early for its first 12 ns (see the note on the duty adjuster after a static line output).
With vdd named in the probe's presets, a change not yet placed, the plan and the logic agreed on position 116 with inv 0 at tt, wire 1 (``bash bench/power tt 1.6e9``).
