# natstrobedll

natstrobedll is the DQS clock DLL of a DRAM interface: a digital DLL for 1.2 to 1.6 GHz input clocks, pre-layout on the ASAP7 predictive kit at 0.7 V. The output edge at its 50 fF load is aligned to the input clock at the pins, and its duty is held at 50% by a duty corrector on the hybrid second-order charge-pump scheme of "A 1.4 Gb/s DLL Using 2nd Order Charge-Pump Scheme with Low Phase/Duty Error for High-Speed DRAM Application" (ISSCC, paper 11.7, Fig. 11.7.2). A differential pump integrates the duty error, and a clocked comparator and a 6-bit counter drive a current DAC that pulls the pump's output back to zero.

```
 ckp/ckn --> rx --> gate/inv --> dline (64 NAND-pair cells, taps t0..t64)
                |                     | even taps           | odd taps
                |                tapsel_even (33:1)   tapsel_odd (32:1)
                |                     +----> pi (16 legs) <----+
                |                              |
                |                          dcc_adj <-- dcc_dac <-- duty counter (logic)
                |                              |   <-- dcc_pump (vp - vn) --> dcc_cmp --> logic
                |                     +--------+---------+
                |                   obuf --> dqs       obuf --> padnet --> rx (replica) --> fb
                |                   (50 fF)            (50 fF dummy)                         |
                +--> ref ---------------------------------------> pd (fb samples ref) <------+
                +--> div8 (TSPC) --> lclk --> dll_ctrl (sequencer, search, tracking, duty counter, registers)
 bias (beta multiplier) --> rx, dcc_adj, dcc_pump, dcc_dac
```

Every analog block is a hand-written SPICE subcircuit on the kit's BSIM-CMG devices (spice/, one block a file). The control logic is SystemVerilog (rtl/dll_ctrl.sv), run in ngspice through d_cosim and Icarus.

## Results

Figures from the loop bench, run by `signoff run` in a fresh clone (doc/runs/loop_corners.rst). The settling run has the line, selectors, interpolator and divider behavioural and fitted at the corner, every other block on transistors. The ten-cycle runs are the whole IP on transistors. All are schematic figures with wire loads at their stated values.

| Row | Limit | Corner | 1.2 GHz | 1.6 GHz | Run |
|---|---|---|---|---|---|
| lock_tt, lock (loop.locked) | 1 | tt | 1 | 1 | settling run and two ten-cycle runs |
| lock (loop.locked) | 1 | ss | 1 | 1 | settling run and two ten-cycle runs |
| lock (loop.locked) | 1 | ff | 1 | 1 | settling run and two ten-cycle runs |
| phase_error (loop.phase_error_ps) | 6 ps | tt | 1.15 | 0.86 | two ten-cycle runs, mean over the dither |
| phase_error (loop.phase_error_ps) | 6 ps | ss | 2.80 | 2.77 | two ten-cycle runs, mean over the dither |
| phase_error (loop.phase_error_ps) | 6 ps | ff | 0.04 | 0.02 | two ten-cycle runs, mean over the dither |

The event model, the block, duty, standby, tap-change and power benches, the logic bench and the flow are not built yet, and the rows that need them are not met. signoff/pending lists each of them with its reason. Block figures from the first cut are in doc/blocks.rst, and the lock transient at tt, 1.6 GHz is doc/plots/lock_transient_tt_1g6.png.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Rows not met yet are listed in signoff/pending, which CI prints.

## Use

Two commands do all the set-up and checking on a fresh machine:

| Command | What it does |
|---|---|
| `make lock` | builds the tools and runs the loop bench at tt, 1.2 and 1.6 GHz, printing its figures |
| `make test` | builds everything, runs the unit tests, then `signoff run signoff/strobe_dll.toml` whole |

`make loop-full` runs the whole loop on transistors at tt, 1.6 GHz (46 minutes of CPU once, doc/runs/loop_full_tt.rst), and `bench/run DECK CORNER DIR` runs one block bench outside signoff.

The tools the project needs, which CI expects on the machine: `signoff` (the project's sign-off command), ngspice 45 with its d_cosim and Icarus bridge, Icarus Verilog, Verilator, g++ and make, and the ASAP7 kit under `$PDK_ROOT`.

## The loop bench

The closed loop is judged in two runs at each corner and frequency, because the whole IP (1,811 transistors, of which the line, selectors and interpolator are 1,352) takes over 30 minutes a corner to settle on transistors. The script bench/loop first measures the line, selectors and interpolator on transistors (bench/line_taps.sp and bench/pi_steps.sp) and fits their behavioural stand-in (bench/verilog/line_beh.sv). A probe run with the codes held measures where the feedback edge sits at the detector, and the lock point that the coarse search would find is computed from it. The settling run then starts 5 or more fine steps from that point, on whichever side is nearer with a coarse boundary on the way, with the line, selectors, interpolator and divider behavioural and every other block on transistors, and runs 128 cycles (dll_core, 414 transistors). Last, the whole IP on transistors runs ten reference cycles at each of the two codes of the settled dither, started in lock. The figure `locked` is 1 only when the settling run sets and holds the lock flag, and both ten-cycle runs show a divider count of 8 and a correction of the right sign. `phase_error_ps` is the mean of the output-to-pin error of the two ten-cycle runs, so it averages one whole dither period.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | block subcircuits, and the levels above them (dline, dll_line, dll_core, dll_top) |
| bench/ | block testbenches, the loop bench and its decks, Verilog stand-ins and wrappers |
| rtl/ | the control logic |
| meas/ | waveform measurement code and its tests |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, sizing tables, run records and design notes |
| tests/ | waveform cases for the measurement tests |
