Operating point of the whole IP
===============================

The first whole-IP deck failed its operating point, with gmin and source stepping both failing. The pump's integrating capacitors have no DC path in differential mode, and the latches, the divider and the gate have more than one stable state. The loop decks now start with ``uic`` from presets: the bias voltages come from an operating point of the bias block alone at the same corner, the pump outputs are set to their common mode, and the whole-IP runs preset the divider to count 7. The logic is preset through its own registers, and its first update is ignored while the line fills.
