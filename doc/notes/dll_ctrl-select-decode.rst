All-zero selects from the decode
================================

The selects and the thermometer were decoded in one always_comb block that first cleared every output and then set the selected bits.
In an Icarus run of the logic around a toy line, every weight step then produced a zero-width event on sel_even and sel_odd, and a monitor of selector moves reported each one as a selector moved while it carried weight.
Through d_cosim such an event may reach the line as a select that is briefly not one-hot.

The selects are now continuous shifts of the indices (sel_even is 1 shifted by even_idx) and the thermometer is a shifted mask, so an output changes only when its own index or weight changes.
The same monitor reports no move in 90 lock runs from reset.
