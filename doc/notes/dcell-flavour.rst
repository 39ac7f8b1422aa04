Threshold flavour of the coarse cell
====================================

The cell must stay below about 20 ps at ss and above 8.5 ps at the fastest
corner. With rvt devices the ratio of ss to ff delay was about 1.95, and a cell
fast enough at ss (20 ps) needed devices so wide that their own gate load on
the previous cell limited the gain: a cell with 3, 4, 6 and 8 fins still took
15 ps at tt and about 21 ps at ss. The lvt cell with 2 and 3 fins in the first
gate and 5 and 7 fins in the second takes about 13 ps at tt, 17.5 ps at ss and
10 ps at ff (-40 C), a ratio of 1.75, which leaves margin at both ends. The
selectors and the interpolator stay on rvt.

At 0.735 V the ff corner is faster at -40 C than at 105 C, so the range is set
by ff cold.
