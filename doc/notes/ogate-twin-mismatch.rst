Standby gate and twin under threshold mismatch
==============================================

Without mismatch the gate and its always-on twin are the same circuit on the same input, so their delays agree to within 0.01 ps at every corner.
With a threshold offset of sigma 30 mV / sqrt(nfin) drawn for every device of both gates (six fixed seeds, tt, 1.6 GHz, bench/ogate.sp with seed=1 to 6), the twin's delay differed from the gate's by 0.47 ps rms on the rising edge and 0.32 ps rms on the falling edge.
The largest difference was 0.93 ps on a rising edge.
The rise-minus-fall difference of the gate itself ranged from -0.31 to +1.15 ps.

The detector times the rising edge, so the rising-edge figure adds to the static phase error as an offset between the output and the replica path.
It is not in the phase error budget, which allows 1 ps for the whole replica path.
Halving it would need four times the fins on the through path, and so four times the gate's load on the adjuster output.
The rise-minus-fall difference of the gate lies inside the duty loop, which senses dqs, so the loop corrects it.
These runs are not part of the corner runs of the testbench.
