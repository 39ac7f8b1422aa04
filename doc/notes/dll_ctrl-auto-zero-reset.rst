Reset value of the comparator auto-zero
=======================================

cmp_az was first reset high, since the comparator auto-zeros while the pump is equalised.
An Icarus run of the loop_settle wrapper with the preset of a locked loop then showed pump_eq high again for one lclk period (eight input cycles) from the first lclk edge after the preset.
The preset sets pump_eq low and the state to tracking but leaves cmp_az at its reset value, and pump_eq follows cmp_az by one lclk.
A ten-cycle run of the whole IP would have started in a transient of the duty loop.

cmp_az now resets low and rises at the first lclk edge of the sync step, which still holds it high for three lclk periods before it falls, one lclk ahead of pump_eq.
pump_eq still resets high.
