# Event model

dllmodel simulates the DLL as a sequence of clock edges around the Verilated control logic (rtl/dll_ctrl.sv, built by `make -C model`). Pin edges, receiver outputs, line input and output edges, feedback samples, output pulses, lclk edges and register clock edges are events in one queue. Each block is a few equations in its own source file, with its parameters taken from the figures that the block decks print in the same bench run. Every figure it prints is a model figure.

## Blocks

| Block | File | Equation |
|---|---|---|
| receiver | receiver.cpp | ref follows each pin edge by rx_delay_rise or rx_delay_fall, refb by outn_delay_rise or outn_delay_fall. fb follows the output rising edge by rx_delay_rise plus replica_mismatch_ps. |
| gate | gate.cpp | the line input follows ref (inv 0) or refb (inv 1) by the gate's own rising or falling delay. A change of inv or gate_en that changes the selected level gives an edge after the non-inverted delay. |
| line | line.cpp | delay = base + t(even) + (t(odd) - t(even)) x share(w), with t the tap table of the edge's direction, share(w) = (pi_w - pi_0) / cell for w legs on the odd selector, and base = out - t(32). The code in force is the one applied when the edge reaches the lower tap. |
| adjuster and DAC | adjuster.cpp | width change = adj_mid_error_ps + obuf_width_shift_ps - (adj_analog_half_ps / 0.15 V) x vdiff + DAC term, with vdiff held at +-0.15 V. The DAC term is linear on each side of code 32, adj_dac_up_ps at code 0 and adj_dac_down_ps at code 63, as the adjuster's falling ramp starts from a level that is a divider of vdd set by the DAC's resistor cells. Only the falling edge moves. |
| pump | pump.cpp | vdiff steps by pump_gain_mv_per_pct x (duty - 50% - pump_offset_pct) x 1.6 GHz / fin at each output falling edge, is held at 0 while pump_eq is asserted, and is limited to twice pump_cm_mv. |
| comparator | comparator.cpp | on each rising edge of cmp_clk, unless cmp_az is asserted, cmp_high = vdiff - zero > cmp_offset_mv +- half of cmp_resolution_mv (the last step of the deck's threshold search), so the previous decision is held within that band. The stored zero is 0 at each lclk edge with cmp_az asserted and moves toward vdiff between auto-zeros: zero' = vdiff + (zero - vdiff) exp(-t / cmp_hold_tau_us), t since the last auto-zero or strobe. With cmp_polarity -1, a comparator whose inputs are reversed, cmp_high is asserted below the threshold instead. |
| detector | detector.cpp | at each fb rising edge ref is sampled at fb minus pd_offset_ps. Within half a window of a ref edge the result is a seeded draw, and the window is the spread of pd_flip_rising_ps and pd_flip_falling_ps plus the 0.2 ps sweep step. The result is retimed on the ref falling edge and loaded pd_load_edges_before_lclk reference edges before lclk rises. |
| divider | divider.cpp | counts ref rising edges from 0. lclk rises at count 0 and falls at count 4, lclk_delay_ps after the edge (the larger of the two printed). |
| synchroniser | synchroniser.cpp | an lclk rising edge within 25 ps of a reg_clk rising edge is seen by that edge or not by a seeded draw (`--sync-window`, 50 ps by default). |

The logic samples pd_late and cmp_high and drives its outputs at the lclk edge plus the lclk insertion and code-output delay, which the lock runs take as 0 and 1.0 ns. The output is gated while gate_stby and frozen are both asserted, and fb keeps running through the replica.

The delay after the interpolator is not measured by the blocks bench. It is chosen in each run so that fb lies at the case's start phase at cell 6 with inv 0, and it is never shorter than the largest pull of the adjuster.

Each subcommand reads the figures of its own bench and closes the other loop on its code alone. The blocks and step runs answer each comparator strobe with "high" below code 32, and the dcc runs answer the detector load with "late" above position 512.

## Parameters

The program reads one or more files of `name = value` lines, in the units printed, and ignores every other line. ngspice's own fields after a measure (`targ=`, `trig=`) are allowed. It stops with a message naming the file, line or parameter when a file is missing, holds no figure, has a value that is not a number, or lacks a name, and when a name is printed twice with different values (except lclk_delay_ps).

| Name | Deck | Unit | Subcommand |
|---|---|---|---|
| tap_rise_0 to tap_rise_64, tap_fall_0 to tap_fall_64, out_rise, out_fall | bench/line_taps.sp | s | blocks, step |
| pi_rise_0 to pi_rise_16, pi_fall_0 to pi_fall_16, cell_rise, cell_fall | bench/pi_steps.sp | s | blocks, step |
| rx_delay_rise, rx_delay_fall, outn_delay_rise, outn_delay_fall | bench/rx.sp | s | blocks, step |
| replica_mismatch_ps | bench/replica.sp | ps | blocks, step |
| gate_delay_rise, gate_delay_fall, gate_delay_inv_rise, gate_delay_inv_fall | bench/gate.sp | s | blocks, step |
| pd_offset_ps, pd_flip_rising_ps, pd_flip_falling_ps | bench/pd.sp | ps | blocks, step |
| pd_load_edges_before_lclk | bench/pd.sp | edges | blocks, step |
| lclk_delay_ps | bench/div8.sp | ps | blocks, step |
| adj_analog_half_ps, adj_dac_up_ps, adj_dac_down_ps, adj_mid_error_ps | bench/dcc_adj.sp | ps | dcc |
| obuf_width_shift_ps | bench/obuf.sp | ps | dcc |
| pump_gain_mv_per_pct, pump_offset_pct, pump_cm_mv | bench/dcc_pump.sp (at its default 1.6 GHz) | mV, % | dcc |
| cmp_offset_mv, cmp_resolution_mv (cmp_hysteresis_mv in the test set typed from the earlier ramp deck) | bench/dcc_cmp.sp | mV | dcc |
| cmp_polarity, +1 where dec is high for vp above vn and -1 where it is reversed; any other value fails | bench/dcc_cmp.sp | | dcc |
| cmp_hold_tau_us, 5 ms / ln(early / abs(late)) from the latch-input difference 10 ns and 5 ms into the hold without offsets; required by dcc | bench/dcc_cmp_hold.sp (bench/dcc) | us | dcc |

## Use

| Command | Prints |
|---|---|
| `dllmodel dcc FILES...` | duty_cycles, duty_hold_ms, duty_hold_vdiff_mv, duty_hold_vdiff_mean_mv, duty_hold_zero_mv, duty_hold_last_bad_us |
| `dllmodel blocks FILES... [--sync-window S]` | lock_cycles, lock_misses, s1_lock_cycles, lol_reg_cycles, lol_false_alarms, phase_error_ps, dither_codes, rate_cycles_per_s |
| `dllmodel step FILES... --start P --inv I --dac D --fin F --cycles N --phase S [--ignore N] [--logic-delay S] [--seed N]` | one line an update: time in ps, position, inv, dac, the decision used and the lock flag |

Lines starting with `#` name the worst case of each figure. For step, `--phase` is fb minus ref at the start code in seconds, which the loop bench has from its probe run. The logic is preset as the loop bench presets it (tracking, lock flag low, divider at count 7), with `--ignore` updates ignored (1 by default; the loop bench's settling run ignores 3). The loop bench compares this run with its settling run (model_agree, README).

## Figures

| Figure | Cases | Rule |
|---|---|---|
| lock_cycles | 1.2, 1.4 and 1.6 GHz, 40, 50 and 60% input duty, 16 start phases across the period and the S1 phase, lclk and code delay 0 and 1.0 ns, 4,096 cycles each | input cycles from reset to the last rise of the lock flag, worst case. A case whose flag is low at the end counts as 4,096 and adds to lock_misses. |
| s1_lock_cycles | fb 2 ps after the ref rising edge at cell 6, inverted path 3 ps faster than the block figures give | as lock_cycles, worst over the same frequencies, duties and delays |
| phase_error_ps | every locked case of lock_cycles | mean of the output rising edge minus the pin rising edge over the last whole multiple of 48 updates after lock. The value with the largest magnitude is printed with its sign. |
| dither_codes | every locked case | codes visited in the last 48 updates, largest |
| lol_reg_cycles | 1.2, 1.4 and 1.6 GHz, reference stopped at 16 successive input cycles after lock | reg_clk rising edges after the last reference edge, up to the one that drops the lock flag |
| lol_false_alarms | 1.2 to 1.6 GHz in 0.1 GHz steps, reg_clk 200 MHz +100 and -100 ppm, 100,000 cycles each after lock | falls of the lock flag |
| rate_cycles_per_s | the false-alarm runs | input cycles a CPU second |
| duty_cycles | 1.2, 1.4 and 1.6 GHz, 40, 50 and 60% input duty, 20,000 cycles | input cycles from reset to the end of the last output pulse outside 50 +- 2%, worst case |
| duty_hold_ms, duty_hold_last_bad_us | 1.6 GHz, 50% input, five times cmp_hold_tau_us plus 1,000 updates | the run's length, and the time from reset to the end of its last output pulse outside 50 +- 2% |
| duty_hold_vdiff_mv, duty_hold_vdiff_mean_mv | the same run | largest abs(vp - vn) and mean vp - vn after each output cycle of its last 1,000 updates |
| duty_hold_zero_mv | the same run | largest abs(stored zero) of the comparator at the strobes of its last 1,000 updates |

Every run draws from its own fixed seed, so the figures repeat exactly except the rate.

## Limits

The adjuster's rising-edge shift (adj_rise_shift_ps) is not modelled, so the duty loop never moves the lock point in the model. The DAC is linear on each side of code 32, and the adjuster holds its response beyond the +-0.15 V that its bench sweeps. The pump gain scales with the period from the 1.6 GHz of its deck. The receiver, gate and line are taken as duty-neutral in the dcc runs. The 3 ps skew of the S1 case is a model input and not a block figure.

## Tests

`make -C model test` builds test_model from model/test_*.cpp and runs it on tests/cases/model_tt.dat, a parameter set typed from doc/blocks.rst at tt with the figures that page lacks set by hand (listed in its first lines). It checks each block equation against a known answer, the worst-case selection with unequal values in both orders, missing and garbled parameter files, lock at 1.6 GHz with both code delays, the S1 start phase, the sign of the replica mismatch in the phase error, the duty loop from 40 and 60% input with the DAC reversed and with the comparator reversed as cases that must fail, and the step run from preset codes. The closing line gives the counts passed and failed.
