Falling edge pulled in by the duty adjuster
===========================================

In the first duty runs of the event model the output duty never came within 2% for 40% input at 1.2 GHz.
The counter walked to code 63 and the pump sat at its limit.

The duty runs have no line figures, so the model placed no delay after the interpolator.
A falling edge that the adjuster pulls in would then land before the event that launched it, and the model held it at that event instead, so the DAC and the pump could widen the pulse but never narrow it.
The delay after the interpolator is now kept longer than the largest pull of the adjuster (its mid-code error, the whole analog range and the larger side of the DAC), adding whole periods where needed so that the phase of the case is kept.
