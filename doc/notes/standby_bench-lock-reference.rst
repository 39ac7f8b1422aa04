Lock edge of the standby testbench
==================================

The first exit run at tt, 1.6 GHz took the lock edge from the always-on twin's output in the last input period before stby fell, and gave a worst shift of 0.91 ps.
The twin's delay from line_in was not constant over the run, though.
It grew by 0.37 ps over the two periods before stby fell, while the state preset at the start settled, and by a further 0.44 ps at the edge where the gate opened.
The second step comes from the shared adjuster output, whose load changes when en rises in the standby gate's NAND.
In lock the gate is open, so the twin of a locked loop sits at its later delay and not at its delay in standby.
The output also runs 0.47 ps behind the twin, because dqs carries the pump's sense input and rep_dqs carries the pad network.

The lock edge then became the last output rising edge of the run, moved later by half the interpolator step between the held code and the code above it.
Any error that the exit leaves on every later edge cancels against that edge, and so does any delay on the output's path that the twin lacks (design review, D4).

Reading against the pins
------------------------

Each judged output rising edge is now taken against the rising crossing of ckp and ckn before it, less the lock offset of the same cycle.
The lock offset is the twin's rising edge after the pin crossing in a second run of the same deck without standby: stby is low from the start and the standby gate is preset open, as in lock, and the codes, the logic's preset and every other preset are those of the exit run.
The twin is the path the loop aligns, so the lock offset is where a locked loop puts the twin at the held code.
A constant error after the exit and any delay between the standby gate and the pad that the twin lacks now show in full.

Half the interpolator step is added to the lock offset, as before.
In standby the code is the lower one of the dither and the dither spends equal time on both codes, so the middle of the dither lies half a step later.
The pump is left out, because in lock it rests within the comparator resolution of zero and the adjuster moves only the falling edge.

The deck does not settle within a run, so the lock offset is taken cycle by cycle and not as one figure.
At tt, 1.6 GHz the twin of the run without standby lay 173.65 ps after the pins at its second edge and 177.74 ps at its eleventh, and it still moved by 0.03 ps a period at the end of the exit window (a twelve-period run, build/exp/lockA).
Every run starts with the logic's outputs at 0 V, which the bridges ramp to the preset in the first 22 ps, so the selectors and the DAC bits switch at the start, and the nodes that are not preset start from 0 V.
The adjuster's levels take about ten periods to recover from that start.
Neither a preset of the duty corrector from a settled run of the dac deck nor a preset of every node from the end of an eight-period run of this deck removed the transient, since the bridges start from 0 V again.
The start is the same in both runs, so each cycle of the exit run against the same cycle of the run without standby leaves only what the exit adds.
With the same presets the twin of the exit run lies 0.37 to 0.40 ps ahead of the run without standby while the gate is closed, and within 0.001 ps of it from the edge where the gate opens.

The run without standby therefore covers the cycles that are judged, and stops a tenth of a period after the last judged output edge of the exit run.
A judged edge whose cycle the run without standby does not reach fails the testbench.

Output against the twin
-----------------------

The output's rising edge less the twin's in the run without standby (output_twin_ps) is judged at every judged cycle.
The twin and the replica path after it stand for the output in the loop, so this difference adds to the static phase error of a locked loop.
Its bound is the replica path's share of the phase error budget, 1 ps, or 2 ps with doubled wire loads (doc/blocks.rst, replica mismatch).
Beyond it the testbench prints half an input period as phase_shift_ps, 0% and 100% as the duty figures, and the measured figures with the reason on stderr, so every row of the case fails.
The testbench still prints the twin's movement over the exit against the run without standby (twin_shift_ps), the lock offset at the last judged cycle (lock_offset_ps) and its spread over the judged cycles (lock_spread_ps).
