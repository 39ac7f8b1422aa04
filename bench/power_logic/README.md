# Power bench

The power bench measures the supply power of the whole IP in lock at 1.6 GHz with the 50 fF load on dqs. `bash bench/power [CORNER] [FIN]` runs it outside signoff and writes under build/power/CORNER_FIN, with `_wire2` added when WIRE=2 is set. It prints `analog_mw` for the transistors of every block, `logic_mw` for dll_ctrl on the stock ASAP7 cells, `total_mw` as their sum, and `cpu_s` for the whole bench. The specification's limit is 3 mW at the typical corner, and the power budget is 1.5 mW.

## Transistor run

The lock code is found as the loop bench finds it, without a settling run. The bias voltages come from an operating point of the bias block, the line, selectors and interpolator are fitted from bench/line_taps.sp and bench/pi_steps.sp, and a probe run of bench/loop_settle.sp held at position 512 gives the offset of fb against ref at the detector. `loopcheck plan` turns that offset into a lock position and inversion bit. The logic run below starts dll_ctrl from reset on a phase model built from that plan, and the code where the logic locks is the code that the transistor run holds.

The transistor run is bench/loop_whole.sp up to its `.save` card, with its own save, transient and output. Every block is on transistors, and the pins are driven from 50 ohm sources with 40 ps edges. Every node of dll_core is preset from the end of the probe run through `loopcheck carry`, while the line and the divider start from 0 V. The logic is co-simulated in Icarus and preset in tracking with the lock flag set, and three ignored updates hold the codes for longer than the run. The DAC is held at code 32.

The run lasts the fill time plus 8 input cycles, where the fill time is the delay from tap 0 to tap 64 plus half a period, rounded up to whole cycles. `powermeas supply` integrates i(vdd) over the last 8 whole input periods, which span one whole divider cycle. The figure includes both 50 fF loads and the padnet, and it leaves out the d_cosim bridges, which stand for the logic's output drivers.

## Logic run

bench/power_logic/run synthesises rtl/dll_ctrl.sv with Yosys (synth.tcl), simulates the netlist at gate level in Icarus with the cell models of the flow (activity_tb.sv), and reports power with OpenSTA (power.tcl) from the activity of that run.

| Item | Setting |
|---|---|
| cells | ORFS asap7 NLDM libraries AO, INVBUF, OA, SIMPLE and SEQ, RVT, TT, 0.7 V, 25 C, with the flow's dont_use list |
| clock tree | one BUFx12f on each clock input (doc/notes/power-logic-clock.rst) |
| lclk | 8 input periods, 5 ns at 1.6 GHz |
| reg_clk | 5 ns, offset 1.3 ns from lclk |
| outputs | 1 fF times the wire factor on every output |
| phase model | the detector reads late when the code is past the planned lock point, repeating every two half periods of code and moving half a period with inv |
| duty model | the comparator reads high while the DAC code is below 32 |
| activity | every net, from the VCD of 480 lclk cycles that starts 16 cycles after lock sets |

The run fails unless the logic locks within 1,024 lclk cycles, the position and the duty counter each dither between exactly two codes during the dump, and every net is annotated from the VCD. The logic part has no SPICE corner and gives the same figure at every corner of the bench.

## Results

Schematic figures at tt, 1.6 GHz, from `bash bench/power tt 1.6e9` on the circuits of commit c3fca29 (the later ogate commit adds a cell that no level instantiates yet). The wire-2 run sets WIRE=2.

| Run | Lock code (position, inv) | analog_mw | logic_mw | total_mw | dqs duty | CPU |
|---|---|---|---|---|---|---|
| wire 1 | 231, 0 | 0.449 | 0.130 | 0.579 | 42.0% | 377 s |
| wire 2 | 363, 1 | 0.533 | 0.123 | 0.656 | 40.2% | 372 s |

Both are under the 3 mW limit and the 1.5 mW budget. A run takes about 375 s of CPU on a shared machine, twice the 3 minutes that the CPU budget allows this bench. The whole-IP run takes about 250 s of that, and the line fit and probe about 120 s. The duty loop has not settled when the measured cycles start (doc/notes/power-duty-start.rst), which moves the figure by under 0.1%.

The breakdown below comes from a copy of the wire-1 deck with one supply source for each block, which is not part of the bench. Its blocks add up to 0.450 mW against 0.449 mW from the single source.

| Group | Blocks | Power (mW) | Budget (mW) |
|---|---|---|---|
| line and selectors | dline, tapsel, pi, gate | 0.165 | 0.3 |
| receivers | rx, replica rx | 0.092 | 0.25 |
| output buffers | obuf, replica obuf, padnet | 0.124 | 0.35 |
| duty corrector and bias | dcc_adj, dcc_dac, dcc_pump, dcc_cmp, bias | 0.063 | 0.2 |
| detector and divider | pd, div8 | 0.006 | 0.1 |
| logic | dll_ctrl | 0.130 | 0.3 |

## Unit tests

meas/test_power.cpp checks the supply integral against a current with a known average, a window that starts off the sample grid, a window that is not a whole number of periods, a window past the record, a reversed sign, and a missing column, a garbled file and a missing file. `make -C meas test-power` runs it.
