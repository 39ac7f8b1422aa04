Lock edge of the standby testbench
==================================

The first exit run at tt, 1.6 GHz took the lock edge from the always-on twin's output in the last input period before stby fell, and gave a worst shift of 0.91 ps.
The twin's delay from line_in was not constant over the run, though.
It grew by 0.37 ps over the two periods before stby fell, while the state preset at the start settled, and by a further 0.44 ps at the edge where the gate opened.
The second step comes from the shared adjuster output, whose load changes when en rises in the standby gate's NAND.
In lock the gate is open, so the twin of a locked loop sits at its later delay and not at its delay in standby.
The output also runs 0.47 ps behind the twin, because dqs carries the pump's sense input and rep_dqs carries the pad network.

The lock edge is now the last output rising edge of the run, moved later by half the interpolator step between the held code and the code above it.
At that edge the gate is open, the line and adjuster have settled, and the code is the lower one of the dither, so it differs from lock only in the held code and in the equalised pump.
The half step covers the code, since the dither spends equal time on both codes.
The pump is left out, because in lock it rests within the comparator resolution of zero and the adjuster moves only the falling edge.
With this reference the worst shift of the same run is 0.50 ps.
The testbench still prints the twin's movement over the exit (twin_shift_ps) and the output's offset against the twin (output_twin_ps).
