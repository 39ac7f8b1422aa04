Standby bench with threshold offsets
====================================

`STANDBY_SEED=N bash bench/standby tt 1.6e9` for seeds 1, 2 and 3, outside CI, schematic, wire = 1, on the level-shift adjuster with its run latch and the bias block rebuilt for matching, with the standby bench that reads the exit against the pins (commit a0f0d9a). Every device of the duty corrector, bias, output buffers, standby gate and its twin carries a threshold offset of sigma 30 mV / sqrt(nfin).

The shift is each output rising edge from the fourth cycle after stby falls, after the pins' crossing, less the twin's edge after the pins in the same deck run without standby and less half an interpolator step. output_twin_ps is the output's rising edge less the twin's in the run without standby, judged against the replica path's share of the phase error budget, 1 ps at wire = 1.

====  ====  ====  ================  ===============  ===================  ==============
Seed  Code  DAC   phase shift (ps)  output less twin  duty after exit (%)  rows
====  ====  ====  ================  ===============  ===================  ==============
1     390   25    +0.69             +1.16 ps         49.50 to 49.52       fail
2     390   30    +0.38             +0.85 ps         50.04 to 50.05       met
3     390   26    -0.77             -0.31 ps         48.61 to 48.63       met
====  ====  ====  ================  ===============  ===================  ==============

Seed 1 misses: the output runs 1.16 ps behind its twin, beyond the 1 ps bound, so the bench prints half a period as the shift and 0 and 100% as the duty, and every row of that case fails; its measured shift, 0.69 ps, and duty, 49.50 to 49.52%, are within their limits.
The output and its twin differ in their own devices (standby gate against its twin, output buffer against the replica buffer), and with offsets of sigma 30 mV / sqrt(nfin) those devices move the two edges apart by about 0.6 ps rms over these three seeds, against a nominal 0.52 ps at tt.
The bound is the budget's share of the replica path, and the twin and the replica buffer are not sized for it under mismatch: that stays open in signoff/pending (standby_twin_mismatch).

Without offsets the same bench gave a shift of 0.06 ps, output less twin 0.52 ps and duty 50.69 to 50.70% at tt, 1.6 GHz, and 0.40 ps, 0.98 ps and 48.35 to 48.40% at ss, 1.6 GHz (runs of the same commit, outside signoff).
Each seed's run took 945 to 1,011 CPU s, of which the exit run and the run without standby took 326 to 383 s each.

The record before this one was made with the bench that read the shift against the run's own last output edge and with the bias block as committed before its rebuild: 0.90, 0.92 and 0.93 ps and 48.16 to 50.32% on the same three seeds.

With the exit run and the run without standby on the line cut after the selected taps (commit c34f381, the same command for seeds 1 and 2), the seeds gave the same codes (390, DAC 25 and 30), output less twin 1.158 and 0.850 ps, and for seed 2 a shift of 0.385 ps and duty 50.04 to 50.05%; seed 1 fails the twin bound as before. Each run took 631 to 651 CPU s. Seed 3 was not run with the cut line.
