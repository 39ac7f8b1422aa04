Falling delay against the low phase at ss
=========================================

The falling delay grows at ss (the ramp and window currents fall with the devices, and the trip level rises), while the rising delay grows less.
At 1.6 GHz and 50% input duty, codes below about 8 move the ramp trip past the next rising input edge.
The ramp is then reset before it has tripped, the output misses its falling edge, and the rising edge moves by 36 ps at code 0.
For codes 8 to 63 and the whole analog range the rising edge moves by under 4 ps at ss.
The low codes are needed only for inputs near 40% duty, whose low phase is longer (375 ps at 1.6 GHz, 500 ps at 1.2 GHz).
