Line window at ss with doubled wire
===================================

The blocks bench failed at ss with wire = 2 because line_taps found no second falling edge at taps 56 to 64.
Each failed measure kept its previous value, so the deck still printed a number for every tap, and only the error search of the log stopped the run.
The deck simulates 1.4 ns (tline) past the second falling input edge, while the line at ss with doubled wire is 1.54 ns from t0 to t64.
The bench now runs the deck with a 1.7 ns window.
The runs at tt, ss and ff with wire = 1 and at tt and ff with wire = 2 had passed, because their lines are shorter than 1.4 ns.
