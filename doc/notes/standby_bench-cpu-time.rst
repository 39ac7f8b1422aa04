CPU time of the standby testbench
=================================

The plan allows the standby testbench 3.5 to 4.7 CPU minutes a run of ten input cycles.
The exit run has 1,706 transistors against the 1,550 of the plan, because the receiver, the inversion gate, the twin gate and the stby input buffer are on transistors as well.
At wire = 1 it took 245 to 262 s at 1.6 GHz and 277 to 323 s at 1.2 GHz, so tt and ff at 1.2 GHz are up to 41 s over the line.

The runs that find the lock code and the dac code come on top of that, because the testbench shares no results with the loop and duty testbenches.
They took 152 to 199 s a case: line_taps 65 to 74 s, pi_steps 29 to 38 s, the dac sweep 28 to 40 s, the probe 29 to 35 s and the line at rest 9 to 12 s.
A whole case therefore takes 414 to 522 s.

No shortening has been tried yet.
Running line_taps and pi_steps at 1.6 GHz for both frequencies would save about 15 s at 1.2 GHz, since their tap and interpolator delays agree within 0.1 ps.
The dac sweep could use three codes around the middle once the span it must cover is known at every corner.
