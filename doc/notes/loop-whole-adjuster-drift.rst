Whole-IP run drifts with the level-shift adjuster
=================================================

In the clean-clone CI run of 7743b04 the loop bench's whole-IP run failed lock at tt (1.2 and 1.6 GHz) and at ss (1.2 and 1.6 GHz), while ff locked at both frequencies and every settling run set and held its lock flag.
At tt, 1.6 GHz the settling run dithered over 172 and 173 with DAC code 29, but in the whole-IP run fb - ref moved from -1.25 to -2.02 and -2.83 ps over three updates while the code went 173, 172, 171, 172, so the second update was judged of the wrong sign.
The output duty (50.20 to 50.17%) and the pump differential (6.4 to 7.0 mV) stayed steady, so the drift is on the rising edge.
Cause, not yet traced: a node of the new adjuster that the whole-IP run's presets do not hold at time zero, for example ref_level, cm_ref or tail_ref, or one whose .ic does not take, settles over tens of nanoseconds and moves the rising ramp.
Next step: print the adjuster's levels in the whole-IP run against the settling run's end, and preset them or shorten their settling.
