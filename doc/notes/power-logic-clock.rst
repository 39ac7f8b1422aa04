Clock pins in the logic power
=============================

The first OpenSTA report on the synthesised dll_ctrl gave 0.116 mW at position 231, with 0.96 uW in the clock group.
The 250 flops hang directly on the lclk and reg_clk ports, and OpenSTA counts the switching power of a net only under the instance that drives it, so the charge of every clock pin was left out.

The synthesis script now places a BUFx12f on each clock input with clkbufmap, which stands in for the clock tree that the flow would build.
The liberty flops carry no clkbuf_sink attribute on their clock pins, so clkbufmap finds no clock net until the script sets it.
With the buffers the clock group reads 14.8 uW and the total 0.130 mW at the same position.
A BUFx4 or a BUFx24 in place of the BUFx12f moves the total by under 3%.
