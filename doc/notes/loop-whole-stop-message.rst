Whole-IP run: a pause printed as a convergence failure
=======================================================

At the crossing ss, -40 C, 0.665 V, 1.6 GHz the loop bench's whole-IP run stopped on its done condition and printed ``doAnalyses: Too many iterations without convergence`` where the same stop at tt prints ``doAnalyses: pause requested``.
The bench took any doAnalyses line other than the pause as a failure and gave no figure (make loop-crossings at commit a0f0d9a, design review D9).

Cause
-----

Read in the run logs of a0f0d9a (build/loop/ss_cold_1.6e9 of that run):

- The whole-IP run's log holds ``Note: Starting dynamic gmin stepping`` and ``Note: Dynamic gmin stepping completed``: the transient's operating point did not converge in its first Newton attempt and was found by gmin stepping. The settling run at the same crossing starts with uic and has no such note, and its stop printed the pause.
- The condition was met (``11: condition met: stop when v(done) > 0.3``), the run ended 11 ps after done rose, and wrdata and the last print ran: the data are whole. The analysis did not fail at the stop; it paused.

Read in ngspice's source (imr/ngspice: src/frontend/spiceif.c, src/frontend/error.c, src/spicelib/parser/inperror.c, src/maths/ni/niiter.c, src/spicelib/analysis/cktop.c):

- if_run prints every code that doAnalyses returns, the pause included, through ft_sperror, whose text comes from INPerror.
- INPerror returns the global errMsg in place of the code's own text when errMsg is set, and clears it.
- NIiter sets errMsg to "Too many iterations without convergence" when it gives up outside a transient, which is what the operating point's first attempt did before gmin stepping took over; gmin stepping succeeded and nothing read the message. In the transient's own time steps NIiter leaves errMsg alone.

So the pause was printed with the message that the operating point had left behind before the first time step, 17.7 ns of simulated time earlier.
No node sits at a stiff point at the stop, and the stop meets no event of the co-simulation; the stop works as at tt.
This reading of ngspice's source was not checked by a run made to reproduce it: three small decks (an RC step, a diode at 5 V, an exponential source) all found their operating point without gmin stepping, so none of them printed the message.

Fix
---

Every bench now runs each deck through one script, bench/ngrun, which reads a run's log the same way for all of them.
A ``doAnalyses:`` line passes only as a pause: ``pause requested`` once a condition was met, or ``Too many iterations without convergence`` once a condition was met and the log shows an operating point completed by gmin or source stepping.
Without a met condition, or without the stepping, the same line fails as before, and so does every other doAnalyses line.
bench/ngrun_test holds a log of each kind (tests/cases/ngrun) and a real run stopped on a condition.

The whole-IP deck of that run with ``op`` in place of its transient (outside any bench) found no operating point at all at that crossing: dynamic gmin, true gmin and source stepping each failed, and the bias block's source nodes came out as nan.
The transient's own operating point, with its sources at their time-zero values, converged with dynamic gmin stepping in that run; it is the stiffest point of the whole-IP run at that crossing, and the bias block's start from 0 V there is where a change would begin.

The operating point at ss -40 C is not changed: gmin stepping finds it, and the whole-IP run starts from the stand-in's settled code as at every corner.
