Replica offset inside the loop
==============================

In lock the detector aligns fb with ref, so the output error at the pins is the difference between the two paths that leave the duty adjuster plus the detector's own offset:

  dqs - pins = (obuf delay - replica obuf delay) - (replica path - receiver path) + (fb - ref)

The replica path runs from rep_dqs through the pad network and the replica receiver to fb, and the receiver path from the pins to ref.
The replica testbench measures only the second term, as -0.18 ps at tt, 1.6 GHz.

Each term was measured at every rising edge of a whole-IP run at tt, 1.6 GHz, started from the settled state (schematic, wire = 1, codes 226 and 227), and of a continuation of the settling run, where the line and divider are behavioural.

==================================  ==============  ================  ==================
Term (ps)                           whole IP        settling run      replica testbench
==================================  ==============  ================  ==================
pins to ref                         25.64           25.14             24.41
rep_dqs to fb                       24.85           24.85             24.23
replica path - receiver path        -0.79           -0.29             -0.18
obuf delay - replica obuf delay     +0.47           +0.47             not measured
fb - ref (mean over the dither)     -0.20           -0.61
dqs - pins                          +1.00           +0.13
==================================  ==============  ================  ==================

The 1.82 ps of the earlier ten-cycle run (output +1.76 ps with fb 0.06 ps early, code 229) is made up as follows.

- 0.56 ps was the start transient, since the two paths differ by 1.26 ps once the run starts in the settled state.
- 0.18 ps is the replica mismatch that the testbench shows.
- 0.61 ps comes from the receiver loads. The real receiver drives the gate, the detector's data inputs and the divider, and is 1.23 ps slower than in the replica testbench, whose inverter loads stand for those inputs. The replica receiver drives only the detector's clock input and is 0.62 ps slower than in the testbench. The divider input alone accounts for 0.50 ps of ref, which is why the settling run, with its behavioural divider, shows less.
- 0.47 ps is the output buffer pair, which no testbench measures. Both buffers are driven by adj_out and carry 50 fF, but dqs also carries the pump's sense input, while rep_dqs carries the pad network.

The block behind the rest is therefore the replica path as loaded in dll_core, not the pad network.
The fix is to load fb and fbb with copies of the inputs that ref and refb drive (gate, detector data and divider), to load rep_dqs with a copy of the pump's sense input, and to run the replica testbench with the real load blocks so that it sees both terms.
No block was changed here.

At ss the earlier runs gave +2.8 ps at both frequencies, but they started in the same transient.
The replica testbench gives +1.29 ps at ss.
If the load and buffer terms grow with gate delay, by about 1.3 times from tt to ss, the two paths differ by about +0.1 ps at ss, so the blocks do not explain the ss figure and the start transient most likely does.
This is an estimate, because the loop bench has not been run at ss with the settled start.
