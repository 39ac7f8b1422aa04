Newton iterations in the line bench
===================================

The line, the selectors and the interpolator each ran at about three Newton
iterations a time point alone. Together they took fourteen, with about one
time point in ten rejected, and a bench of 2.75 ns took more than six minutes
at tt. The extra iterations came while the interpolator inputs were static.
The idle branch of every interpolator leg then holds a node between two off
devices, and its leakage and gate currents are of the order of the default
current tolerance (abstol, 1 pA), so the current test kept failing on nodes
that carry no signal.

The line benches set abstol to 1e-10 A. The iteration count fell to about
three a time point and the bench time by a factor of three to four. The tap
delays moved by less than 0.02 ps, because every switching current is in the
microampere range. A shunt of 1e10 ohm on every node (rshunt) and the KLU
solver did not help.
