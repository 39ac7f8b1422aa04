CPU time of the blocks bench
============================

The plan allows the blocks bench about 3 CPU minutes a corner.
The first complete run at tt took 277 s, of which the detector deck (bench/pd.sp) took 138 s and the line and interpolator decks 96 s.
The detector deck swept fb across ref in 0.2 ps steps from -8 to +8 ps, 82 cycles in each direction, and the divider deck runs 34 cycles at each of two frequencies.
Both lengths are fixed inside the decks.

Two changes were tried after that run.
The line and interpolator decks now run at 1.6 GHz instead of 1.2 GHz, which saves 11 s and gives tap and interpolator delays within 0.1 ps of the 1.2 GHz run.
KLU on the detector deck gave the same figures in 131 s against 138 s and was not kept.

The bench then took 265 to 293 s a corner (tt, ss, ff and tt at wire = 2), 85 to 113 s over its line.
With the 1.7 ns line window (see Line window at ss with doubled wire) it took 307 to 340 s at every corner and wire factor, measured while about 10 runs shared the 8 cores.
The detector sweep is the cause, and a sweep of -4 to +4 ps in bench/pd.sp would save about 65 s a corner.

The detector deck now sweeps -4.2 to +4.2 ps in 0.2 ps steps, 42 cycles in each direction.
The widest flip found at any corner is -2.2 ps (ss, wire = 2), inside that range.
Run alone (bench/pd.sp at tt, wire 1, and at ss, wire 2), it gave the same flips within 0.005 ps, the same load edge count and capture window, in 74 and 77 s against 158 s.
The loop bench runs the same deck for the event model's phase-step run, so the saving counts there too.
The sweeps were later shortened to 21 cycles each on the same grid (cpu-cut-block-decks).
