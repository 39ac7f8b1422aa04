Comparator zero lost in tracking
================================

The comparator stores its zero on two 10 fF capacitors whose latch sides float behind the auto-zero switches and the StrongARM's input gates.
dll_ctrl raised cmp_az only in sync, in standby and with the duty loop disabled, with the pump equalised, so in tracking that charge was the comparator's only zero.
Leakage at the latch inputs moves it: the stored difference decays toward the input held on the preamplifier within milliseconds, and its common mode rises.
The earlier estimate scaled the leakage currents over 20,000 cycles (12 to 17 us) and gave 0.015 mV at the input; the DLL tracks for far longer.

Run: bench/dcc_cmp_hold.sp, two copies at +-(vp - vn), schematic, wire = 1, vn at 0.48 vdd, pump outputs as 5 kohm and 32 fF from ideal sources, cmp_az and cmp_clk from logic gates.
It auto-zeroes at vp = vn, holds vp - vn at 10 mV for 5 ms with neither auto-zero nor strobe, then runs updates at 5 mV on the same side with cmp_az and cmp_clk as dll_ctrl drives them in tracking. The runs below had a 20 ns auto-zero and two updates; the bench now runs a 12 ns auto-zero and one update, to hold its CPU time.
The deck runs in three parts (auto-zero, hold, updates), each from the latch inputs that the part before printed, because the edges do not converge in steps longer than about 1 ps and the hold alone runs in 200 ns steps.

With the comparator and logic as they were (no auto-zero in tracking), the latch-input difference of the positive copy fell from 62.7 mV 10 ns into the hold to 4.5 mV at its end at tt, and went from 49.7 to -18.8 mV at ss with seed 1 of threshold offsets, where leakage through mismatched devices sets a zero of its own.
At 5 mV every decision of both copies had the wrong sign at tt (4 of 4), and 2 of 4 at ss with seed 1.

Fix, in the circuit and the logic:

- The preamplifier inputs reach vp and vn through two switches, and while az is high two more put both inputs on lat_ref. The zero is stored at zero input without equalising the pump, so it can be stored in tracking. Each input switch is one fin, with about 1 fF of gate behind it.
- The switches add no offset term of their own: while az is high both preamplifier gates sit on one node, so the switches' threshold offsets make no difference at the gates, and afterwards they carry no DC current into the gates. What remains is their channel charge at each edge of az, which lands on vp and vn once per update; the pump integrates it as a small current, and the charge of the pair is common mode except for their mismatch. This was not simulated on its own; the duty, duty_mismatch, standby, loop and power benches run with the switches in place.
- dll_ctrl raises cmp_az in the second and third lclk of every update (10 ns at 1.6 GHz, as the sync auto-zero), leaves two lclk for the preamplifier to settle (0.7 ns time constant), and strobes in the sixth. The stored zero is at most about 25 ns old at each strobe. The sync and standby auto-zeroes and the pump equaliser are unchanged; pump_eq now follows a register of its own for the sync auto-zero.

After the fix the same runs gave no wrong decision at tt, ss and ff, each without offsets and with seed 1 (6 of 6 cases, 4 decisions each), and the hold itself still droops as before (7.5 mV at tt, -1.7 mV at ss and 1.9 mV at ff from 53 to 74 mV). Row cmp_hold (dcc bench) judges this at every corner without offsets and at ss also with seed 1, and the event model now holds the stored zero between auto-zeros with the time constant from the two latch-input figures.

Model run, on the block figures of ``bash bench/dcc tt`` (time constant 2,350 us), 1.6 GHz, 50% input, 11.8 ms: with the auto-zero in every update the counter dithers between codes 31 and 32, the pump output at the strobes alternates between +5.1 and -7.0 mV, and the stored zero at a strobe is at most 0.00004 mV; no output pulse is outside 50 +- 2% after 0.046 us.
The same run with the logic as it was lets the stored zero follow the pump output's mean to 0.96 mV, 31 times the 0.031 mV resolution of the comparator's offset search, which row duty_hold bounds.
That figure is not the whole of the fault: the leakage through mismatched devices that set zeros of -18.8 mV on the transistors is not in the model.
