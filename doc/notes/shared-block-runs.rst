Block runs shared between benches
=================================

The loop, blocks, standby and power benches each measure the line, selectors and interpolator (bench/line_taps.sp and bench/pi_steps.sp) at their corner, and the loop and blocks benches the detector, divider, gate, replica and receiver as well.
In the clean-clone CI run of commit 13575b9 these decks took about 310 CPU s a loop case (six cases), 250 to 300 s a blocks case, 120 s a standby corner and wire and 100 s a power case, and every corner ran each of them three or four times with the same netlist and header.

First fix, withdrawn
--------------------

bench/run_deck had a ``--shared`` mode that keyed a run by the content of everything it read (header without comments and without fin, parameters, cells, levels, deck, .spiceinit, model and OSDI files) and let a second bench of the same signoff run copy the figures of the first, counting the CPU where it ran.
It cut the CI run from 448 to 333 to 382 CPU minutes.

Why it went
-----------

A bench that copies figures from another bench's folder does not stand alone: run by itself it makes runs that in CI it took from elsewhere, so a figure it prints in CI was not made by its own invocation, and a fault in one bench's folder (a stale or partial copy, a lock left by a killed run) would move the figures of another.
Benches share no results and write no cache (design review, finding D5).
``--shared``, the ``shared_from`` marker, ``cpu_shared_s`` and the shared-folder cases of bench/run_deck_test are gone; every bench runs each deck it reads, and its cpu_s counts all of them.
bench/run_deck_test now checks an RC step with a known answer (17.4 ps at 10 kohm and 1 fF, twice the delay past the edge at 20 kohm), that the header keeps fin and takes a parameter, and that a missing levels file, a missing deck, an ngspice error and a transient stopped at 100 ps of 500 ps fail.

The CPU that the sharing saved is won back by shorter decks (design review, finding D6); the cuts and their checks are in the note on the CI run's CPU.

The loop bench runs all seven decks at 1.6 GHz for both frequencies with the 1.7 ns line window of the blocks and standby benches.
In the CI run of 13575b9 at tt the loop's own decks at 1.2 GHz gave line taps within 0.22 ps, interpolator steps within 0.08 ps and gate, receiver and replica delays within 0.03 ps of the blocks bench's at 1.6 GHz.

Settling bound
--------------

With the 1.6 GHz fits the stand-in's start phase at tt, 1.2 GHz moved from 6.04 to 6.12 ps, and the settling run (``signoff sim signoff/strobe_dll.toml loop --corner tt --at fin=1.2e9``, schematic, wire = 1) walked from 368 to 359 as before, but then dithered over 358, 359 and 360.
The lock flag then needs four reversals within eight updates and set at the 19th update, so the flag had not been read three times by the bound of 160 cycles, and the bench reported lock_held 0.
The bound is now 192 cycles: one update on the preset, three ignored, a walk of up to 8 codes, eight updates for the lock rule over a three-code dither and two more reads of the flag are 22 updates, with two to spare.
A run still stops at its done; in the clean-clone CI run of 6d64e2a that case stopped at 184 cycles and the other five at 128 to 152 as before.
