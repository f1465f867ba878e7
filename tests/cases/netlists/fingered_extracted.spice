* A hand-written extracted netlist (Magic's style): the schematic's XDUP drawn as three fingers,
* XRS once, its ends written in the other order; node suffixes .tN from the R extraction.
.subckt prot PAD VDD CORE
X0 PAD.t1 VDD.t0 sky130_fd_pr__diode_pd2nw_05v5 area=8 perim=18
X1 PAD.t2 VDD.t1 sky130_fd_pr__diode_pd2nw_05v5 area=8 perim=18
X2 PAD.t3 VDD.t2 sky130_fd_pr__diode_pd2nw_05v5 area=8 perim=18
X3 CORE.t0 PAD.t0 sky130_fd_pr__res_generic_po w=4 l=16
R0 PAD PAD.t0 1.5
.ends
