Output resistance of dcc_pump
=============================

The steering device that is on works in triode, so each output sees the tail and load devices directly.
The differential output resistance is about 550 kOhm, which makes the integrator leak with a time constant of about 28 cycles at 32 fF.
With the DAC code fixed, the analog loop alone therefore leaves a residual error of about a fifth of the input duty error (47.6% for a 40% input at 1.6 GHz and code 32).
In the hybrid loop the counter moves the DAC until vp - vn is zero, and the pump output is zero only at 50% sensed duty, so the leak does not set the final error.
The offset at zero differential does, and is kept below 0.5%.
