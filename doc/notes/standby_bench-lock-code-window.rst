Lock code below the search window
=================================

The standby testbench takes its lock code from ``loopcheck plan``, as the loop bench does.
In the first runs at wire = 1 the plan still searched from cell 0, while dll_ctrl starts its coarse search at cell 6 (position 96).
The planned code was then below position 96 in three of the six cases: 4 with inv 1 at tt, 1.2 GHz, 65 with inv 0 at ss, 1.6 GHz and 13 with inv 1 at ff, 1.6 GHz.
The logic would lock half a period of line delay higher, with the other inversion.
The exit does not depend on the code, but the line's own duty distortion does and it sets the dac code, so these cases tested a shorter line than the loop uses.

The plan now reads the inversion at cell 6 and searches the logic's window.
The three cases were rerun with it.

=============  ===========  =================  =================
Case           Code, inv    Shift (ps)         Duty (%)
=============  ===========  =================  =================
tt, 1.2 GHz    508, 0       0.46 to 0.45       50.16 to 49.70
ss, 1.6 GHz    350, 1       0.51 to 0.51       49.73 to 49.94
ff, 1.6 GHz    500, 0       0.27 to 0.30       49.96 to 49.74
=============  ===========  =================  =================
