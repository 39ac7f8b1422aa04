Whole loop on transistors at tt
===============================

Run: ``bash bench/loop_full tt 1.6e9`` (the make target loop-full), once, outside signoff, on a machine shared with the loop bench runs and one CI run for most of its time. The whole IP is on transistors (dll_top, 1,811 transistors, schematic, wire = 1) with the logic co-simulated, started from the same plan as the loop bench: lock point 229 with inv 0 from the probe, start at 223 with the duty counter at 32.

============================  ===============================
Figure                        Result
============================  ===============================
cycles simulated              128 (80 ns), 16 updates
lock flag                     set at update 10, held to the end
settled dither                226 to 227
duty counter at the end       30
CPU of the 128-cycle run      2,780 s
============================  ===============================

The loop locked. The dither sits one to two codes below that of the settling run with the behavioural line (227 to 229), which agrees with the ten-cycle runs at tt, 1.6 GHz, where both codes of the settled dither read early on transistors. The CPU time is over the 32 minutes the plan estimated, partly because other runs shared the machine. The lock transient is in doc/plots/lock_transient_full_tt_1g6.png.
