Differential current while the pump is equalised
================================================

The equaliser shorts vp and vn through two 2-fin devices of about 25 kOhm, while the tails and loads kept running.
With the sense input running at 55% duty the equalised outputs stood 5 to 15 mV apart, depending on the corner.
In standby the output is gated low, every tail steers into vp, and 2.5 uA through the equaliser would hold vp about 60 mV below vn, which the adjuster turns into about 25 ps of falling-edge shift.
An auto-zero of the comparator against the equalised pump would have stored this difference as its offset.

While eq is high the chopper switches are now all open, the tails run into vdd and the loads into vss through their own dump devices.
No current then reaches vp or vn, and the equalised difference is under 0.35 mV at every corner.
The common-mode loop cannot act while the pump is equalised, so the common mode is held on the integrating capacitors and restored after release.
