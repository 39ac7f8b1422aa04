Figure names in the failure search
==================================

The first run of the dcc bench at tt stopped with "a run failed", although the adjuster deck had finished and printed every figure.
ASAP7 runs abort with exit code 0, so the bench searches each ngspice log for "aborted" and "error", and the adjuster deck prints adj_mid_error_ps.
The search now leaves out the ``name = value`` lines of the log, so a figure name cannot fail a run, while an error message printed by ngspice or by a deck still does.
The blocks bench uses the same search.
