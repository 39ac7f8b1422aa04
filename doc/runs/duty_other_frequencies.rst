Duty bench at other frequencies
===============================

Run: ``DUTY_CASES="1.33e9:0.4 1.33e9:0.6 1.47e9:0.4 1.47e9:0.6" bash bench/duty tt`` with DUTY_JOBS=2, outside signoff and outside CI, at commit d798397 (the level-shift adjuster with its run latch and the rebuilt bias; schematic, wire = 1).
Before the code changes of the sweep were put on whole picoseconds, the sweep at 1.47 GHz stopped with a time step too small at its last code change (the note on the code changes of the DAC sweep).

Each case starts three codes below the code of the sweep at its frequency and runs for two counter updates.

.. csv-table::
   :header: Case, Sweep code, Converging, Duty min (%), Duty max (%)

   "1.33 GHz, 40%", 14, yes, 50.20, 50.82
   "1.33 GHz, 60%", 50, yes, 50.16, 50.70
   "1.47 GHz, 40%", 16, yes, 50.03, 50.73
   "1.47 GHz, 60%", 48, yes, 50.29, 50.90

Both sweeps kept every pulse and every case converged by the bench's rules. Over the four cases the output duty was 50.03 to 50.90%, and the bench took 1,031 CPU seconds on a machine that ran other simulations beside it.
ss and ff were not run at these frequencies.
The record before this one, at commit e485b7e with the earlier adjuster, gave 50.41 to 51.14%.
