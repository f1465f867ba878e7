* esd_clamp_1v8 (rev C) -- RC-triggered VDD-to-VSS power clamp for the 1.8 V domain (SKY130)
* Sizes from docs/esd_clamp_1v8_hand_analysis.md (rev C: section 14). W is the total width (nf fingers x W/finger);
* ad/as/pd/ps are those of the laid-out fingers (0.29 um diffusion per side).
*
*   VDD --R_det-- ndet --||C_det-- VSS     detector, tau = R_det*C_det = 0.58 us (tt, 27 C)
*   ndet -> inv1 (hvt pfet / lvt nfet) -> n1 -> inv2 -> n2 -> inv3 -> gate
*   keeper: a pfet from nk to n1, gated by n2, holds n1 high once triggered (hysteresis on the release);
*   its supply nk comes from a timer: VDD --R_tim-- ntim --||C_tim-- VSS (tau_tim ~ 4.5 tau_det), ntim -> inv_t
*   (strong pfet, weak nfet) -> nk. While the timer runs (ntim well below VDD: an event, or a supply ramp) nk = VDD
*   and the keeper holds; once ntim is back at VDD, nk = 0 and the keeper has no current: the release never
*   depends on the keeper losing a ratio fight (rev B latched that way at ss and fs, 125 C).
*   gate -> M_clamp (2000 um nfet, drain VDD, source VSS)
.subckt esd_clamp_1v8 VDD VSS
* detector: xhigh_po resistor (0.35 um wide, 43 um long: tau 0.58 us at tt/27 C, 0.35-0.88 us over the corners with
* the resistor's TC, hand analysis section 3) and a 30 x 30 um MIM capacitor
XRdet VDD ndet VSS sky130_fd_pr__res_xhigh_po_0p35 l=43
XCdet ndet VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* inverter 1: strong high-Vt pfet, weak low-Vt nfet: trip ~0.6 VDD in strong inversion (long hold)
* but low in subthreshold (no trigger while VDD ramps through 0.3-0.6 V at power-up); rev C: pfet 16 um (was 12) so
* that a 3.6 V overshoot on a 1.98 V rail still fires the extracted clamp at -40 C (hand analysis section 14)
XP1 n1 ndet VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16
* keeper (16 um / 0.5 um): raises inverter 1's release threshold while the clamp is on (hand analysis sections 3, 4,
* 14); its source is the timer's output nk, not VDD
XPK n1 n2 nk VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16
* timer: xhigh_po 0.35 um x 872.93 um (drawn as a 22-stripe serpentine; the length is the extracted one) and a
* 14 x 14 um MIM: tau_tim 2.6 us at tt/27 C, 4.5 x the detector's at every corner (same devices, same corners)
XRtim VDD ntim VSS sky130_fd_pr__res_xhigh_po_0p35 l=872.93
XCtim ntim VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* timer inverter: strong pfet (16 um / 0.18 um) supplies the keeper while ntim is low; a weak nfet (0.42 / 1 um)
* grounds nk once ntim is high, so nk never floats between two off devices (the DC solution of a floating nk did not
* converge at gmin 1e-15)
XPKT nk ntim VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16
XNKT nk ntim VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 n1 ndet VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter 2
XP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XN2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.18 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
* inverter 3: drives the clamp gate (about 4 pF)
XP3 gate n2 VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.18 nf=32 ad=23.2 as=24.65 pd=82.32 ps=86.9
XN3 gate n2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
* clamp fet: 200 fingers of 10 um
XMclamp VDD gate VSS VSS sky130_fd_pr__nfet_01v8 w=2000 l=0.18 nf=200 ad=290 as=292.9 pd=1058 ps=1068.6
.ends esd_clamp_1v8
