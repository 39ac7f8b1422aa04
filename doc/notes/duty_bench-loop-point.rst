Loop point of the duty bench against its sweep
==============================================

The duty bench reads the code of each case from a DAC sweep taken with the pump equalised, and the closed run then judges the counter's steps against that code.
The closed loop does not settle on it.
It settles where the pump differential, as the comparator samples it, crosses the comparator's threshold, and at tt that lies two to four codes above the sweep's code.
Over tt, ss and ff the mean differential two codes below the sweep's code ranged from 0.6 to 25 mV, so the loop's point lies between about two codes below and four codes above the sweep's code.

The offset was found in closed runs of 114 cycles at tt, 1.33 GHz and 40% input, with three counter updates, started at codes 13 and 19 around a sweep's code of 16 (a reading of 15.5 before rounding).
The mean of vp - vn over two input cycles settled at the values below.

====  ==================  ========================
Code  Mean vp - vn (mV)   Step of the counter
====  ==================  ========================
13    22.5                up
14    18.9                up
15    14.5                up
18    1.1                 up
19    -3.4                up
====  ==================  ========================

One code moves the mean differential by 4.5 mV, and the mean is zero near code 18.2.
From code 19 the first step went down, at a strobe where the mean was still settling at -5.8 mV, and the later one went up at -3.4 mV.
The strobe samples the pump's ripple at a fixed phase, so the threshold lies about 4.5 mV below zero in terms of the mean, and the counter dithers about code 19.3.

Two parts of the offset were measured.
The ripple at the strobe accounts for about one code.
The rest, about 2.7 codes or 12 ps of high time, appears when the pump is released.
Equalised, vp and vn sit at 353 mV, and released they settle at 337 mV with the ripple on them, and the adjuster's edge at zero mean differential then differs from the equalised state.
Whether the common mode or the ripple causes it was not traced, because the adjuster is being redesigned.

The rows are not affected by the offset itself, since the analog path carries it as a pump differential.
Because the integrator leaks (dcc_pump's output resistance), a differential of 15 to 23 mV leaves 0.4 to 1.4% of duty error while the counter walks, which is why the duty bench now reads 50.36 to 51.39% at tt against 49.78 to 50.53% when it started on the sweep's code.

The bench therefore starts three codes below the sweep's code, so that a loop of the right sign walks up toward both codes and a loop of the wrong sign walks down, away from both.
A start above the sweep's code could fall between it and the loop's point, and a wrong sign would then walk toward the sweep's code and pass.
The pump differential cannot end near zero after two updates from that start, so the bench asks instead that the last step move the differential against the decision that made it (down after a high decision) by at least 0.5 mV within the four cycles after it.
In the tt run of the bench the last step took 2.2 to 2.4 mV off in every case.
At ff, 1.2 GHz and 60% input the mean differential was already 0.62 mV at code 57, two codes below the sweep's code (59), and after the step to 58 it went to -0.40 mV, across zero.
A first form of the rule asked for the distance from zero to shrink by 0.5 mV and failed that case, although the loop had reached its point.
If a corner puts the loop's point more than about two codes below the sweep's code, a loop of the right sign steps down before it reaches the tolerance of one code, and the bench fails that case.
