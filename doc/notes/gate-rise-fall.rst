Gate rise and fall balance
==========================

With the output inverter at 4 n and 5 p fins the rising delay from inp to out was 1.6 ps longer than the falling delay at tt.
The rising output edge follows two series nmos stacks and the output pmos, so the pmos was widened to 7 fins.
The difference is now under 0.1 ps at tt, ss and ff and under 0.4 ps with doubled wire.
