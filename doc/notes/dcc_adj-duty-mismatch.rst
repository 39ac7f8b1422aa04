Duty corrector under threshold mismatch
=======================================

The first duty_mismatch run (tt, seeds 1 to 6, sigma 30 mV / sqrt(nfin) on every device of the bias, adjuster, DAC, pump, comparator and both output buffers) met the 48 to 52% window for two seeds only.

.. list-table::
   :header-rows: 1

   * - Seed
     - Case
     - Start code
     - Code after the update
     - Output duty
   * - 1
     - 1.2 GHz, 40%
     - 40
     - 41
     - 50.12 to 50.43%
   * - 2
     - 1.2 GHz, 60%
     - 63
     - 63
     - 61.53 to 61.55%
   * - 3
     - 1.6 GHz, 40%
     - 13
     - 12
     - 48.12 to 54.16%
   * - 4
     - 1.6 GHz, 60%
     - 12
     - 11
     - 13.78 to 15.72%
   * - 5
     - 1.2 GHz, 40%
     - 31
     - 32
     - 48.55 to 50.06%
   * - 6
     - 1.2 GHz, 60%
     - 13
     - 14
     - 54.54 to 55.36%

The DAC sweeps, taken with the pump equalised, already show the faults, so they lie in the adjuster and DAC and not in the loop.
For seeds 3, 4 and 6 the pulse width jumps by 280 to 540 ps between codes 8 and 16, so no code near the target exists and the start code falls beside the jump.
For seed 4 the output pulse shrinks to under 100 ps at codes 0 and 8.
For seed 2 the whole code range moves the pulse by only 81 ps (605 to 524 ps) at 1.2 GHz and 60% input, against 417 ps needed, so the counter stays at 63.
The same blocks without offsets hold 49.4 to 50.8% at tt, ss and ff.
The ramp, trip and latch devices of the adjuster are 1-fin devices with 30 mV sigma, and the jumps have not been traced to a device yet.
The rows duty_mismatch_low and duty_mismatch_high are not met.
