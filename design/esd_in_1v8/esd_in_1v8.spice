* esd_in_1v8 -- dual-diode input protection for a 1.8 V analog input (SKY130)
* Sizes from docs/esd_in_1v8_hand_analysis.md.
*   primary:   DUP  PAD -> VDD  pd2nw (p+ in n-well), 40 x 5 um
*              DDN  VSS -> PAD  pw2nd (n+ in p-well),  40 x 5 um
*   series:    RS   PAD -> CORE 200 ohm (poly, res_generic_po 1 x 4 um)
*   secondary: D2UP CORE -> VDD, D2DN VSS -> CORE, 4 x 2 um each
* Positive pad stress flows through DUP into VDD and the rail clamp esd_clamp_1v8; negative through DDN.
.subckt esd_in_1v8 PAD CORE VDD VSS
XDUP PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=200 perim=90
XDDN VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=200 perim=90
XRS PAD CORE sky130_fd_pr__res_generic_po w=1 l=4
XD2UP CORE VDD sky130_fd_pr__diode_pd2nw_05v5 area=8 perim=12
XD2DN VSS CORE sky130_fd_pr__diode_pw2nd_05v5 area=8 perim=12
.ends esd_in_1v8
