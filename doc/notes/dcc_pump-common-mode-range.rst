Common-mode range under mismatch
================================

In the first mismatch runs of the chopped pump, one seed at tt (seed 1) lost its common mode.
Both outputs fell to 83 mV within 5 ns of release, the gain fell to a quarter and the offset read 2.3%.
The common-mode pairs could raise the load current to at most twice its nominal value, while a 1-fin tail at 2.5 uA (gm/ID about 20 /V) has a current mismatch of about 60% rms, so the tails could outrun the loads.

Each tail is now two 2-fin devices in series, which halves its threshold spread at about the same current.
The common-mode tails carry four times the load current, so the loop can still balance tails and loads that mismatch pulls apart by a factor of two.
The pairs then rest unbalanced by about 50 mV, and the reference divider is set to 0.425 vdd to bring the common mode back to about 0.34 V.
