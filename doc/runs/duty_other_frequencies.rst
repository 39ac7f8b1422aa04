Duty bench at other frequencies
===============================

Run: ``DUTY_CASES="1.33e9:0.4 1.33e9:0.6 1.47e9:0.4 1.47e9:0.6" bash bench/duty tt`` with DUTY_JOBS=2, outside signoff and outside CI, at commit e485b7e on the shared 8-core machine (schematic, wire = 1).
Before the code changes of the sweep were put on whole picoseconds, the sweep at 1.47 GHz stopped with a time step too small at its last code change (the note on the code changes of the DAC sweep), and the one at 1.33 GHz ran through.

Each case starts three codes below the code of the sweep at its frequency, the counter steps at input cycles 16 and 64, and the run ends at cycle 68.
The pump differential is the mean of vp - vn over two input cycles, before the second strobe and at the end of the run.

=============  ==========  =====  ======  ===========  ========  ========  ========  =======
Case           Sweep code  Start  Steps   Strobe (mV)  End (mV)  Duty min  Duty max  CPU (s)
=============  ==========  =====  ======  ===========  ========  ========  ========  =======
1.33 GHz, 40%  16          13     14, 15  18.92        16.57     50.485    51.107    82.3
1.33 GHz, 60%  49          46     47, 48  18.40        16.13     50.486    51.073    99.0
1.47 GHz, 40%  17          14     15, 16  18.44        16.17     50.468    51.144    85.4
1.47 GHz, 60%  48          45     46, 47  17.11        14.92     50.411    51.065    92.7
=============  ==========  =====  ======  ===========  ========  ========  ========  =======

Steps are the codes after the two updates, strobe and end are the means of vp - vn, and the duty figures are in percent.

Both sweeps kept every pulse and took 26.9 s (1.33 GHz) and 27.7 s (1.47 GHz).
Every step went toward the sweep's code, and the last one took 2.2 to 2.3 mV off the differential, so every case converges by the bench's rules.
Over the four cases the output duty was 50.41 to 51.14%, and the bench took 414 CPU seconds.
ss and ff were not run at these frequencies.
