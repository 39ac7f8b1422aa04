Reversal at a coarse boundary
=============================

At a coarse boundary one selector carries all sixteen legs and the other carries none.
dll_ctrl moved the free selector on every falling lclk edge to the tap past the weighted one in the direction of the last step.
A code that arrived at a boundary going up therefore had its free selector moved up at once, and a late decision there, the next move of a dither, moved no code: the selector went back down on the falling edge and the leg moved one update later.

The settling run of the loop bench showed it at tt, 1.6 GHz once the divider's load was placed on ref (note on the divider load in the settling deck, clean-clone CI run of commit 5f0f7f9).
The dither spanned 110 to 112 with the boundary at 112, and the decisions ran early, early, late, late, late.
That is two reversals in five decisions, so the lock flag, which needs four reversals among the last eight decisions, never set.
A dither of two codes with a boundary at its upper code held one update at every visit in the same way.

In tracking and standby the free selector now stays on the tap the code came from, so a reversal at a boundary steps at the next update.
It moves ahead only after three decisions the same way, so that a walk steps every update, and after a step that the weight could not make (a blocked step), which it then serves one update later.
In search it moves ahead at once as before, so that a coarse step comes every update.
A walk that meets a boundary within its first two steps, and a three-code dither centred on the boundary code itself, still hold one update there.
Where decisions alternate at the boundary code, the free selector follows each one and the code stays at the boundary, which is then the lock point.

The logic bench case boundary_dither moves the fixed path so that the lock point falls on the nearest coarse boundary, then a quarter and a half fine step either way, at tt, ss and ff, 1.2 and 1.6 GHz.
It requires lock set and held and that every reversal right after a step moves the code at the next update.
With the earlier logic the same case failed at every corner and frequency (8 to 16 reversals without a step in the last 48 updates of a run); with the change it passes at all six.
The code override case now allows one update more for each coarse boundary that its walk of 40 codes crosses, because such a walk is not tracking and its selector moves only after a blocked step.

A first version kept the free selector in place in every tracking walk too.
In the loop bench at tt, ss and ff, 1.6 GHz (``signoff sim signoff/strobe_dll.toml loop --corner C --at fin=1.6e9``, schematic, with the divider's load in the settling deck) the settling runs then held one update where their walk crossed the boundary, and at tt the lock flag set at the 17th of 18 updates and did not reach the register domain before the end, so locked was 0 there.
The rule of three decisions the same way followed.
