Reset and preset of the Verilated logic
=======================================

The first step runs of the event model, started in tracking at position 300, left tracking after two updates and began a new search from cell 6.
Two faults in the way the model drove the Verilated dll_ctrl caused it.

The reset synchronisers (lrst_sync, rrst_sync) start at 0 in Verilator, so lrst_n and rrst_n are low from the start and never fall.
The register block then never took its reset values, ctl_enable stayed 0, and the sequencer restarted as soon as the preset released the synchronisers.
The model now gives one pulse of lclk and of reg_clk while rst_n is low, which applies every asynchronous reset branch before rst_n rises.

Flops written directly from C++ do not update the combinational outputs, because an eval recomputes only what a clock edge triggers.
The selects therefore still pointed at tap 0 for the first update after a preset.
The preset now ends with Verilator's settle pass, which recomputes every combinational signal from the flops.
