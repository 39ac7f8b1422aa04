Block runs shared between benches
=================================

The loop, blocks, standby and power benches each measured the line, selectors and interpolator (bench/line_taps.sp and bench/pi_steps.sp) at their corner, and the loop and blocks benches the detector, divider, gate, replica and receiver as well.
In the clean-clone CI run of commit 13575b9 these decks took about 310 CPU s a loop case (six cases), 250 to 300 s a blocks case, 120 s a standby corner and wire and 100 s a power case, and every corner ran each of them three or four times with the same netlist and header.

Cause
-----

Each bench ran its own copy, and the standby bench's folder of shared runs was keyed inside that bench alone.
The loop bench also ran the decks at its own input frequency, so the two frequencies of a corner could not share them.

Fix
---

bench/run_deck runs one block deck and, with ``--shared DIR``, keys the run by the content of everything it reads: the header without comment lines and without fin, the parameters, the leaf cells and levels, the deck, the .spiceinit, the model file and the OSDI file.
Paths and comment lines are left out, because signoff gives each bench its own .spiceinit folder and writes the bench's name at the top of its netlist; with the paths in the key, no run was shared (the first trial run, outside CI).
The folder is ``shared`` beside the bench folders of one signoff run, which signoff empties at the start of a run, so that nothing is taken from an earlier run; a bench run outside signoff shares only where DLL_SHARED names a folder.
A bench that finds the key copies the figures and writes ``shared_from``; a bench that arrives while the run is in progress waits on a file lock.
A copied run counts 0 s in that bench's cpu_s and is printed as cpu_shared_s, so the CI total counts each run once.
The dcc bench runs its decks through bench/run_deck as well, without sharing, in place of its own copy of the same procedure.
bench/run_deck_test, part of make unit, runs it on an RC step with a known delay: outside signoff without DLL_SHARED nothing is shared, under signoff the folder lies beside the bench folders, a bench whose inputs differ only in comment lines and fin copies the run, a changed resistor runs again with twice the delay, and a missing levels file or an ngspice error fails and leaves no shared entry.

The loop bench now runs all seven decks at 1.6 GHz for both frequencies with the 1.7 ns line window of the blocks and standby benches.
In the CI run of 13575b9 at tt the loop's own decks at 1.2 GHz gave line taps within 0.22 ps, interpolator steps within 0.08 ps and gate, receiver and replica delays within 0.03 ps of the blocks bench's at 1.6 GHz.

Settling bound
--------------

With the 1.6 GHz fits the stand-in's start phase at tt, 1.2 GHz moved from 6.04 to 6.12 ps, and the settling run (``signoff sim signoff/strobe_dll.toml loop --corner tt --at fin=1.2e9``, schematic, wire = 1, the first trial with sharing) walked from 368 to 359 as before, but then dithered over 358, 359 and 360.
The lock flag then needs four reversals within eight updates and set at the 19th update, so the flag had not been read three times by the bound of 160 cycles, and the bench reported lock_held 0.
The bound is now 192 cycles: one update on the preset, three ignored, a walk of up to 8 codes, eight updates for the lock rule over a three-code dither and two more reads of the flag are 22 updates, with two to spare.
A run still stops at its done; in the clean-clone CI run of 6d64e2a that case stopped at 184 cycles and the other five at 128 to 152 as before.
