* Sign-off netlist stand-in, with no cells
