Start-up of the Vgs-over-R core
===============================

The first start-up device of the Vgs-over-R core pulled vgs_p to vss while vgs_b was low, in the same way as the start-up of the beta multiplier.
At ss and -40 C the core stayed in a second state with vgs_b at 0.19 V and the output at 19 uA, because the start-up held the drain of the follower nq2 low, so the follower could not raise vgs_b and turn the start-up off.
The start-up device now connects vgs_p to vgs_b, beside the follower.
It can only add current to the resistor, so vgs_b rises until the sense inverter turns it off, and if it stays partly on it only shares the follower current.
