* esd_clamp_1v8 -- RC-triggered VDD-to-VSS power clamp for the 1.8 V domain (SKY130)
* Sizes from docs/esd_clamp_1v8_hand_analysis.md. Widths are totals (W = nf x W/finger).
*
*   VDD --R_det-- ndet --||C_det-- VSS     detector, tau = R_det*C_det ~ 0.73 us
*   ndet -> inv1 (trip point ~0.7 VDD) -> n1 -> inv2 -> n2 -> inv3 -> gate
*   gate -> M_clamp (wide nfet, drain VDD, source VSS)
.subckt esd_clamp_1v8 VDD VSS
* detector: xhigh_po resistor (0.35 um wide) and MIM capacitor
XRdet VDD ndet VSS sky130_fd_pr__res_xhigh_po_0p35 l=54
XCdet ndet VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* inverter 1: pfet 2x the nfet -> trip point ~0.55 VDD (hold vs power-up, see hand analysis)
XP1 n1 ndet VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1 n1 ndet VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inverter 2
XP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XN2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.18 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* inverter 3: drives the clamp gate
XP3 gate n2 VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.18 nf=32 ad=23.2 as=24.65 pd=171.6 ps=182.325
XN3 gate n2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.45 ps=32.175
* clamp fet
XMclamp VDD gate VSS VSS sky130_fd_pr__nfet_01v8 w=2000 l=0.18 nf=200 ad=290 as=319 pd=2116 ps=2327.6
.ends esd_clamp_1v8
