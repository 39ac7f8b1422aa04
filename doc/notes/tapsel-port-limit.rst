Selector port count in ngspice
==============================

The selector has 134 ports. When a deck uses parameters (every deck here does,
through the header), ngspice 45 binds only the first 100 ports of a subcircuit
instance. The ports after the hundredth were left unconnected, and the supply
port was even replaced by the text of the ``vdd`` parameter, so every gate of
the selector floated near 0 V and the simulation slowed to a crawl. The same
deck without any parameter bound all 134 ports.

The two trees are therefore written as ``tapsel_even`` (69 ports) and
``tapsel_odd`` (67 ports). ``tapsel`` keeps the full port order and only
instances the two halves, for netlisting. Decks and parent levels must instance
``tapsel_even`` and ``tapsel_odd`` directly. Any other subcircuit with more than
100 ports has the same problem.
