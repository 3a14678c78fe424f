* a netlist with no subcircuit in it
