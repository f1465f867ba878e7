* Test case (own input): an early rev C draft of esd_clamp_1v8 whose keeper supply nk floats between two off pfets
* at DC (no timer nfet). At sf/-40 C and gmin 1e-15 ngspice's operating point fails gmin and source stepping and
* falls back to a transient op: its 'leakage' read 103.6 uA (and -156.9 uA elsewhere), where the true value is
* ~20 pA. tests/unit/test_dc_fallback.py holds that such a run is an error, not a figure.
* esd_clamp_1v8 -- RC-triggered VDD-to-VSS power clamp for the 1.8 V domain (SKY130)
* Sizes from docs/esd_clamp_1v8_hand_analysis.md. W is the total width (nf fingers x W/finger);
* ad/as/pd/ps are those of the laid-out fingers (0.29 um diffusion per side).
*
*   VDD --R_det-- ndet --||C_det-- VSS     detector, tau = R_det*C_det = 0.58 us (tt, 27 C)
*   ndet -> inv1 (hvt pfet / lvt nfet) -> n1 -> inv2 -> n2 -> inv3 -> gate
*   keeper: a weak pfet from VDD to n1, gated by n2, holds n1 high once triggered (hysteresis on the release)
*   gate -> M_clamp (2000 um nfet, drain VDD, source VSS)
.subckt esd_clamp_1v8 VDD VSS
* detector: xhigh_po resistor (0.35 um wide, 43 um long: tau 0.58 us at tt/27 C, 0.35-0.88 us over the corners with
* the resistor's TC, hand analysis section 3) and a 30 x 30 um MIM capacitor
XRdet VDD ndet VSS sky130_fd_pr__res_xhigh_po_0p35 l=43
XCdet ndet VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* inverter 1: strong high-Vt pfet, weak low-Vt nfet: trip ~0.6 VDD in strong inversion (long hold)
* but low in subthreshold (no trigger while VDD ramps through 0.3-0.6 V at power-up)
XP1 n1 ndet VDD VDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
* keeper (8 um / 0.5 um): raises inverter 1's release threshold while the clamp is on (hand analysis sections 3, 4)
XPK n1 n2 nk VDD sky130_fd_pr__pfet_01v8 w=16.0 l=0.5 nf=1 ad=4.640 as=4.640 pd=32.58 ps=32.58
XPKT nk ntim VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=0.18 nf=1 ad=4.640 as=4.640 pd=32.58 ps=32.58
XRtim VDD ntim VSS sky130_fd_pr__res_xhigh_po_0p35 l=292.0
XCtim ntim VSS sky130_fd_pr__cap_mim_m3_1 w=20.0 l=20.0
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
