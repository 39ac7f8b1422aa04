Steps written out more than once
================================

The benches repeated four steps in their own words: the CPU sum of their runs, the ngspice run with its log check, the probe and plan of the lock code, and the argument parsing and test runner of the measurement programs.

Gone into one place
-------------------

- bench/cpu_sum: the CPU seconds of one run from bash's ``times``, and of a bench's runs from their figures (loop, standby, duty, line, power, tapchange, run_deck, blocks, dcc).
- bench/ngrun: one ngspice run in its folder with its log read the same way by every bench (loop, standby, duty, power, tapchange, line, run_deck). Before it, the benches checked their logs with five different patterns; duty alone let a time step too small past its run's end pass, loop alone a pause, and tapchange, line and run_deck did not look for the logic's $finish. The duty bench's operating point of the bias block now runs through it too, and its CPU is counted in the bench's cpu_s.
- meas/args.hpp: the command line of loopcheck, standbycheck, tapmeas, powermeas and dutycheck. An option given twice where one value is read now fails in all five; before, four of them kept the last value.
- meas/check.hpp: the test runner that starts a measurement program and reads its figures, used by the six tests of meas/.

Checked: ``make -C meas test`` passed with the same counts before and after (132, 24, 71, 65, 88, 143 and 32 cases), and loopcheck fit and plan and tapmeas range printed the same bytes from the old and new programs on the line_taps and pi_steps figures of the clean-clone CI run of c0346ae at tt, 1.6 GHz.

Still repeated
--------------

``duplicates --most 40`` at the project's root, after these changes, lists 41 pairs. The larger ones, and why they stay:

- model/logic_loop.cpp and model/loop.cpp (the event merge of the closed loop, 25 lines, and their headers): the model runs the loop once with the logic in C++ and once with the Verilated RTL; the second counts the synchroniser's seeded draws and never moves its time back. Not merged yet: the model's figures gate rows, and the merge is left for a change that reruns them.
- meas/check.hpp and model/check.hpp: the two test helpers catch their own library's error type, meas::Error and model::Error; meas and model are built apart.
- meas/loop.cpp (two edge searches of 14 lines) and meas/loop.cpp against meas/tap.cpp (reading a name = value file): not merged yet.
- the main() of each measurement program (a mode switch in a try block that prints the error and the usage, 12 lines): each program's own modes.
- rtl/dll_ctrl.sv (the even and odd selector decodes, 8 lines each, alike in shape): two registers of the same form, kept apart so that each reads as its port.
- bench/verilog/duty_ctl.sv and standby_ctl.sv (the bench wrappers' port lists): each wrapper names the ports of its own bench.
- the rest are shapes only (Makefile rules, test cases of one form, include lists).
