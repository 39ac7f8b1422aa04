Ramp reset within one period at ss
==================================

At ss, 1.6 GHz the falling ramp at code 0 trips about 540 ps after the input falls, which leaves under 90 ps of the 625 ps period to reset the ramp and its window.
With a 4-fin reset device and a 1-fin window reset, the ramp had not reached 0 V by the next input fall, so the next run started higher and tripped early.
The pulse width then flattened below code 16, and with a larger ramp capacitor the low codes lost every second falling edge.
The reset device is now 8 fins, the window reset 2 fins, and the gate that drives the 20 fins of switch gates on rst is 2 fins (4 in its pmos stack).
The ramp capacitor was lowered from 6 fF to 5.6 fF, which moves every falling delay earlier at the cost of a smaller margin to the trip level at code 63.
