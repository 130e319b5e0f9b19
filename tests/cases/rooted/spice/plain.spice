* Plain netlist
