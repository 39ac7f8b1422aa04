Bias settling after start-up
============================

A first bench measured the mirror current 6 ns after the supply ramp and read 8.0 uA at tt instead of 5.2 uA.
The start-up device pulls the core hard until its sense node falls, so the current overshoots, and the loop then settles slowly because its gain is close to one and each output carries 100 fF of decoupling.
The bench therefore averages the current from 22 to 25 ns.
The current passes 2.5 uA between 3.8 and 9.6 ns after the start of the ramp, depending on the corner, and is settled by 15 ns.
At least 20 ns must pass after power-up before reset is released.
