Loop bench at every corner
==========================

Run: ``bash .ci/run`` in a fresh clone, which builds the tools, runs the unit tests and then ``signoff run signoff/strobe_dll.toml`` whole. signoff ran the loop bench at tt, ss and ff and at 1.2 and 1.6 GHz, six runs in parallel on an 8-core machine. The whole CI run took 1,115 s of wall time. Every figure below is from the schematic with wire loads at their stated values. The settling run has the line, selectors, interpolator and divider behavioural, fitted at the corner in the same bench run. The ten-cycle runs are the whole IP on transistors, one at each code of the settled dither.

The verdict of that run was SIGNOFF FAIL, only because the pending list still held the rows lock and phase_error, which were met. Both rows have been removed from the list since.

Results
-------

=======  =======  ========  =========  ==========  ===========  ==========  ===========  ======  ===========
Corner   fin      line      planned    settled     lock flag    decisions   output to    locked  phase error
                  range     lock, inv  dither                   at the two  pins (ps)            (ps)
                  (ps)                                          codes
=======  =======  ========  =========  ==========  ===========  ==========  ===========  ======  ===========
tt       1.2 GHz  848       480, 0     479 to 480  set, held    early,      +0.80,       1       1.15
                                                                late        +1.50
tt       1.6 GHz  848       229, 0     227 to 229  set, held    early,      -0.04,       1       0.86
                                                                early       +1.76
ss       1.2 GHz  1122      242, 0     239 to 241  set, held    late,       +1.95,       1       2.80
                                                                late        +3.66
ss       1.6 GHz  1122      53, 0      50 to 51    set, held    early,      +2.24,       1       2.77
                                                                early       +3.30
ff       1.2 GHz  659       137, 1     136 to 137  set, held    early,      -0.29,       1       0.04
                                                                early       +0.37
ff       1.6 GHz  659       463, 0     461 to 462  set, held    early,      -0.29,       1       0.02
                                                                early       +0.26
=======  =======  ========  =========  ==========  ===========  ==========  ===========  ======  ===========

Every ten-cycle run counted 8.01 reference cycles between logic-clock edges and corrected in the direction of its detector decision. In four of the six cases both codes of the dither read the same way on transistors, because the whole-IP line and the fitted stand-in differ by about a fine step at the settled code. The phase error is the mean of the two codes with equal weight. Where both codes read the same way, the whole-IP loop would dither up to one code beyond them, so its own phase error can be larger by up to one fine step (0.6 to 1.3 ps by corner), which still leaves every corner under the 6 ps limit. At ss it is positive at both codes, so the output sits about 2.8 ps late of the pins there. That offset has not been traced to a block yet, though the replica bench gave +1.3 ps of replica mismatch at ss.

CPU
---

The settling runs took 403 to 519 s and the ten-cycle runs 205 to 337 s each. Both are within the plan (12 to 16 minutes, and 3 to 4 minutes) except the ten-cycle runs at 1.2 GHz and at ff 1.6 GHz, which took 4.2 to 5.6 minutes while six bench runs shared the machine.
