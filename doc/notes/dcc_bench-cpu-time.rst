CPU time of the dcc bench
=========================

The plan allows the dcc bench about 1 CPU minute a corner, and it takes 3.5 to 4 minutes.
The adjuster deck runs 74 cycles at 1.6 GHz over every DAC code and the analog range (90 to 115 s), the pump deck 16 released cycles with three lanes (55 to 66 s), and the comparator deck a 10-strobe offset search with three comparators (57 to 64 s).
The first run at tt, with the comparator deck that ramped its input over 48 strobes, took 245 s, of which the comparator took 127 s.
With the auto-zeroed comparator and its search the bench took 209 s at tt, 223 s at ss and 204 s at ff, and 222 to 247 s on a busier machine.
KLU on the three long decks gave the same figures in 237 s at tt against 247 s in the same hour, which is within the spread of the machine load, so it was not kept.
The search length cannot be shortened from the bench, because the comparator deck sets nstrobe after it includes the header.
The deck lengths set the CPU time, and the budget is not met.
