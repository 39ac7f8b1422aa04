Selector port count in ngspice
==============================

The first selector was one subcircuit of 134 ports with the supplies last. In a deck with parameters (every deck here has them, through the header), ngspice 45 replaced the supply port, which sits past the 100th position and has the name of the ``vdd`` parameter, with the text of that parameter. Every gate of the selector then floated near 0 V and the simulation slowed to a crawl. The same deck without parameters bound all 134 ports.

The two trees are written as ``tapsel_even`` (69 ports) and ``tapsel_odd`` (67 ports), each with its supplies well inside the first 100 ports. ``tapsel`` keeps the full port order and only instances the two halves, and the parent level dll_line instances the halves directly. A later test with 140 ports showed that only a port named like a parameter is hit, and only past the 100th position, so any wider subcircuit must put its supplies first.
