Operating point of the line benches
===================================

With the input low, every selector leaf with its select low has both of its
series devices off, and so does the idle branch of every interpolator leg. The
node between them is held only by leakage. At ff and -40 C a chain of seven
cells with their selector leaves already failed the operating point (the
Newton iteration returned NaN and gmin and source stepping both failed), and
the full line bench failed it at tt as well. The failure came and went with
unrelated changes to the deck, and a shunt of 1e10 ohm on every node cured it
in one deck but not in another.

The line benches therefore skip the operating point (``uic``) and start from
every node at 0 V. The supply is on from time zero, every node settles within
a few tens of picoseconds, and the first clock edge comes at 100 ps. Every
measurement ignores crossings before 60 ps, because the settling produces
short pulses on the selector and interpolator outputs.
