Duty adjuster after a static line output
========================================

While the line output is static, the falling ramp cell of dcc_adj sits tripped with its ramp held at vdd and the rising ramp cell sits in reset.
No node of the adjuster, the DAC, the pump or the bias moves in that state, so the adjuster has no start-up mode.
When the line output starts toggling, the output takes its settled delay at the first edge.

The adj_start testbench (bench/adj_start.sp) places the duty path as in dll_core: bias, dcc_adj, dcc_dac at code 32, the pump equalised, both standby gates and both output buffers with their loads, and the pad network on the replica.
It starts with uic from the settled bias with vdd named, holds the line output low for 19 ns after one falling edge, and then toggles it at 1.6 GHz and 50% duty for 40 cycles.
It prints the delay from line_out to dqs for each cycle.
The figures are schematic, at tt and wire = 1.

=====================  ===========  ===========  ================================
Cycle                  Rising       Falling      Run
=====================  ===========  ===========  ================================
1                      358.77 ps    359.54 ps    build/adj_start/run10_bench
2 to 40                358.24 to    359.46 to    build/adj_start/run10_bench
                       358.26 ps    359.47 ps
=====================  ===========  ===========  ================================

Over the static interval of the same deck, nbias, pbias, idac, ctl_mid, vp, vn and the ramp, window and ctl_s nodes of both cells changed by under 0.05 mV between 5 ns and 19.9 ns (build/adj_start/run08_static, schematic, wire = 1).

Supply step at the start of the loop bench
------------------------------------------

The loop bench once showed the output 120 ps early for the first 12 ns of its probe and settling runs.
Both runs start with uic, and their presets named nbias, pbias and the pump outputs but not vdd.
uic starts every node that is not named at 0 V, so vdd stepped to 0.7 V at the first time point and lifted pbias through its 100 fF decoupling capacitor to 1.076 V.
The diode of the bias output is off while pbias is above vdd, so only the output mirror discharges it, at about 57 mV/ns.
pbias passes 0.45 V at 11.3 ns and is within 10 mV of its settled 0.386 V at 13.9 ns.
Above about 0.45 V it leaves the ramp and window sources of both cells too weak to charge their nodes within a cycle.
The window ramp then does not rise, the window stays open, and the control current charges the ramp for the whole run, so both trips come early.
The step follows the slew of pbias and not the input, so it comes at the same time at 1.2 GHz.

The adj_start deck was also run with the probe's presets (nbias, pbias, vp and vn only) and the line output toggling from 1 ns, then with pbias held by a source and with vdd named.
Every figure is schematic, at tt and wire = 1.

======================  ============  ============  =================  ===================================
Start                   Rising,       Rising,       Within 2 ps of     Run
                        cycle 2       last cycle    the last from
======================  ============  ============  =================  ===================================
probe presets, 1.6 GHz  238.36 ps     358.26 ps     15.4 ns, cycle 24  build/adj_start/run04_loopstart
probe presets, 1.2 GHz  238.55 ps     358.30 ps     15.2 ns, cycle 18  build/adj_start/run09_loopstart_1g2
pbias held at 0.386 V   356.11 ps     358.13 ps     2.3 ns, cycle 3    build/adj_start/run05_hold_pbias
vdd named               355.92 ps     358.26 ps     2.3 ns, cycle 3    build/adj_start/run06_loopstart_vdd
======================  ============  ============  =================  ===================================

With the probe's presets at 1.6 GHz the rising delay stays between 235 and 240 ps up to 11.0 ns and the falling delay between 241 and 248 ps, and both step up between 11.6 and 13.5 ns.
With pbias held or vdd named, the 2 ps left in the second cycle comes from the nodes that these runs leave at 0 V, and it is under 0.3 ps by 4 ns.
In those two runs dqs is already high from the uic start when the line output first rises, so their first rising edge is lost.

The standby and power testbenches started their probes with the same presets and read them over cycles 3 to 6, inside the 12 ns, so their planned lock codes carried the early edge.
The loop bench avoided it by running its probe for 48 cycles and ignoring three updates of the settling run.

A change that named vdd in the probes of all three testbenches and carried it into the settling run was tried first together with a 16-cycle loop probe, one ignored update and 136 settling cycles.
Run alone, the power and standby testbenches then planned position 116 with inv 0 at tt, 1.6 GHz instead of 231, the standby dither read fb 0.39 ps from ref there, the power was 0.621 mW and the standby exit moved the output phase by 0.44 ps (``bash bench/power tt 1.6e9`` and ``bash bench/standby tt 1.6e9``, schematic, wire = 1).
In the sign-off run of that change (fresh clone, all corners) the standby testbench stopped at ff, 1.2 GHz because the logic left standby or moved the code, the loop at ss, 1.2 GHz ran past the sign-off command's 100 minutes in its whole-IP walk, and at tt, 1.6 GHz the plan was 112, where the recorded loop runs at that corner had planned 229, and the whole-IP run's pump differential fell from 10.9 to 0.5 mV against the 8 mV bound, so locked was 0.

What is known of them now:
The recorded runs that planned 229 (doc/runs/loop_tt.rst) read a probe of 6 cycles, inside the early edge, so their plan carried it; a probe of 48 cycles with vdd named planned 111 at tt, 1.6 GHz, as the 20-cycle one does (``LOOP_MODE=probe bash bench/loop tt 1.6e9``, schematic, wire = 1).
The same standby stop, seen again at ff, 1.6 GHz, was the bench's check at a coarse boundary (see the note on the standby bench at a coarse boundary); the ff, 1.2 GHz case of that run was not kept, so its cause is not shown, and the long whole-IP walks came from the stand-in's load and lag (see the note on the lock point of the settling run against the whole IP).
The pump differential at tt, 1.6 GHz was not traced; that run had one ignored update and 136 settling cycles, which the change placed does not have, and the whole-IP run at tt, 1.6 GHz of the change placed held its pump within the bound.

Placed: the loop probe names vdd and runs 20 cycles (fb within 0.1 ps of its 48-cycle place by cycle 20 at tt, ss and ff, 1.6 GHz), and the standby and power probes name vdd and keep their 6 cycles.
With it, ``signoff sim signoff/strobe_dll.toml loop --corner C`` locked at all six corners and frequencies (phase error 0.40 and 0.64 ps at tt, 0.75 and 0.42 ps at ss, 1.17 and 1.36 ps at ff, model_agree 0.20 to 0.28%), the power bench planned 112 with inv 0 at tt, 1.6 GHz and gave 0.627 mW (0.712 mW at wire = 2), and the standby bench held its rows at tt (all figures schematic).

In the IP, vdd does not step while the line input is held low during the sync step, so the inversion read and the first search steps see the settled adjuster, and lock_cycles from the event model is not affected.

Settling run
------------

Its fourth update fell inside the early edge once the stand-in's fit moved the plans: at ss, 1.6 GHz the plan put the start at 211, above the lock point at 206, and the settling run read early at 211 at 15.2 ns, moved up before it came down, and gave step_agree_pct = 200 against the model, which moved down at once (``bash bench/loop ss 1.6e9``, schematic, wire = 1).
The early edge lasts longer at ss than the 12 ns measured at tt, because the bias is slower there.
The settling run now names vdd in its presets, with everything else carried from the probe's end as before, and keeps its three ignored updates so that the model's run of the same step stays the same.
Rerun so, the same corner read late from its first update, walked down to 204 and 205, held lock there, and gave step_agree_pct = 0.28.
The probes of the loop, standby and power benches name vdd too, as placed above.
