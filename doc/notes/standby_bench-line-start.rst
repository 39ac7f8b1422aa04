Start state of the line in the standby testbench
================================================

The exit run starts with uic, and a line left at 0 V on every node rings from end to end for about a line delay before it holds a level.
The first plan was to preset the line from an operating point of dll_line alone, with its input and selects held at the levels of the first time point.
That operating point failed gmin stepping and source stepping, and the transient operating point that ngspice then tried had not finished after two minutes at tt.

The line now runs alone from uic for 2.5 ns with its input and selects held, at a 5 ps step because only the levels at the end are kept.
This takes about 9 s of CPU at tt.
Its node voltages preset the line of the exit run, so the first pin edge enters a line that is already at rest.

Line at rest with trap
----------------------

With the bias block of the third duty-mismatch attempt (see the note on adjuster sizing against threshold mismatch) the plan at tt, 1.6 GHz moved to code 110, and the line-at-rest run, which starts the line alone from uic with its input static, stopped at 99.8 ps on a too small time step at the first cell's output (trap integration, 5 ps step).
Nothing in that run depends on the bias, so the failure depended on the select codes and the integration method.
With gear at the same step it ran through in 13 s, against 60 s with trap at a 1 ps step, and the two final states agree within 2.1 mV on every node (copies of that run's line_rest folder).
The run keeps trap until the lock code of the testbench changes, because the failure was seen only at that code.
