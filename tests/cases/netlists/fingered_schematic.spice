* The schematic of tests/cases/netlists/fingered_extracted.spice: one diode with the fingers' sums.
.subckt prot PAD CORE VDD
XDUP PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=24 perim=54
XRS PAD CORE sky130_fd_pr__res_generic_po w=4 l=16
.ends
