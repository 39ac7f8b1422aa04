Duty loop at the start of the power run
=======================================

The whole-IP run of the power bench starts from the end state of the 6-cycle probe run, and the duty loop has not settled by then.
Over the measured cycles dqs showed 42.0% duty at tt and 40.2% with doubled wire loads, while the settling run of the loop bench needs about 24 cycles to bring the duty from 39% to 49%.
The DAC is held at 32 in both runs, so the pump alone is still pulling the falling edge in.

A run with the probe extended to 32 cycles, where the duty had settled at 49.9%, gave 51.6% duty over the measured cycles and 0.4493 mW against 0.4490 mW at tt.
The state of the duty loop moves analog_mw by under 0.1%, because the charge that the output and replica buffers take from the supply in a cycle does not depend on where the falling edge sits.
The probe therefore stays at 6 cycles, which saves about 100 s of CPU, and the bench prints the duty it saw as dqs_duty_pct.
