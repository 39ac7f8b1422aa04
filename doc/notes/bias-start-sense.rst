Start from the zero-current state
=================================

In the first rebuild of the bias the start-up sense watched the gate of the core's Vgs device, as in the earlier block.
From the zero-current state the kick raised the core within 5 ns and the sense released it, but the follower's node, with the gates of every pmos copy on it, came down slowly and held the copies off, so nbias was within 2% of its final value only after 17.3 ns at tt.
Watching nbias instead kept the kick on until the output was up and gave 13.3 ns at tt and 17.2 ns at ss, -40 C, still slower than the earlier block, which settled within 15 ns of power-up.

The block as placed keeps the sense on nbias, and its follower's node carries nmos gates only.
From the zero-current state it settles within 2% after 4.6 to 8.8 ns over the corners and crossings (bench/bias.sp, third copy).
