Step agreement read past the turn
=================================

In a clean-clone CI run of the changed stand-in (see the note on the line load and the stand-in lag), the loop bench at tt, 1.6 GHz gave step_agree_pct = 61.5 against the row's 20%, while the other five runs gave 0.20 to 0.28.
The settling run walked from 116 down one code an update, read late at 112 and early at 111, and turned there.
The event model walked the same way at the same times but read early at 112, one code sooner; by the plan its decision there is 0.05 ps from zero.
112 is a coarse boundary (tap 7 with all sixteen legs), and after the walk down the freed even selector had moved to tap 6. The early decision asked for 113, which needs the even selector at tap 8, so no leg moved, and the freed selector moved up on the falling lclk edge; the next decision read late and asked for 111, which needs it at tap 6 again. With decisions alternating, the code stayed at 112 for eight updates, until two late decisions came in a row.
The logic behaves so by design (the weight moves only onto a selector already on the tap beside it), and the phase error there is that of code 112.

The measurement takes the first turn from the codes: it ends the walk at the first code that moves back, so the model's eight held updates counted as part of its walk, and its slew came out 5 codes over 13 updates instead of 4 over 4.
The fix tried ends the walk at the first update whose decision points back, from the late column of either log; with it the six logs of that run give 0.20 to 0.28, and those of the clean-clone CI run of commit 22f9773 the same figures as before. A unit test adds a model that turns one code sooner and holds at a boundary for eight updates; the cases with twice or half the step size and one update more or less of latency still fail the 20% bound.
It went with the change that is not placed, so meas/loop.cpp still reads the turn from the codes, and a plan whose turn falls on a boundary code can fail model_agree in the same way.
