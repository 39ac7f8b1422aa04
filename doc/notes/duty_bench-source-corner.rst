Time steps in the co-simulated duty run
=======================================

The closed duty run at tt, 1.2 GHz and 60% input stopped at 13.85 ns with a time step too small, at the first falling corner of the pulse source after the comparator clock had risen.
The same deck with the logic outputs replaced by fixed sources ran through, also with trtol=1, which ngspice sets when XSPICE devices are present.
Moving the source by 1 ps moved the failure with it, and gear integration, other bridge delays and rshunt did not help.
The cause was not found beyond the coincidence of a source corner with the co-simulation.
The clock source is now a behavioural trapezoid built from tanh edges, with the same 25 ps from 10 to 90% and the same high time, and it has no corners.

With that source some DAC sweeps at 1.6 GHz stalled in the same way on their very last step, wherever the stop time was put, while the same sweep with the pulse source ended normally.
Every run therefore goes on 5 ps past the time it needs.
A stall inside those 5 ps ends the run, the repeated last time point is dropped from its waveform file, and the figure end_stall_s in the run's folder records it.
A stall anywhere else still fails the bench.
