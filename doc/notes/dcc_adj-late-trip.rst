Falling ramp cut short by the input's rising edge
=================================================

The first dcc_adj charged its falling-edge ramp only while the input was low and reset it on the input's rising edge.
At ss, 1.6 GHz the ramp had not tripped by then for codes below 8, so the output lost its falling edge and the rising edge moved by 36 ps.
Raising the DAC span to about +-130 ps makes this unavoidable with that topology, because the falling delay must then vary by 260 ps over the codes, which is more than the 250 ps low phase of a 60% input at 1.6 GHz.

The adjuster now has two identical ramp cells, one started by each input edge.
Each cell has a run latch that is set when its start input falls and cleared by its own trip, so the ramp keeps charging after the input has risen, and it is reset only once the input is high and the trip is done.
The two trips set and clear an output latch.
The rising cell gets a fixed mid-scale control current instead of the DAC, so the rising delay follows the falling delay at code 32 over the corners and does not depend on the code.

Two conditions replace the old one.
The falling trip must come before the next rising trip, which the testbench prints as adj_ramp_margin_ps.
Each ramp must also trip and be reset within one period, which limits the falling delay at code 0 at ss, 1.6 GHz.
