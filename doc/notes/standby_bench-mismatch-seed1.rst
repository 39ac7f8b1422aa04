Standby exit with threshold mismatch, seed 1
============================================

One run of the standby testbench was made outside CI with a threshold offset of sigma 30 mV / sqrt(nfin) on every device of the exit run (1,808 devices, ``STANDBY_SEED=1 bash bench/standby tt 1.6e9``, build/standby/tt_1.6e9_seed1).
The dac sweep carries the same offsets on the bias, adjuster, DAC, pump, comparator and buffers.

The output duty after the exit was 31.9% at every period, against 49.8% without mismatch.
In the sweep the output high time at code 32 was 113 ps, against 314 ps without mismatch, and it reached only 211 ps at code 16, the end of the sweep.
The 322 ps that the line output needs lies beyond code 0 on that slope, so the dac cannot hold the duty alone with this draw.
In lock the pump would carry the rest, and standby equalises the pump, which drops it.
The phase shift was 0.38 ps, and the output ran 1.96 ps behind the twin.

The cause has not been isolated to one block of the duty corrector path.
The standby row is missed for this draw, and the duty benches with mismatch are the place to find the block.
