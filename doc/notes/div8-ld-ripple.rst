Ripple states on ld
===================

The divider is a ripple counter, so each stage output settles one stage delay after the one below it.
Two transitions pass through the count 4 pattern on their way, the edge from count 5 to 6 (s0 rises before s1 falls) and the wrap from 7 to 0 (s0 and s1 rise before s2 does).
With s0, s1 and s2 decoded directly, ld showed a full-swing pulse of about 25 ps just after every wrap edge, which is also the lclk edge, and a partial pulse of up to 290 mV after the edge that starts count 6 (ff).
The load flop in pd ignored both, because its master latch is closed while ref is high, but a clock-gated flop on ld would have loaded at the lclk edge.

The decode now takes s0 through two inverters with 4 fF on the node between them.
This delay must exceed the delay of the second and third stages at every corner, so that s0 arrives at the decode only after s1 and s2 have settled, and no ripple state then matches count 4.
The same delay lengthens the hold of ld past the loading edge to about 116 ps at tt.
The div8 testbench prints the largest excursion of ld after the edges that start counts 6 and 0 as ld_glitch_mv.
