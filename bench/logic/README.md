# Logic bench

The logic bench runs the Verilated dll_ctrl in a closed loop built from the block equations of the event model, and checks its sequences one case at a time. `bash bench/logic/run [RUNDIR]` builds it (`make -C model logic-bench`), runs it on the tt, ss and ff parameter sets, then runs the four-state reset test (bench/logic/reset). It prints one line a case, `pass` with its figures or `MISS` with what was seen, then `failures = N`, `reset_unknown = N` and `cpu_s`. Every figure it prints is a model figure. A whole run takes about 2 s of CPU and has no SPICE corner.

## Closed loop

model/logic_loop.cpp drives every port of dll_ctrl and closes both loops on the block equations of model/. Pin edges pass the receiver and the inversion gate into the line, and the selectors pass each edge with the code in force when it reaches the lower tap. The delay after the interpolator is chosen so that fb lies at the case's start phase at cell 6 with inv 0. The detector samples ref at each fb rising edge, the decision is retimed on the ref falling edge and loaded three reference edges before lclk rises. The duty adjuster moves the falling edge, the pump integrates each output pulse and the comparator decides on cmp_clk. The output is gated while gate_stby and frozen are both high, and a gated output shows the pump a dead pulse unless pump_eq is high.

| Item | In the bench |
|---|---|
| reset | rst_n is held low for 24 input cycles while the clocks run, then released |
| divider | starts at a seeded count, and at a new seeded count when the reference returns after a gap, because a TSPC divider loses its state without a clock |
| reg_clk | 200 MHz (200 MHz plus or minus 100 ppm in the false-alarm cases), phase seeded |
| clock crossing | an lclk rising edge within half the synchroniser window of a reg_clk rising edge is taken before or after it by a seeded draw (window 50 ps, and 1 ns in the stress runs) |
| lclk delay | lclk and the code outputs follow the reference edge by lclk_delay_ps plus 0 or 1.0 ns (S4) |
| register bus | address, data and write enable change on the falling reg_clk edge, and read data is taken one rising edge later |
| drift | the delay after the interpolator ramps at 0.01 ps an input cycle |

Every run has its own seed, numbered in the order of the cases, so a run repeats exactly.

## Parameter sets

tests/cases/model_tt.dat is the model's own test set. tests/cases/model_ss.dat and tests/cases/model_ff.dat are typed from doc/blocks.rst in the same way, with the figures that page lacks set by hand as their first lines list. They are test inputs, not bench figures of a corner, and the bench says so in its output. The calibration-failure case scales the tap tables of the tt set to 1 ps cells.

## Checks

These hold in every run where they apply.

| Check | Rule |
|---|---|
| selectors (R3) | at every edge, a selector whose tap changes has no interpolator legs on it before or after the edge, the weight is split only between adjacent taps, the selects are one-hot and therm is a thermometer. Moves are free only once gate_en has been low for longer than the whole line |
| lock from reset | at most 1,024 input cycles from the release of rst_n to the rise of lock |
| lock dropped | at most 8 reg_clk rising edges after the last rising pin edge, the edge that drops lock included |
| phase | the sampling instant minus the nearest ref rising edge, averaged over the last 48 updates, within one fine step (cell_rise / 16) |
| lock point | inside cells 5 to 58 (positions 80 to 928) when lock sets after a search |

## Cases

