Operating point of the gate at ff and -40 C
===========================================

The gate bench failed at ff with "timestep too small" at the initial time point, although the receiver alone ran.
At the operating point some series nodes of the NAND gates and tri-state inverters have both of their devices off.
At -40 C the leakage into such a node is too small to fix its voltage, and the BSIM-CMG devices add no conductance of their own, so the matrix is singular.
The bench sets rshunt to 1e10 ohm, which adds 0.07 nA at each node and changes no delay.
Every deck that contains these gates needs the same option or a start from initial conditions.
