Step agreement read past the turn
=================================

In the clean-clone CI run of commit cec592a, the loop bench at tt, 1.6 GHz gave step_agree_pct = 61.5 against the row's 20%, while the other five runs gave 0.20 to 0.28.
The settling run walked from 116 down one code an update, read late at 112 and early at 111, and turned there.
The event model walked the same way at the same times but read early at 112, one code sooner; its decision there is 0.05 ps from zero by the plan, and the settling run's fb sat on the other side of it.
112 is a coarse boundary (tap 7 with all sixteen legs), and after the walk down the freed even selector had moved to tap 6. The early decision asked for 113, which needs the even selector at tap 8, so no leg moved, and the freed selector moved up on the falling lclk edge; the next decision read late and asked for 111, which needs it at tap 6 again. With decisions alternating, the code stayed at 112 for eight updates, until two late decisions came in a row and it moved to 111.
The logic behaves so by design (the weight moves only onto a selector already on the tap beside it), and the phase error there is that of code 112.

The measurement took the first turn from the codes: it ended the walk at the first code that moved back, so the model's eight held updates counted as part of its walk, and its slew came out 5 codes over 13 updates instead of 4 over 4.
The figure is meant to compare the dead time and the slew of the step response, not the dither after it, and the README says so.
Fix: the walk ends at the first update whose decision points back, from either run's log (the settling run's late column, and the model's), so held codes after the turn are left out.
The unit tests in meas/test_loop.cpp add this case, a model that turns one code sooner and holds at a boundary for eight updates, which now gives a slew of -1 over 4 updates; the cases with twice the step size, half of it, and one update more or less of latency still fail the 20% bound.
Read again with the new rule, the six settling and model logs of that CI run give 0.20 to 0.28, and those of the run before it the same figures as before (``loopcheck agree`` on the saved logs).
