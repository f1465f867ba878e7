* A clamp-like schematic (as design/esd_clamp_1v8): one multi-finger clamp FET and the detector resistor.
.subckt clampcase VDD VSS
XRdet VDD ndet VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
XMclamp VDD gate VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.18 nf=4
XN3 gate n2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=4
.ends
