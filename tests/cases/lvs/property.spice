* esd_in_1v8 -- dual-diode input protection for a 1.8 V analog input (SKY130)
* Sizes from docs/esd_in_1v8_hand_analysis.md.
*   primary:   DUP  PAD -> VDD  pd2nw lvt (p+ in n-well), 400 um2 drawn as 25 fingers of 0.8 x 20 um
*              DDN  VSS -> PAD  pw2nd nvt (n+ in p-well), 400 um2 drawn as 25 fingers of 0.8 x 20 um
*              (one instance each with the fingers' summed area and perimeter; LVS adds them up)
*   series:    RS   PAD -> CORE 200 ohm (poly, res_generic_po 4 x 16 um: 4 squares, wide ends)
*   secondary: D2UP CORE -> VDD, D2DN VSS -> CORE, 16 um2 each as 4 fingers
* Positive pad stress flows through DUP into VDD and the rail clamp esd_clamp_1v8; negative through DDN.
.subckt esd_in_1v8 PAD CORE VDD VSS
XDUP PAD VDD sky130_fd_pr__diode_pd2nw_05v5_lvt area=400 perim=1040
XDDN VSS PAD sky130_fd_pr__diode_pw2nd_05v5_nvt area=400 perim=1040
XRS PAD CORE sky130_fd_pr__res_generic_po w=4 l=20
XD2UP CORE VDD sky130_fd_pr__diode_pd2nw_05v5_lvt area=16 perim=46.4
XD2DN VSS CORE sky130_fd_pr__diode_pw2nd_05v5_nvt area=16 perim=46.4
.ends esd_in_1v8
