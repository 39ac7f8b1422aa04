Input settling in the comparator testbench
==========================================

The comparator inputs are 100 fF capacitors fed through a source resistance, so that kickback is seen as it would be on the pump's integrating capacitors.
With 10 kilohm and a new input value 3.5 ns before each strobe, a step from -20 mV to +1 mV had settled only to +0.33 mV, and the decision time quoted for 1 mV was in fact for a third of it.
The testbench now uses 5 kilohm, which settles every step to well under 0.1 mV, and it reads the differential input just before each strobe instead of trusting the source value.
Kickback is taken from a second comparator whose capacitors are fed through 1 megohm, so that the charge injected by the strobe stays on them.
