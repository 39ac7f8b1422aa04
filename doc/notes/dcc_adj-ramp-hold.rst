Ramp hold before the rising edge in dcc_adj
===========================================

The first version restored the ramp to vdd only through the keeper and the 2-fin input switch in series, with a time constant of about 50 ps.
At low codes the trip comes late in the low phase, so the ramp had not reached vdd when the input rose, and the rising edge at the output moved by up to 65 ps over the code range.
A direct 2-fin hold device from vdd to the ramp, gated by the trip inverter output, now brings the ramp to the rail within a few picoseconds of the trip.
The 4-fin reset device overrides it when the input rises.
The rising edge then moves by under 2 ps over both controls at 1.6 GHz and 50% duty.
Note that the trip must still come before the input rises, which limits the longest falling delay to the input low time less about 40 ps.