| Case | Runs | Pass rule |
|---|---|---|
| cold_start | tt, ss and ff at 1.2, 1.4 and 1.6 GHz, 40, 50 and 60% duty, lclk delay 0 and 1.0 ns, 8 start phases across the period | lock in time and held for the rest of 2,048 cycles, a single search, STATUS tracking with cal_fail and the sticky loss flag clear |
| s1_start | as cold_start, fb 2 ps after the ref rising edge at cell 6 and the inverted path 3 ps faster (S1) | as cold_start |
| cal_fail | 1 ps cells at 1.2 and 1.6 GHz, fb at T/8, T/4 and 3T/8, where no lock point lies between cells 6 and 58 | cal_fail and state S_FAIL in STATUS, lock never set in 4,096 cycles, no search after the failure |
| drift | tt and ff, 1.2 and 1.6 GHz, path slower and faster after lock (S2) | tracking reaches position 0 or 1024 with lock held, a new search after exactly 8 decisions at the end that ask for more, lock cleared, lock again within 1,024 cycles inside cells 5 to 58 |
| standby | tt, 1.2, 1.4 and 1.6 GHz, stby high for 6, 40 and 400 updates | gate_stby follows stby, frozen within 5 updates and only after pump_eq, code inside the last dither and inv unchanged, code and dac still while frozen, pump released within 6 updates of exit, lock held, no search |
| standby_loss | tt, 1.2 and 1.6 GHz, reference stopped for 20 reg_clk cycles in standby, stby low 0 to 200 ns after it returns (S5, C5) | lock dropped in time, codes held over the gap, no search, lock set again after exit, sticky loss flag set |
| loss | tt, 1.2, 1.4 and 1.6 GHz, reference stopped at 16 successive input cycles after lock for 20 reg_clk cycles | lock dropped in time, one new search after the return, lock within 1,024 cycles of the return, sticky loss flag set |
| false_alarm | tt, 1.2 and 1.6 GHz, reg_clk plus and minus 100 ppm, windows of 50 ps and 1 ns, 100,000 cycles after lock (R1) | no fall of lock, no search, the sticky loss flag (cleared after lock) still clear |
| registers | tt, 1.6 GHz | reset values, read data one reg_clk after the address, STATUS, CODE and DUTY against the outputs, hold, dcc enable, both overrides, relock, enable, the standby bit and the sticky loss flag with its clear |
| selector_monitor | every run above | no move under weight, and at least 1,000 moves seen |

## Results

Run: `bash bench/logic/run build/logicbench/final`, model figures on the three test sets.

| Case | Lines | Pass | Miss | Figures |
|---|---|---|---|---|
| cold_start | 54 | 27 | 27 | lock within 641 cycles of reset, s1_start runs included |
| s1_start | 9 | 5 | 4 | |
| cal_fail | 2 | 2 | 0 | cal_fail read by 608 cycles |
| drift | 8 | 8 | 0 | search after 8 decisions at the end, lock again within 487 cycles |
| standby | 9 | 9 | 0 | |
| standby_loss | 18 | 18 | 0 | lock dropped within 7 reg_clk cycles, set again within 94 cycles of exit |
| loss | 3 | 3 | 0 | lock dropped within 7 reg_clk cycles, lock again within 326 cycles of the return |
| false_alarm | 8 | 8 | 0 | no fall in 8 x 100,000 cycles |
| registers | 11 | 11 | 0 | |
| selector_monitor | 1 | 1 | 0 | 21,426 moves, none under weight |

The result is `failures = 31` and `reset_unknown = 0`. Every miss comes from one fault of dll_ctrl. In 79 of the 486 runs from reset (64 at 1.2 GHz, 15 at 1.4 GHz) a loss of reference is flagged 53 to 64 cycles after reset with the reference running, so the search restarts and STATUS shows the sticky loss flag (doc/notes/dll_ctrl-startup-loss.rst). These cases stay in as listed misses until dll_ctrl.sv is mended.

## Planted fault

tests/faults/selector_moved.patch clocks the freed-selector flops on the rising lclk edge, the edge that moves the weight, so a selector moves while it carries weight. Applied to a copy and rebuilt with `make -C model logic-bench`, the bench gives `failures = 119`, and every line that misses names a selector move under weight. The cal_fail and the first two register cases still pass, because the coarse search alone never moves a loaded selector under this fault.

## Unit tests

model/logic_bench_test.cpp checks the selector monitor, the lock trace, the cycle counters and the phase measure against known answers, including an off-by-one at the register clock edge and a swapped even and odd weight. It also checks that a missing, a garbled and a truncated parameter file stop the bench, and that the register bus reads one reg_clk after the address. `make -C model test` runs it before the model's own tests.
