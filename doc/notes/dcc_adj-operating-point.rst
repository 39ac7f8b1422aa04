Operating point of dcc_adj at ff
================================

At ff (-40 C) the operating point of dcc_adj does not converge with the input held low, although it converges at tt and ss.
Gmin stepping, source stepping, node sets on the ramp and window nodes and a shunt resistance on every node all fail in the same way.
With the input held high the operating point converges at every corner.
The dcc_adj and dcc_loop testbenches therefore start their clock sources high, and a deck that places dcc_adj must start it with its input high as well.
