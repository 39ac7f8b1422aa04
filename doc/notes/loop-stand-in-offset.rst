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

The cause was found later, and a fix was tried and not placed: see the note on the line load and the stand-in lag.
