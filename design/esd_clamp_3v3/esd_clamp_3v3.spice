* esd_clamp_3v3 -- RC-triggered VDD3-to-VSS power clamp for the 3.3 V domain (SKY130 g5v0d10v5 devices)
* Sizes from docs/esd_clamp_3v3_hand_analysis.md. W is the total width (nf fingers x W/finger);
* ad/as/pd/ps are those of fingers with 0.29 um diffusion per side (Magic's g5v0d10v5 generator).
*
*   VDD3 --R_det-- ndet --||C_det-- VSS    detector, tau = R_det*C_det = 0.59 us (tt, 27 C; hand analysis section 3)
*   ndet -> inv1 (P1/N1) -> n1 -> inv2 (P2/N2) -> n2 -> inv3 (P3/N3) -> gate
*   keeper: a weak pfet from VDD3 to n1, gated by n2, holds n1 high once triggered (hysteresis on the release)
*   gate -> M_clamp (nfet_g5v0d10v5, 5600 um, L = 1 um against leakage; drain VDD3, source VSS)
.subckt esd_clamp_3v3 VDD3 VSS
* detector: xhigh_po resistor (0.35 um wide, 43 um long) and a 30 x 30 um MIM capacitor: tau 0.35-0.90 us over the
* 63 corners with the resistor's TC (hand analysis section 3)
XRdet VDD3 ndet VSS sky130_fd_pr__res_xhigh_po_0p35 l=43
XCdet ndet VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* inverter 1: wide pfet, narrow nfet: trip point high in strong inversion (long hold); the wide pfet also pulls
* n1 up with VDD3 within the first ns of an ESD edge (hand analysis section 4)
XP1 n1 ndet VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=26.32 ps=32.9
* keeper (2 um / 1 um): raises inverter 1's release threshold while the clamp is on; weak enough that the 1 um
* nfet wins at DC and through a 1 ms power-up (1.5 um / 0.5 um latches at fs/125 C: hand analysis section 4)
XPK n1 n2 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 n1 ndet VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter 2: the nfet holds n2 low against P3's gate-source coupling while VDD3 rises (turn-on peak); the pfet
* wins against the nfet's subthreshold leakage at power-up (hot corners, VDD3 0.3-0.6 V)
XP2 n2 n1 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9
XN2 n2 n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=128 l=0.5 nf=16 ad=18.56 as=20.88 pd=68.64 ps=77.22
* inverter 3: drives the clamp gate (about 17 pF)
XP3 gate n2 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=80 ad=116 as=118.9 pd=423.2 ps=433.8
XN3 gate n2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=42.32 ps=52.9
* clamp fet: 200 fingers of 28 um, L = 1 um (leakage, hand analysis section 2; finger width: area, section 12)
XMclamp VDD3 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5600 l=1 nf=200 ad=812 as=820.12 pd=2858 ps=2886.58
.ends esd_clamp_3v3
