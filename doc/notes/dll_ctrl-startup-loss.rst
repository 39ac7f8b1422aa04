Loss of reference flagged at start-up
=====================================

In the first full run of the logic bench, 79 of the 486 runs from reset restarted the search 53 to 64 input cycles after rst_n was released, and STATUS then showed the sticky loss flag although the reference never stopped.
The runs were at 1.2 GHz (64) and 1.4 GHz (15), none at 1.6 GHz, and which runs were hit depended on the seeded phases of reg_clk and the divider.
Lock still came within 641 cycles, because the restart falls inside the first inversion read.

The quiet counter in the reg_clk domain starts when rrst_n rises, two reg_clk edges after release, and reaches three about 25 to 30 ns after release.
The Gray count of lclk only starts at the third lclk edge after release, and at 150 MHz its first change reaches gray_s3 up to 35 ns after release.
lost_now therefore fires once with the reference present, and the sequencer takes it as a loss outside standby.

The detector is now armed by the first change of the synchronised Gray count after reset, and lost_now needs the armed flag.
With that change the logic bench (bench/logic/run) gives no miss, with the lock from reset within 603 cycles and the lock flag dropped within 7 register cycles of the last reference edge.
