Divider load on ref in the settling deck, and the lock flag on a three-code dither
=================================================================================

In the whole-IP run at tt, 1.6 GHz of the clean-clone CI run of commit 915d8c1, fb - ref at a given code came 0.3 to 0.65 ps later than in the settling run (see the note on the lock point of the settling run against the whole IP).
Split on the same runs (``dllmeas phase`` on settle.dat and whole.dat, schematic, wire = 1, code 111): ckp to ref 25.14 ps in the settling run against 25.64 ps in the whole IP, ref to dqs -24.96 against -24.58 ps, dqs to fb 24.38 ps in both, and the 20 to 80% rise of ref 7.51 against 8.35 ps.
The replica side is the same; ref is slower in the whole IP, because there it also drives the divider's first stage, which the settling deck leaves out, its divider being behavioural.

Tried: the settling deck (bench/loop_settle.sp, which the loop, standby and power probes use too) loaded ref with a copy of div8_tspc, the divider's first stage, as the gate is loaded with a copy of the line's input stage.
The probe at tt, 1.6 GHz then read fb 0.45 ps later against ref (``LOOP_MODE=probe bash bench/loop tt 1.6e9``).
In the clean-clone CI run of that commit (5f0f7f9, /work/clean7 on this machine) the settled dithers moved one or two codes down, onto the codes where the whole IP had turned in the run of 915d8c1: tt 1.2 GHz 359 to 361, ss 1.2 GHz 109 and 110, ff 1.2 GHz 703 and 704, ff 1.6 GHz 379 and 380, ss 1.6 GHz 204 and 205, tt 1.6 GHz 110 to 112.
Every whole-IP run started in its own two-code dither (tt 359 and 360, 111 and 110; ss 109 and 110, 204 and 205; ff 704 and 703, 380 and 379) and took 552 to 756 CPU s, against 468 to 1,144 s in the run of 915d8c1, though for its first 32 minutes that CI run shared the machine with another one. Phase errors were 0.40, 0.66 / 0.73, 0.42 / 1.17, 1.37 ps.

But at tt, 1.6 GHz the settling run did not hold the lock flag, so locked was 0 and the rows lock and lock_tt failed there.
Its decisions from update 9 on ran early, early, late, late, late: the dither spans 110 to 112, and 112 is a coarse boundary (tap 7 with all sixteen legs), where the step down waits one update for the free selector, so a late decision there moves no code.
That is two reversals in five decisions, and dll_ctrl sets the flag on four reversals among the last eight decisions, which such a pattern never reaches; a plain three-code dither, two reversals in four, reaches it only in some phases of the window, which is why the flag set as late as the 15th to 17th of 18 updates in the other runs.
The whole-IP run at that corner dithered over two codes in its four updates, so the run does not show whether the IP itself dithers over three codes there; the three-code dither of the settling run comes at least partly from the stand-in's timing error of up to one time step (see the note on the three-code dither).
A detector near its flip point with noise on the edges visits three codes as well, so the rule is marginal for the IP too.

The deck change is therefore not placed: it would have failed a row whose cause is in the logic's lock rule.
What remains to be done, in the logic first: a lock rule that a three-code dither with a boundary hold meets (for example reversals counted over the codes visited, or the code spread of the last eight updates), with logic bench cases for both patterns, and then the divider load in the settling deck.

Placed after the logic was changed: in tracking the free selector stays on the tap the code came from unless three decisions went the same way, so the reversal at 112 steps at the next update and the dither of 110 to 112 reads early, early, late, late, which meets four reversals among eight decisions (see the note on a reversal at a coarse boundary).
The settling deck loads ref with the divider's first stage again.
