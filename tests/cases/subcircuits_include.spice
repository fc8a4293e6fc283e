* ----------------------------------------------------------------------
* subcircuits_include.spice
* A netlist that pulls in another file
* ----------------------------------------------------------------------

.include subcircuits_first.spice
