Standby bench with extra delay in the standby path
==================================================

Run: tests/faults/standby_delay.patch (a deliberate test bug: a 23 kohm resistor between the standby gate and the output buffer, which the twin's path lacks) applied to a copy of commit a0f0d9a, then ``bash bench/standby tt 1.6e9``, outside CI (schematic, wire = 1).

The bench measured a shift of +9.91 ps against the pins and the output 10.37 ps behind its twin in the run without standby, beyond the 1 ps bound, so it printed half a period as phase_shift_ps and 0 and 100% as the duty figures: standby_phase (6 ps) and both duty rows fail. Without the patch the same bench gave 0.06 ps and 0.52 ps (doc/runs/standby_mismatch.rst). Read against the run's own last output edge, as before, the constant 10 ps would have cancelled. The run took 955 CPU s.
