Lock point of the settling run against the whole IP
===================================================

The whole-IP run starts at the code where the settling run ends, but on transistors the loop does not dither there.
At tt, 1.6 GHz the settling run dithers over 227 to 229, and the whole IP reads late at 227 (fb 0.19 ps early of ref, which is inside the detector's flip region) and settles to 226 and 227.
At tt, 1.2 GHz the settling run dithers over 479 and 480, and the whole IP reads late down to 478 and early at 477, so it needs three updates to reach its own lock point.
All figures are schematic, from ``bash bench/loop tt 1.6e9`` and ``bash bench/loop tt 1.2e9`` at wire = 1.

Part of the difference is the load on the line input.
In the settling deck the gate drives only the bridge into the behavioural line, so ref to line_in takes 26.55 ps, against 27.63 ps in the whole IP, where the gate drives the first cell and the selector's tap 0.
The stand-in therefore starts its delay about 1.1 ps early, which is more than one fine step at tt.
The rest has not been split, but the fit takes its selector delay at taps 32 and 33 only, and the stand-in's input bridge adds up to one time step (see the note on the three-code dither).

With four updates the whole-IP run shows a dither of its own only when its lock point is within one code of the settled code.
The fix is to load line_in in the settling deck with a copy of the line's input stage and to fit the stand-in with the selectors at the planned lock taps, so that the whole-IP run starts at its own lock point and three updates (18 cycles) are enough.
Neither is done yet.

At ss, 1.2 GHz the whole-IP run of the committed bench (six updates) never turned: the settling run dithered over 115 and 116, and the whole IP read late at 115 with fb 3.58 ps after ref, then walked down one code an update to 110, where fb was 0.18 ps early, and the run ended (``bash bench/loop ss 1.2e9``, schematic, wire = 1, build/s10/loop_ss_1.2).
The last sign-off run failed lock and phase_error at that corner for the same reason.

Two changes follow.
The settling deck now loads the gate with the line's input stage, the first two coarse cells and the even selector's leaf of tap 0, which is the first of the two fixes named above.
The whole-IP run no longer has a fixed length: the logic raises a done signal once the run has turned at its third update or later, the deck stops on it, and it runs ten updates at most.
A run that must walk to its own lock point pays for the walk, and one that starts in its own dither stops after 18 to 20 cycles.
The fit of the stand-in at the planned lock taps is still not done.

Split at ss, 1.6 GHz
--------------------

In ``bash bench/loop ss 1.6e9`` (build/loop/ss_1.6e9, schematic, wire = 1) the settling run dithered over 207 and 208, and the whole-IP run read late at 208 with fb 2.87 ps after ref, walked down one code an update to 204 and turned there.
At code 208 fb came 0.7 ps after ref in the settling run and 2.8 ps after it in the whole-IP run.
A copy of the whole-IP deck, stopped at 4.4 ns and saving line_in, line_out and dqs, splits the difference by segment at code 208 (mean over five edges against six in the settling run).

===================  ==============  ===============  ==============
Segment              Settling run    Whole IP         Difference
===================  ==============  ===============  ==============
ref to line_in       351.58 ps       350.88 ps        -0.70 ps
line_in to line_out  399.30 ps       401.37 ps        +2.07 ps
line_out to dqs      468.59 ps       469.71 ps        +1.12 ps
===================  ==============  ===============  ==============

These are rising edges; the falling edges differ by -0.74, +0.75 and +4.59 ps.
The stand-in itself was checked against line_taps.sp at the lock taps, with the same corner and frequency: the selector and interpolator delay past the tap is 169.89 ps at even tap 14 and 169.74 ps fully on odd tap 13, against 169.92 ps at tap 32, and the fit predicts the transistor line at code 208 within 0.4 ps (the stand-in being the slower).
So the stand-in matches the line bench, but the line in the whole IP runs about 2 ps slower than in that bench at the same code, and the adjuster after it about 1 ps slower than when driven by the stand-in.
The bench's line load (a 4-fin inverter) is lighter than the adjuster input (10 fins of gate), and the bench leaves out the 0.15 fF wires on the selector outputs, but together these account for well under 1 ps.
The rest has not been traced.

At ss, 1.2 GHz, with a probe of 16 cycles that names vdd and one ignored update (a change not yet placed, see the note on the duty adjuster after a static line output), ``bash bench/loop ss 1.2e9`` (schematic, wire = 1) gave a settling dither over 114 and 115, and the whole-IP run walked from 115 down to 109 and turned there at its eighth update, with a phase error of -0.75 ps over 109 and 110.
Ten updates left two to spare.
That run took 2,649 CPU seconds of the bench's 4,631, so until the offset is traced the walk costs more CPU than the settling run.

Cause: the interpolator's load, and the stand-in's own lag
-----------------------------------------------------------

Three runs at ss, 1.6 GHz, schematic, wire = 1, with the taps of code 208 (odd tap 13 with all sixteen legs, even tap 14) split the difference of the line:

===================================================================  ===============  ===============
Run                                                                  line_in to       line_in to
                                                                     line_out, rise   line_out, fall
===================================================================  ===============  ===============
bench/line_taps.sp as it was, 4-fin inverter as the load             396.93 ps        385.71 ps
a copy of the whole IP with the codes held by sources                401.32 ps        389.00 ps
the line alone, line_in replayed from that copy, 1-fin load          395.11 ps        383.78 ps
bench/line_taps.sp with the duty adjuster itself as the load         401.17 ps        389.00 ps
===================================================================  ===============  ===============

In the replayed run the taps, ev and od come within 0.26 ps of the whole IP, and the whole difference sits in the interpolator's output inverter: mix to out takes 13.0 ps in the IP against 7.4 ps.
The adjuster's input is not one inverter: it drives its input inverter, the set stage of the falling ramp and the reset stage of the rising ramp, ten fins of gate and three wires in all, and the reset stage's 4-fin pmos swings its drain.
The line bench's 4-fin inverter was lighter, so every fit made from it ran the interpolator about 4 ps fast at ss.

The stand-in also runs behind its own fit.
In the probes of the last clean-clone CI run, line_in to line_out at the bench's taps exceeded the fit by 2.0 to 3.0 ps rising and 2.1 to 2.6 ps falling at every corner: the input bridge reads line_in at the first time point past vdd/2, and the co-simulation adds its 1 ps output delay.
The two errors have opposite signs, so at ff and tt they nearly cancelled, and at ss the load won by about 2 ps, which is the walk of four to six codes seen there.
The stand-in's output also ramped over a fixed 15 ps, while the loaded interpolator's 20 to 80% edge is 12.5 ps rising and 10.2 ps falling at ss, which is part of the 1.1 ps seen from line_out to dqs.

Fix, in the bench only, since the IP itself was right:

* bench/line_taps.sp loads the interpolator with the duty adjuster as connected in dll_core, with its bias block, the DAC at code 32 and the pump outputs held at 0.35 V, and prints the output's 20 to 80% times. bench/pi_steps.sp, which gives the interpolator's steps as differences, and bench/tapchange.sp, whose lighter load filters a runt less, keep the 4-fin inverter.
* bench/loop ramps the stand-in's output over the measured 20 to 80% times divided by 0.6.
* bench/loop measures the stand-in's delay in the probe at the bench's taps, and the fit of the settling run and the plan take that lag out (``loopcheck fit`` and ``plan`` with ``--stand-in``; unit tests in meas/test_loop.cpp).
* The logic's input bridges have no unknown band any more, which also removes the cause of the repeated log entry (doc/notes/loop-whole-start-glitch.rst).

With these changes, ``bash bench/loop ss 1.6e9`` (schematic, wire = 1) planned 206 with inv 1 and a stand-in lag of 2.18 ps, the settling run dithered over 204 to 206 and held lock over 204 and 205, and the whole-IP run dithered over 204 and 205 from its first update (fb - ref +0.06 ps at 205 and -0.98 ps at 204), with a phase error of 0.42 ps; its whole-IP run took 518 CPU seconds, against 1,027 s in the last clean-clone CI run, where it walked three codes first.
That run's step_agree_pct was 200, because the settling run's fourth update still read early at ss, 1.6 GHz (see the note on the duty adjuster after a static line output); the settling run now names vdd.

Placed
------

In a clean-clone CI run of that change (commit ce7db63), all six loop runs locked (phase error 0.40 and 0.64 ps at tt, 0.75 and 0.42 ps at ss, 1.17 and 1.37 ps at ff; step_agree_pct 0.20 to 0.28), and every row but standby held; the standby bench stopped in three of its twelve runs, for reasons of its own (see the note on the standby bench at a coarse boundary), which are mended.
With the probes naming vdd as well (see the note on the duty adjuster after a static line output), ``signoff sim signoff/strobe_dll.toml loop --corner C`` for C = tt, ss, ff (schematic, wire = 1) gave the same phase errors within 0.01 ps and step_agree_pct 0.20 to 0.28, at 1,644 to 2,580 CPU s a run against 1,851 to 3,171 s in the clean-clone CI run of commit 22f9773.

The remainder is not traced to a block in this section, but its size is known; its cause, the divider's load on ref, which the settling deck leaves out, is in the note on the divider load in the settling deck.
Only ss, 1.6 GHz started in its own dither (204 and 205).
At the other five the whole IP read late at the settling run's last code and walked down two or three codes before it turned: tt 1.2 GHz from 361 up to 362 and down to 359, tt 1.6 GHz 113 to 110, ss 1.2 GHz 112 to 109, ff 1.2 GHz 705 to 703, ff 1.6 GHz 382 to 379.
So the stand-in now runs one to three codes ahead of the whole IP there, where before the change it ran ahead at ss and about matched at tt and ff; the lag taken out seems larger at tt and ff than what the heavier load added.
The walk costs 230 to 680 CPU s of whole-IP run a case against the run at ss, 1.6 GHz.

Size of the remainder
---------------------

From the runs of that ``signoff sim`` (fb - ref at vdd/2 over the cycles at one code, with ``dllmeas phase`` on the settling run's settle.dat; the whole-IP run's own figures per update):

==============  ======  ===============  ===============  ===========================
Case            Code    Settling run     Whole IP         Detector flips, bench (ps)
==============  ======  ===============  ===============  ===========================
tt, 1.6 GHz     112     -0.02 ps         +0.42 ps, late   +0.135 rising,
                111     -0.59 ps, early  -0.27 ps, late   -0.258 falling
ss, 1.2 GHz     112     +0.25 ps, late   +0.71 ps, late   -0.64 rising,
                111     -0.78 ps, early  -0.18 ps, late   -1.04 falling
                110                      -1.11 ps, late
ff, 1.6 GHz     381     +0.00 ps, early  +0.55 ps, late   +0.74 rising,
                380     -0.70 ps, early  -0.05 ps, late   +0.55 falling
==============  ======  ===============  ===============  ===========================

At the same code, fb in the whole IP comes 0.3 to 0.65 ps after fb in the settling run, under one fine step in every case (at tt, 0.57 ps from 111 to 112 in the settling run).
The walk of two or three codes adds to that the detector's hysteresis, 0.2 to 0.4 ps by the detector bench, since after late reads the whole IP keeps reading late down to the falling flip, and the whole-IP run starts at the top code of the settled dither.
At ff the whole IP also read late at -0.05 ps, 0.6 ps below the bench's falling flip, where the settling run's detector, on the same transistors, read early at +0.00 ps, so part of the difference at ff sits in the detector's own decision and not in fb; that has not been split.

The note on the divider load in the settling deck traces this remainder to the load that the divider puts on ref in the IP. With that load in the settling deck, the settled dithers moved onto the codes where the whole IP had turned, but the change is not placed, because the lock flag then failed at tt, 1.6 GHz for a reason in the logic.
