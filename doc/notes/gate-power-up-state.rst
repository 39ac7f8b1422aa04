Power-up state of the enable latches
====================================

The master and slave latches of the gate have no reset, and the operating point can leave the slave holding a 1.
The first bench found one full pulse at out in the first clock cycle with en low.
Because en is low for many cycles after power-up (bias settling and reset synchronisation), the slave is cleared on the first falling edge of the selected clock.
The bench starts the latches in that cleared state with an initial condition on master_b and en_l.
