Standby bench with threshold offsets
====================================

`STANDBY_SEED=N bash bench/standby tt 1.6e9` for seeds 1, 2 and 3, outside CI, schematic, wire = 1, with the level-shift adjuster and the bias block as committed before its rebuild. Every device of the duty corrector, bias and output buffers carries a threshold offset of sigma 30 mV / sqrt(nfin).

====  ================  ===================
Seed  phase shift (ps)  duty after exit (%)
====  ================  ===================
1     0.90              48.16 to 48.17
2     0.92              49.29 to 49.30
3     0.93              50.31 to 50.32
====  ================  ===================

Seed 1 gave 31.9% with the earlier adjuster. The standby bench holds the DAC at the code its own sweep found and keeps the pump equalised, so the duty after exit carries the sweep's reading of that code, within one DAC step, and seed 1 sits 0.16% inside the 48% limit.
