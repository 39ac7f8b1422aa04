Clock parameter in the receiver bench
=====================================

A clock frequency passed to the bench runner was ignored, and a run at 1.2 GHz reported a period of 625 ps.
The runner writes the value into the header, and the deck defined its own default after including the header, so the later definition won.
The default is now defined before the header is included, and the benches print the measured period or use it, which shows the frequency that was run.
