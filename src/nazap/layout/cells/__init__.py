"""One layout generator per block; each returns the laygo2 design and the netlist it intends."""
