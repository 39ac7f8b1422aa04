Supply ports of the wide levels
===============================

The first dll_line and dll_top had their supply ports last, past the 100th port. In a deck with parameters, ngspice 45 replaced those port names with the text of the parameter of the same name, so the supply node inside became ``{vdd}`` and floated, and the operating point failed. A test subcircuit with 140 ports showed that only a port named like a parameter is hit, and only past the 100th position. The supplies now lead the port list of both levels, and dll_line instances the two selector halves directly.
