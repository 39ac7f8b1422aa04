Line load and stand-in lag: cause found, fix tried, not placed
==============================================================

Cause of the stand-in offset
----------------------------

Three runs at ss, 1.6 GHz, schematic, wire = 1, with the taps of code 208 (odd tap 13 with all sixteen legs, even tap 14), split the difference between the line in the whole IP and in its bench (see the note on the lock point of the settling run against the whole IP):

===================================================================  ===============  ===============
Run                                                                  line_in to       line_in to
                                                                     line_out, rise   line_out, fall
===================================================================  ===============  ===============
bench/line_taps.sp, 4-fin inverter as the load                       396.93 ps        385.71 ps
a copy of the whole IP with the codes held by sources                401.32 ps        389.00 ps
the line alone, line_in replayed from that copy, 1-fin load          395.11 ps        383.78 ps
bench/line_taps.sp with the duty adjuster itself as the load         401.17 ps        389.00 ps
===================================================================  ===============  ===============

In the replayed run the taps, ev and od come within 0.26 ps of the whole IP, and the difference sits in the interpolator's output inverter: mix to out takes 13.0 ps in the IP against 7.4 ps.
The adjuster's input drives its input inverter, the set stage of the falling ramp and the reset stage of the rising ramp, ten fins of gate and three wires, so the bench's 4-fin inverter ran the interpolator 4.2 ps fast at ss.
The stand-in also runs behind its own fit: in the probes of the clean-clone CI run of commit 22f9773, line_in to line_out at the bench's taps exceeded the fit by 2.0 to 3.0 ps rising and 2.1 to 2.6 ps falling at every corner (the input bridge reads line_in at the first time point past vdd/2, and the co-simulation adds 1 ps).
The loaded interpolator's 20 to 80% edges are 12.5 ps rising and 10.2 ps falling at ss, against the stand-in's fixed 15 ps ramp.
The decks of these runs were made for the purpose and are not kept.

Fix tried
---------

* bench/line_taps.sp loaded the interpolator with the duty adjuster, its bias and the DAC at code 32, with the pump outputs held at 0.35 V, named vdd in its presets, and printed the output's 20 to 80% times; the line bench's netlist list in signoff/strobe_dll.toml then needs bias, dcc_adj and dcc_dac.
* bench/loop ramped the stand-in's output over those times divided by 0.6, measured the stand-in's delay in the probe at the bench's taps, and took that lag out of the settling run's fit and plan (``loopcheck fit`` and ``plan`` with ``--stand-in``, with unit tests).
* The bridges into the logic had in_low equal to in_high, with no unknown band.
* The settling run named vdd (see the note on the duty adjuster after a static line output).
* step_agree_pct ended the step response at the first decision that points back (see the note on step agreement read past the turn).

Results
-------

Outside sign-off, ``bash bench/loop ss 1.6e9`` then locked with the whole-IP run in its own dither from its first update (204 and 205, fb - ref +0.06 and -0.98 ps), 0.42 ps, and step_agree_pct 0.28, in 1,762 CPU s against 2,295 s before; ``bash bench/loop tt 1.2e9`` locked with 0.40 ps; ``WIRE=2 bash bench/blocks ss`` gave the same model figures as before.

In a clean-clone CI run of the whole change, all six loop runs locked (phase error 0.40 and 0.64 ps at tt, 0.75 and 0.42 ps at ss, 1.17 and 1.37 ps at ff; step_agree_pct 0.20 to 0.28), and the line, blocks, dcc, duty, tapchange, power and logic rows held. But the whole-IP runs at the other five corners and frequencies still walked two to three codes down first (ss, 1.2 GHz from 112 to 109, against six codes before), so the whole IP there reads late at the settled code, and the stand-in now runs ahead of it by two to three codes; before the change it ran ahead at ss and about matched at tt and ff, so at tt and ff the lag taken out seems larger than what the heavier load added; only ss, 1.6 GHz started in its own dither. The cause of that remainder is not traced.
The standby bench failed in three of its twelve runs: at ff, 1.2 GHz (wire = 1) its line_rest run stopped with "timestep too small" at 190 ps on a node inside the first line cell, at the lock code that the new fit planned; and at ff, 1.6 GHz (wire = 1) and tt, 1.6 GHz (wire = 2) the bench stopped because the logic left standby or moved the code. The other nine gave 0.43 to 1.02 ps. An earlier run of the line_rest deck with gear integration instead of trap passed at a code where trap failed, within 2.1 mV, and was not placed.

The change is therefore not placed. It is kept on the branch stand-in-fix of this repository, commits 7199b85 to ce7db63.
