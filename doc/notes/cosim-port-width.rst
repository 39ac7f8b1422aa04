Port width of the Icarus bridge
===============================

The first ten-cycle wrapper gave the logic's 91 outputs to ngspice as one vector. The whole IP then ran with the wrong selects and with the gate closed, so the output never toggled after the first cycle. A test module with one set bit a position showed that the Icarus bridge of d_cosim passes a vector of up to 32 bits in order and scrambles a wider one, while several ports of up to 32 bits each arrive in order. The wrapper now gives its outputs as three ports of 32, 32 and 27 bits.
