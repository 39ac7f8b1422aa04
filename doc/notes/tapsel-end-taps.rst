Selector skew at the end taps
=============================

With the first and last taps included, the selector delay spread over 1.70 ps at tt against the 1 ps budget, while the inner taps that were measured (1, 32, 33 and 63) agreed within 0.1 ps.
Most of the spread came from the edges that reach t0 and t64.
The testbench drove t0 from an inverter of 3 fins, so t0 had 8.9 ps rising and 7.5 ps falling edges (20 to 80%) against 5.8 ps on the inner taps, and the tap 0 path was 1.3 ps slow.
No cell followed t64, so its edges were 5.2 ps and its path was 0.4 ps (rising) to 1.1 ps (falling) fast.

A dummy cell in dline now loads t64 like every other tap, which brings its edges to 5.8 ps.
The line testbenches drive t0 through the 7 and 4 fin output stage of the gate block, which drives t0 in the core.
The spread is then 0.75 ps at tt, 1.08 ps at ss and 0.50 ps at ff.

Two end paths still stand out.
The falling edge through t64 is 0.7 ps (tt) and 1.0 ps (ss) early although its edge now matches the inner taps, so the rest of the cause lies in the chain of gates with tied inputs that carries the 33rd leaf.
Its idle inputs sit on the rails, while those of every other path are gate outputs behind a wire, which is the likely difference but has not been confirmed.
The rising edge through t0 is 0.5 ps (tt) and 0.7 ps (ss) early, because the rvt output stage of the gate block gives t0 a 4.7 ps rising edge against 5.8 ps on a cell output.
That stage belongs to the gate block and is sized for equal rise and fall delay.
Taps 1, 32, 33 and 63 agree within 0.2 ps at every corner, and both end taps lie outside the search window (cells 6 to 58), so no lock point uses them.
The ss figure remains 0.08 ps over the budget.
