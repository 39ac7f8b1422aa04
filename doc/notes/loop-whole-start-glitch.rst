Logic clock seen twice at the start of the whole-IP run
=======================================================

In the clean-clone CI run of the loop bench at ss, 1.6 GHz, the whole-IP run's logic log held two entries 1 ps apart at its start (172.5 and 173.5 ps), both code 208 to 208 with the same decision and direction.
The whole-IP judge (``loopcheck whole``) stopped on "logic clock edges closer than the fill time", so the run gave no lock or phase figure; the run itself had turned at its third update and stopped as it should.

Cause: in a rerun that gave the same two entries (``bash bench/loop ss 1.6e9``, build/loop/ss_1.6e9), the lclk waveform rises once and monotonically through vdd/2, and its sample at 171.5 ps (0.3330 V) lies inside the 2 mV band (vdd/2 plus or minus 1 mV) of the adc_bridge that hands lclk to the logic.
Inside the band the bridge outputs an unknown level, and Verilog counts both 0 to x and x to 1 as a posedge, which explains two logic clock edges one time step apart; the bridge's digital output was not recorded.
The second entry repeats the first, codes, decision and direction alike, but the logic's registers were then clocked twice at that edge.

Fix in the judge: it drops an entry that comes within the fill time of the entry before it, repeats its codes, decision and direction, and moves no code; it prints the count as ``repeats_dropped``.
Any other pair closer than the fill time still stops the judge.
Unit tests in meas/test_loop.cpp: a repeated first entry is dropped and the count, phase and lock are those of the log without it; a close pair whose second entry moves a code or reads the other way still fails; entries a fill time apart, or moving the code, are kept.

The mend at the cause is in the bench: the bridges into the logic now have in_low equal to in_high at vdd/2, so the adc_bridge reads 0 at or below vdd/2 and 1 above it, and has no unknown state to pass through (as a public copy of the code model's source reads; ngspice 45's own source was not read). The judge keeps its rule for repeated entries, which now should print repeats_dropped = 0.
