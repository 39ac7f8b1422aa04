Start of the whole-IP run
=========================

The whole-IP run continues the settling run on transistors.
Its time 0 is the last time point of the settling run, which lasts 128 input cycles, so the clock phase and the behavioural divider's count of 7 match the preset of the transistor divider.
Every node inside the core and on its ports is preset from the values that the settling run writes at that point (``wrnodev``), with each name xcore.NAME renamed to the same node of the one dll_core instance inside dll_top.
The mapping is read from the netlists, so it needs no inner node name of any block.
The logic is preset from its registers after the last falling logic clock edge of the settling run, including the free selector, the duty counter phase and the direction history, and its first update acts on the detector decision held in the preset.

Two transients remained at the start of the first runs (``bash bench/loop tt 1.6e9``, schematic, wire = 1).

=====================================  =================  ==================
Start                                  duty of the first  pump differential,
                                       output pulse       first cycle
=====================================  =================  ==================
end of the settling run                49.1%              -22.0 mV
line at 0 V, uic                       40.9%              -33.5 mV
line preset, uic                       36.3%              -39.9 mV
line preset, operating point held      51.4%              -24.6 mV
=====================================  =================  ==================

With the line left at 0 V, the falling edge that was inside the line at time 0 was lost and the first output pulse fell 51 ps early.
The line, selectors and interpolator now run alone on transistors over the last input cycles of the settling run, with the recorded line input and the final select codes, for at least the line delay plus 100 ps.
Their node values at the end are carried over in the same way.
The replayed input is an ideal source, but only in this preset run, which gives no figure.

With uic, the first time point of this deck does not keep the preset values.
The first time point moves many nodes (the DAC control node from 0.383 V to 0.358 V, for example), and the duty adjuster's first falling edge came 80 ps early.
The whole-IP run therefore starts from an operating point in which every preset node is held, which converges because nearly every node is preset.
The logic outputs still start at 0 V for about 20 ps, until the bridges ramp to the preset codes, which makes the first output pulse 2% long and moves the pump differential by under 3 mV.
The loop-full run keeps uic, because it presets only a few nodes.
