Receiver rise and fall balance
==============================

The first sizing of the receiver (first inverters 2 n and 3 p fins, output inverters 4 n and 6 p fins) gave a falling delay 2.6 ps longer than the rising delay at tt, at both outputs.
The cross-coupled pair aligns outp with outn but cannot correct an imbalance that both outputs share.
With the first inverters at 2 n and 4 p fins and the output inverters at 5 n and 6 p fins, the difference is under 0.6 ps at tt, ss and ff and 1.3 ps at ff, 105 C and 0.665 V.
