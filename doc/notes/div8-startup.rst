Start-up of the dynamic stages
==============================

The divider has no reset, and each TSPC stage holds its output on a dynamic node for half of its clock period.
In the div8 testbench, which starts every node at 0 V, the second and third stages sat near mid-rail for up to 2 ns at ff and 105 C with 0.665 V.
During that time lclk pulsed at the wrong times, and a count taken over the first lclk cycles read 0.26 instead of 8.

The stages leave mid-rail by themselves within a few input cycles and count correctly from then on.
The testbench measures from the fifth input cycle on, 5 ns after the start at 1 GHz and 2.8 ns at 1.8 GHz.
The logic must hold its reset for more than a few lclk cycles after the input clock starts.
