* Extracted as Magic writes the clamp: fingers alternate orientation (drain and source swapped on every
* other finger, sharing diffusion), the resistor comes out with its ends reversed, ports sorted by name.
.subckt clampcase VSS VDD
X0 VDD.t1 gate.t1 VSS.t1 VSS.t0 sky130_fd_pr__nfet_01v8 w=10 l=0.18
X1 VSS.t2 gate.t2 VDD.t1 VSS.t0 sky130_fd_pr__nfet_01v8 w=10 l=0.18
X2 VDD.t2 gate.t3 VSS.t2 VSS.t0 sky130_fd_pr__nfet_01v8 w=10 l=0.18
X3 VSS.t3 gate.t4 VDD.t2 VSS.t0 sky130_fd_pr__nfet_01v8 w=10 l=0.18
X4 ndet VDD.t0 VSS.t0 sky130_fd_pr__res_xhigh_po_0p35 l=50
X5 gate.t0 n2 VSS.t4 VSS.t0 sky130_fd_pr__nfet_01v8 w=5 l=0.18
X6 VSS.t5 n2 gate.t0 VSS.t0 sky130_fd_pr__nfet_01v8 w=5 l=0.18
X7 gate.t5 n2 VSS.t5 VSS.t0 sky130_fd_pr__nfet_01v8 w=5 l=0.18
X8 VSS.t6 n2 gate.t5 VSS.t0 sky130_fd_pr__nfet_01v8 w=5 l=0.18
R0 VDD VDD.t0 0.1
.ends
