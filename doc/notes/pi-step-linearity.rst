Step linearity of the interpolator
==================================

The interpolator steps are not equal. While the later input has not yet
switched, its legs still drive the mixing node the other way, so the first
legs moved onto the later input change the delay more than the last ones. With
the selector outputs driven by inverters of 6 and 5 fins, the steps ran from
0.82 to 1.28 ps at ss and from 0.42 to 0.79 ps at ff (-40 C), so the smallest
step at ff fell below 0.5 ps.

Slower edges on ev and od spread the legs' currents over the separation of
the two inputs and even out the steps. With output inverters of 3 and 2 fins
the steps run from 0.90 to 1.28 ps at ss and from 0.50 to 0.76 ps at ff. A
designed capacitor of 2 fF on the mixing node helped at ff but made the
largest step at ss 1.40 ps, so it was not kept. Both ends remain close to their
limits. The largest step grows with the cell delay, so a slower cell at ss
(doubled wire loads, for example) will take it above 1.3 ps.
