CPU time of the loop bench
==========================

The plan allows the loop bench 11 to 18 CPU minutes a run: 2 for the block fits and the probe, 5 to 7 for a settling run of about 100 cycles, and 4 to 9 for the whole IP from the settled state.
The runs below are ``signoff sim signoff/strobe_dll.toml loop --corner C`` for tt, ss and ff (schematic, wire = 1), three commands at once on 8 cores, with the standby and power benches running beside them for part of the time.

=========  ======  =====  ======  ==========  =====  ======
Case       fits    probe  settle  line_start  whole  total
=========  ======  =====  ======  ==========  =====  ======
tt 1.2     276     141    942     76          1144   2580
tt 1.6     249     103    743     61          712    1868
ss 1.2     273     118    942     68          1039   2441
ss 1.6     251     103    760     63          468    1644
ff 1.2     284     148    939     81          697    2149
ff 1.6     264     108    737     68          780    1957
=========  ======  =====  ======  ==========  =====  ======

All figures are CPU seconds; the whole is 12,640 s, 211 minutes, against 66 to 108 minutes in the plan.
The clean-clone CI run of commit 22f9773 took 1,851 to 3,171 s a run, and that of commit 915d8c1, with these changes and every other bench beside it, 1,641 to 2,839 s, 13,338 s in all; the whole CI run took 28,926 CPU seconds (482 minutes) against about 270 minutes in the plan, because CPU seconds grow when every core is busy (the tapchange runs, whose decks did not change, took 148 to 242 s against 144 to 198 s in the run of commit 22f9773) and the other benches are over their lines as well (their own notes).

Where it goes:

* The fits are the detector, line, interpolator, divider, gate, replica and receiver decks, which the event model's run of the same phase step needs. The detector deck alone is 87 to 95 s.
* The probe was 48 cycles, 230 to 310 s in CI. It now names vdd and runs 20 cycles (see the note on the duty adjuster after a static line output), 103 to 148 s.
* The settling run is 144 cycles, not about 100. Its lock flag, which must be set and held for two updates, set at the 15th to 17th of its 18 updates in every run above: three updates are ignored, the walk from a start five or more codes away takes five or more, and the flag then needs four reversals within eight updates, which takes eight where the dither spans three codes (tt and ff, 1.6 GHz; see the note on the three-code dither). It cannot be shortened without a stop on the logic's done that ends at a whole number of divider cycles, which the whole-IP run's presets need; that is not built.
* The whole-IP run is 468 s where it starts in its own dither (ss, 1.6 GHz) and 697 to 1,144 s where it first walks two or three codes (see the note on the lock point of the settling run against the whole IP).

Not met: the bench stays over its line in the plan by about a factor of two. The stand-in's remaining offset is traced to the divider's load on ref (see the note on the divider load in the settling deck); with that load placed, once the lock rule meets a three-code dither, the whole-IP runs start in their own dither and stop after 20 to 28 cycles, as all six did there.
