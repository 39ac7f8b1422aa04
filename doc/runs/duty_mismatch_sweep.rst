Duty bench over 24 further seeds
.. csv-table::
   :header: Case, Seeds, "Duty, mean of mid", Duty sigma (mid), Duty range, Worst seed, Code mean (range), Code sigma

   "1.2 GHz, 40%", 24, 50.45%, 0.17%, 49.35-51.10%, 12, 11.67 (7-16), 2.43 (10.0 ps)
   "1.2 GHz, 60%", 24, 50.47%, 0.17%, 49.69-51.06%, 13, 50.75 (47-55), 2.45 (10.1 ps)
   "1.6 GHz, 40%", 24, 50.42%, 0.23%, 49.45-51.20%, 25, 16.38 (12-20), 2.32 (9.6 ps)
   "1.6 GHz, 60%", 24, 50.52%, 0.26%, 49.38-51.36%, 12, 46.25 (42-51), 2.35 (9.7 ps)

"mid" is the middle of each case's lowest and highest output duty; the code is the one the counter held after its last update. The settled code's sigma, 9.6 to 10.1 ps of pulse width at the DAC step, stands against the 11.6 ps that the budget of doc/sizing.rst (Duty adjuster) predicted from the adjuster's and DAC's offsets over seeds 1 to 24, and its 3-sigma of about 30 ps against the DAC span of about +-130 ps. The worst seed over all cases is seed 12 (49.38 to 51.36% at 1.6 GHz, 60%). The bench took 21,704 CPU s, on a machine that ran other simulations beside it.
