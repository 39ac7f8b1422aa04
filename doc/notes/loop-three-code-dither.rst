Three-code dither in the settling run
=====================================

The settling run at tt, 1.6 GHz dithers over three codes (227 to 229, two steps up and then two down) where a two-code limit cycle was expected.
The figures below are schematic, from ``bash bench/loop tt 1.6e9`` at wire = 1.
Each is the mean of fb against ref over the cycles that a code was held, from update 5 on.

=====  ===================  ==================================
Code   fb - ref (ps)        Decision at the next update
=====  ===================  ==================================
227    -0.74 to -0.84       early, every time
228    -0.03 to +0.13       late three times, early twice
229    +0.89 to +1.02       late, every time
=====  ===================  ==================================

Code 228 sits within 0.2 ps of the detector's flip point (-0.06 ps in the pd testbench), while the feedback edge moves by up to 0.9 ps from one cycle to the next at a fixed code.
The detector samples one of those cycles, so the decision at 228 goes either way and the loop visits both neighbours.

The spread comes from the behavioural line, not from the loop.
The stand-in receives its input edge through an adc_bridge, which reports a crossing at the next point of the analog solution and does not interpolate it, so its output carries up to one 1 ps time step of timing error.
With the codes held (probe deck, 16 cycles) its delay stays within 0.03 ps, because the time points fall at the same place in every cycle.
A source that only adds breakpoints off the clock grid makes the same delay jump by up to 0.56 ps.
In the settling run the logic outputs change at every update and move the time points in the same way.

The DAC step and a stale decision were ruled out.
The DAC step from 31 to 30 moved fb - ref at code 228 by +0.07 ps, which is a tenth of a fine step.
Every decision at 227 and 229 reflects the code applied at the update before, so no decision is one update old.

Three codes are therefore expected whenever a code lies closer to the flip point than the timing error of the edge.
The quantisation term of the phase error budget still holds for the mean over whole dither periods.
If the middle code is off the flip point by d and reads late with probability p, the outer codes are visited p/2 and (1 - p)/2 of the time, and the mean error is d + s (1 - 2p) / 2 for a fine step s.
A detector that reads late more often than not when d is positive keeps this mean within s/2 of the flip point, the same bound as for two codes.
The peak error grows from half a step to one step (0.65 to 0.94 ps at tt), which the 6 ps limit does not see because it applies to the mean.

On transistors the line has no bridge, and the whole-IP run at tt, 1.6 GHz dithers over two codes (226 and 227), with fb 1.04 ps early at 226 and 0.19 to 0.20 ps early at 227.
A three-code dither would have a period of four updates, which the whole-IP run is too short to average.
The stand-in could take its input through an analog crossing detector instead of the adc_bridge to remove the spread, which is not done because the phase error is taken from the whole-IP run.
