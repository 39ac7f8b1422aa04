Start state of the duty bench
=============================

The first duty runs started with ``uic`` from the bias operating point and the pump outputs at mid-supply.
In every case the output duty jumped by 20 to 30% about 11 ns into the run, at 1.2 and 1.6 GHz alike, and the analog path had not corrected the duty before that time.
This was the supply step of dcc_bench-uic-start: vdd was not preset, so it lifted pbias to about 1.08 V, and the ramp sources of dcc_adj stayed off until pbias had come down.
An operating point of the whole corrector, with the pump equalised and the input static, did not converge at tt and ff.

vdd is now preset together with every node of the bias block.
The DAC sweep runs first from that preset, with the pump equalised and the comparator auto-zeroed, and ends an even number of input cycles after its start.
The pump's chopper divides dqs by two, so an odd number would start the closed run in the other chopper phase.
The closed run starts from the node voltages at the end of the sweep, so the bias, adjuster, DAC, pump and comparator are settled when the counter is released.
One sweep serves both input duties at a frequency, and the closed run at the other duty starts from it with its own input duty (see the note on the CPU time of the duty bench).
