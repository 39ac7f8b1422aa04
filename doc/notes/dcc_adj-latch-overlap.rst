Overlapping trips at the output latch of dcc_adj
================================================

At ss, 1.6 GHz and 60% input duty the rising edge moved by 22 ps for codes 0 to 5, where the falling trip came only about 45 ps before the rising trip.
The output latch took both trips as levels, and the falling trip stays high until its ramp has been reset, so it still held the latch clear when the rising trip arrived.
A separately filtered pbias for each ramp was tried first, on the suspicion of a kick through the bias, and changed nothing.

Each trip now reaches the latch as a low pulse of three inverter delays, so the later of two overlapping trips wins, and the latch is built from NAND gates.
The output is taken from q_b, so that the falling edge passes one latch gate and the rising edge two, as before the change.
Driven from q, the output was 21 ps wider at code 32 at ss, which moved the settled code by four codes.
With the pulses the rising edge moves by under 2 ps at that corner, and codes 0 to 5 still show a small reversal of about 0.25 ps (1.05 LSB of worst DNL), because the two pulses overlap there.
