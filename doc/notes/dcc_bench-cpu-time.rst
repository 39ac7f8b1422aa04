CPU time of the dcc bench
=========================

The dcc bench runs four decks at the corner: the adjuster with its DAC and both output buffers (bench/dcc_adj.sp), the pump in three lanes (bench/dcc_pump.sp), three copies of the comparator (bench/dcc_cmp.sp) and the output buffer (bench/obuf.sp).
Every transient runs at a 1 ps step, so the CPU time follows the simulated time.
The plan allows the bench about 1 CPU minute a corner, and it takes about 4.

========  =============================================================  =======
Deck      Simulated                                                      Time
========  =============================================================  =======
dcc_adj   74 cycles at 1.6 GHz over every DAC code and the analog range  46.2 ns
dcc_pump  2.5 ns equalised, 18 cycles released, 1.2 ns equalised         15.0 ns
dcc_cmp   12 ns auto-zero, 6 ns hold, 8 strobes 5 ns apart, 2 ns         55 ns
========  =============================================================  =======

The first run at tt, with the comparator deck that ramped its input over 48 strobes, took 245 s, of which the comparator took 127 s.
With the auto-zeroed comparator and a search of 10 strobes the bench took 209 s at tt, 223 s at ss and 204 s at ff, and 225 to 276 s a corner in the clean-clone CI runs of commits 915d8c1 and 5f0f7f9.
KLU on the three long decks gave the same figures in 237 s at tt against 247 s in the same hour, which is within the spread of the machine load, so it was not kept.
Saving only the vectors that the adjuster deck reads took 109 s against 112 s for the deck run beside it, also within the spread, and was not kept either.

Comparator search
-----------------

The offset search starts from a 4 mV step and takes 8 strobes.
It used to start from 16 mV and take 10, with the same last step of 0.03125 mV, so the resolution that the event model takes as its hold band is unchanged.
The span of +-8 mV is about three sigma of the auto-zeroed offset under mismatch (dcc_cmp-auto-zero-settling) and more than ten times the offset without mismatch at every corner (0.03 to 0.59 mV in the CI run of commit 5f0f7f9).
A threshold outside the span turns every decision the same way.
The deck then prints cmp_search_railed = 1, and the bench fails.
nstrobe and sar_step are set above the include of header.sp, so a run of the deck can widen the search (sar_step=16m nstrobe=10 gives the former one).

The run now ends 2 ns after the last strobe, when the last step has been applied and the last decision read, instead of a whole strobe period later.
Together the two changes take the deck from 68 to 55 ns.

Runs
----

Both runs are ``signoff sim signoff/strobe_dll.toml dcc --corner tt --out build/signoff/dcc_tt_before`` (and ``dcc_tt_after``) with DCC_JOBS=2, schematic, wire = 1, on the shared 8-core machine.
The first is of commit 904388d, the second of commit f7e01c0.

========  =======  =======
Deck      904388d  f7e01c0
========  =======  =======
dcc_adj   134.3    143.7
dcc_pump  62.3     77.6
dcc_cmp   77.2     55.3
obuf      0.7      1.4
cpu_s     274.5    278.0
========  =======  =======

All figures are CPU seconds.
The adjuster and pump decks did not change and took 7% and 24% longer in the second run, during which the load average of the machine was 14 to 16.
The comparator deck gave the same figures in both runs except cmp_delay_ps (59.43 against 59.44 ps).
The adjuster and pump figures and duty_cycles (81) did not change.
ss and ff were not run after the change.

Not met
-------

The bench stays about four times over its line.
The adjuster and pump decks hold about three quarters of the time and were not shortened.
The adjuster's 64 codes feed the edge check (adj_meas_failed) and the ramp margins at every code, and the pump's 16 released cycles feed the fit of its leak.
The adjuster deck alone takes more than twice the minute that the plan allows.

In the clean-clone CI run of commit e65ccf9 the dcc bench took 566 s over tt, ss and ff against 684 s in the CI run of commit 915d8c1, with duty_cycles 81, 84 and 501 as before, and is still about three times its line.

The adjuster, comparator and pump decks were shortened afterwards, and the bench now takes about 230 s a corner (doc/notes/cpu-cut-duty-benches.rst).
