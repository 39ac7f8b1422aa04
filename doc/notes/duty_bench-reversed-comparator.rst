Reversed comparator in the duty and dcc benches
===============================================

Neither bench could fail on a comparator of the wrong sign.
The duty bench started at the code its DAC sweep found and ran 48 cycles, with one strobe and one counter step.
With the comparator's inputs swapped at tt, 1.6 GHz and 40% input, the counter stepped from 18 to 17, away from the target, the pump differential grew from 8.0 to 12.6 mV, and the case still read 50.82 to 51.25% (design review, finding D3).
In the dcc bench the comparator deck's offset search stepped its input against each decision as if dec were high for vp above vn.
A reversed comparator turned the search away from its threshold, the search ran into the end of its range, and the bench stopped on cmp_search_railed without a duty_cycles figure, which counts as a crash and not as a caught fault.

The comparator deck now gives the first strobe 20 mV of vp above vn and keeps its decision as cmp_polarity (+1 for dec high, -1 for dec low, 0 where dec stays near mid-supply).
The offset search runs from the second strobe with the step's sign taken from that decision, over the same eight strobes and with the same 0.03 mV last step, and the run is one strobe period (5 ns) longer.
The dcc bench fails on a polarity of 0 and passes the figure to the model, whose comparator is asserted below its threshold for -1.
The duty bench now starts three codes below the sweep's code and judges two counter steps and the pump differential after them (the note on the loop point of the duty bench against its sweep).

The planted fault cmp_swap swaps the comparator's inputs at its preamplifier.

=======================================  ============  =====================
Run at tt (schematic, wire = 1)          Without       With cmp_swap
=======================================  ============  =====================
dcc_cmp: cmp_offset_mv                   0.21875       0.21875
dcc_cmp: cmp_polarity                    1             -1
dcc_cmp: cmp_delay_wrong                 0             7
dcc: duty_cycles (model)                 81            20,000
duty, 1.6 GHz, 40%: counter              15, 16, 17    15, 14, 13
duty, 1.6 GHz, 40%: vp - vn (mV)         17.1, 14.9    26.2, 28.4
duty, 1.6 GHz, 40%: duty_min, duty_max   50.37, 51.12  0, 100 (walk away)
=======================================  ============  =====================

The dcc runs are ``signoff sim signoff/strobe_dll.toml dcc --corner tt`` with DCC_JOBS=2, in the worktree and in a copy with the patch applied.
The differential is the mean over two input cycles before the second strobe and at the end of the run.
Without the fault the comparator deck gave the figures of the deck before the change (offset 0.21875 mV, decision time 59.44 ps against 59.43 ps), and its CPU time was 54.4 s against 55.3 s in the last recorded run of the old deck.
