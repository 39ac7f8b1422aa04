Input skew of the tree gates
============================

In a NAND2 or NOR2 with one series stack, the input next to the output is
faster than the input next to the rail, because the inner node of the stack is
charged or discharged with the output only in the second case. Measured at
the selector's sizes, the difference was 0.3 ps (rising) to 0.7 ps (falling) a
gate at tt and 0.4 ps to 0.9 ps at ss. A binary tree has paths that enter
every level on the fast input and paths that enter every level on the slow
one, so five levels would spread the tap delays by several picoseconds.

Every gate of the tree above the leaves is built from two stacks of opposite
order in parallel, each of half the width. Both inputs then see the same
delay, and the spread between taps comes only from the leaves, which are
identical. The leaves keep a single stack because the select input is static.
