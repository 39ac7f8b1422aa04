Comparator offset under mismatch
================================

The comparator is symmetric, so its offset without mismatch is zero to within the 0.2 mV step of the dcc_cmp testbench at every corner.
With a threshold offset of sigma 30 mV / sqrt(nfin) drawn for every device (six fixed seeds, tt, a ramp of 2 mV steps), the input-referred offset had an rms of 26 mV and ranged from -39 mV to +35 mV.
The 4-fin input pair accounts for about 21 mV of this, and the 2-fin cross-coupled devices for the rest.

The duty loop drives the pump's differential output to the comparator offset instead of to zero, so the offset moves the pump's operating point and not the average duty.
Whether that is acceptable depends on how strongly the pump's mismatch varies with its output voltage.
By estimate, four times the fins on the input pair and the cross-coupled nmos would halve the offset and raise the kickback roughly fourfold, from 0.6 mV to about 2.5 mV on 100 fF.
This run is not part of the dcc_cmp testbench.
