Standby bench at a coarse boundary, and the line at rest at ff
==============================================================

With the line fit loaded by the duty adjuster (see the note on the lock point of the settling run against the whole IP), the standby bench planned new lock codes, and three of its twelve runs in a clean-clone CI run stopped.
``signoff sim signoff/strobe_dll.toml standby --corner ff`` (schematic) showed both causes.

The logic stepped as designed, and the bench's check was wrong.
At ff, 1.6 GHz, wire = 1 the lock code was 495 and the bench enters standby at the code above it, 496, which is a coarse boundary: even tap 32, odd tap 31 with all sixteen legs, so no leg is left to take off.
dll_ctrl moves the even selector to tap 30 on the falling lclk edge first and takes the leg off at the next rising edge, so the walk to the held code took two logic clocks, and the first logged code was 496.
The bench required the held code at every logged edge.
It now requires the entry code, then the held code from some edge on and to the end, with the pump equalised and the counter frozen throughout.

The line at rest is a uic run of the line alone that gives the levels of its nodes.
At ff it stopped with "timestep too small" on the middle node of the first or second line cell, at 190 ps for 1.2 GHz and 75 ps for 1.6 GHz, with trap; gear and a 1 Tohm shunt on every node stopped as well, and so did a 200 ps ramp of vdd.
With the step held to 1 or 2 ps both runs reached 2.5 ns, in 25 to 42 s against about 9 s.
The bench holds the step to 2 ps.
