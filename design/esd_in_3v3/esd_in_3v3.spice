* esd_in_3v3 -- dual-diode input protection for a 3.3 V analog input (SKY130), on the 3.3 V rail clamp esd_clamp_3v3
* Sizes from docs/esd_in_3v3_hand_analysis.md (the 05v5 junction diodes are rated for the 3.3 V swing).
*   primary:   DUP  PAD -> VDD3 pd2nw_05v5_lvt (p+ in n-well), 400 um2 drawn as 25 fingers of 0.8 x 20 um
*              DDN  VSS -> PAD  pw2nd_05v5_nvt (n+ in native substrate), 400 um2 drawn as 25 fingers of 0.8 x 20 um
*              (one instance each with the fingers' summed area and perimeter; LVS adds them up)
*   series:    RS   PAD -> CORE 200 ohm (poly, res_generic_po 4 x 16 um: 4 squares, wide ends)
*   secondary: D2UP CORE -> VDD3, D2DN VSS -> CORE, 16 um2 each as 4 fingers
* Positive pad stress flows through DUP into VDD3 and the rail clamp esd_clamp_3v3; negative through DDN.
.subckt esd_in_3v3 PAD CORE VDD3 VSS
XDUP PAD VDD3 sky130_fd_pr__diode_pd2nw_05v5_lvt area=400 perim=1040
XDDN VSS PAD sky130_fd_pr__diode_pw2nd_05v5_nvt area=400 perim=1040
XRS PAD CORE sky130_fd_pr__res_generic_po w=4 l=16
XD2UP CORE VDD3 sky130_fd_pr__diode_pd2nw_05v5_lvt area=16 perim=46.4
XD2DN VSS CORE sky130_fd_pr__diode_pw2nd_05v5_nvt area=16 perim=46.4
.ends esd_in_3v3
