Decision memory through the hold latch
======================================

With the sense-amplifier outputs driving the NAND hold latch directly, the flip point of the detector depended on the previous decision.
A sweep of the fb-to-ref offset upwards flipped at +0.35 ps and the same sweep downwards at -1.05 ps at tt.
The cause is the gate-to-drain charge of the latch inputs, which differs with the state of the latch output and so loads the two sense nodes unequally.

An inverter now buffers each sense node, and a NOR latch holds the result.
Both inverter outputs are low while the sense amplifier evaluates, so the load on the sense nodes no longer depends on the stored decision.
