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
* The settling run is 144 cycles, not about 100. Its lock flag, which must be set and held for two updates, set at the 15th to 17th of its 18 updates in every run above: three updates are ignored, the walk from a start five or more codes away takes five or more, and the flag then needs four reversals within eight updates, which takes eight where the dither spans three codes (tt and ff, 1.6 GHz; see the note on the three-code dither). It could not be shortened without a stop on the logic's done that ends at a whole number of divider cycles, which the whole-IP run's presets need, and that was not built yet.
* The whole-IP run is 468 s where it starts in its own dither (ss, 1.6 GHz) and 697 to 1,144 s where it first walks two or three codes (see the note on the lock point of the settling run against the whole IP).

Then three changes went in together: the settling deck loads ref with the divider's first stage (see the note on the divider load in the settling deck), dll_ctrl lets a dither reverse at a coarse boundary at the next update (see the note on a reversal at a coarse boundary), and the settling run stops at the end of the divider cycle in which the lock flag has been read at three updates in a row, at 160 cycles at most, from a start 4 or more fine steps away (see the note on the stop of the settling run).
In the clean-clone CI run of commit e65ccf9, with every other bench beside it, the runs took:

=========  ====  =====  ==============  ==========  =====  =====
Case       fits  probe  settle          line_start  whole  total
=========  ====  =====  ==============  ==========  =====  =====
tt 1.2     260   126    957 (160 cyc.)  80          645    2070
tt 1.6     241   94     720 (152 cyc.)  66          486    1607
ss 1.2     258   120    829 (136 cyc.)  79          594    1881
ss 1.6     236   103    720 (144 cyc.)  66          446    1570
ff 1.2     267   125    787 (128 cyc.)  79          706    1963
ff 1.6     239   100    671 (136 cyc.)  71          543    1625
=========  ====  =====  ==============  ==========  =====  =====

The six took 10,715 s (179 minutes) against 13,338 s in the CI run of commit 915d8c1.
Every whole-IP run started in its own two-code dither and stopped at its third update, about 20 cycles in, so the walk of two or three codes is gone; the whole-IP runs took 446 to 706 s against 468 to 1,144 s.
The settling runs gained little, because the lock flag needs eight updates with decisions both ways where the dither spans three codes (tt, 1.6 GHz) and the start at tt, 1.2 GHz lay 8 codes from its planned lock point of 360 (368, the nearest start with a coarse boundary on the way), so that run went to its bound.

Not met: the bench is still about twice its line in the plan (66 to 108 minutes).
The plan's 5 to 7 minutes for a settling run of about 100 cycles and 4 to 9 minutes for the whole IP hold for those lengths at the measured rate, but the settling runs need 128 to 160 cycles for the three ignored updates, the walk and the lock flag, and the fits and probe take 330 to 390 s a run against the plan's 120 s.

Then the block decks of the fits went to 1.6 GHz for both frequencies and are shared with the blocks, standby and power benches of the same signoff run (see the note on block runs shared between benches), and the settling bound went to 192 cycles for a three-code dither that the changed fit gave at tt, 1.2 GHz.
In the clean-clone CI run of commit 6d64e2a, with every other bench beside it, the runs took:

======  ==================  =====  ===============  ==========  =====  =====
Case    fits (own, shared)  probe  settle           line_start  whole  total
======  ==================  =====  ===============  ==========  =====  =====
tt 1.2  29, 188             128    1018 (184 cyc.)  79          608    1862
tt 1.6  186, 30             100    658 (152 cyc.)   52          485    1481
ss 1.2  187, 30             127    733 (136 cyc.)   76          555    1678
ss 1.6  28, 188             103    647 (144 cyc.)   53          435    1266
ff 1.2  98, 124             131    699 (128 cyc.)   76          678    1682
ff 1.6  124, 98             102    606 (136 cyc.)   51          524    1408
======  ==================  =====  ===============  ==========  =====  =====

The total counts only the fits that ran in the case itself; "shared" are those it copied from the other frequency or from the blocks bench, which count where they ran.
The six took 9,377 s (156 minutes) against 12,700 s in the CI run of 13575b9, and the blocks bench 654 s against 1,518 s; part of that is a lighter load on the machine, since the benches that did not change took 8 to 23% less as well.
The settling run at tt, 1.2 GHz dithered over 358, 359 and 360 and stopped at 184 cycles, 24 past the bound of 160 before.

Not met: the bench is still over its line (93 minutes in the plan, or 111 with the blocks bench's fits that it now runs), by the settling runs (606 to 1,018 s against 300 to 420 s) and the whole-IP runs (435 to 678 s against 240 to 540 s).
The settling runs are 128 to 184 cycles against about 100 in the plan, for the reasons above, and their deck has about 560 transistors against the plan's 320: the adjuster (126), the pump (80), the detector (69) and the two standby gates (46 each) make most of it.
