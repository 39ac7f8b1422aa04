Tap edges taken by count in the line_taps deck
==============================================

With the planted tap wire fault (every coarse cell fast), the line bench stopped without a figure at ff: ``tapmeas`` read tap 58 before tap 6 and the high end of the range 108 ps before its reference edge.
The deck took each tap's edge as its second crossing from 60 ps, and the high end of the range from the second crossing of tap 58.
After the uic start some taps cross once before the first input edge arrives, so the second crossing of those taps is the first period's edge, not the second's.
On the design as built the counts happened to line up, so no figure showed it.

The deck now takes each tap's edge as the first crossing after the edge of the tap before it, starting from the second t0 edge, and the ends of the range from t0's edge plus that tap delay.
On the design the line bench at ff gives the same figures as before (range_overlap_cells 2.03), and the faulted copy gives -13.4 cells, a figure that fails line_range.
Runs: ``bash bench/line ff`` on the design and on a copy with tests/faults/tap_wire.patch applied, schematic, wire = 1.
