* input_stage_3v3 -- the 3.3 V input stage esd_in_3v3's bandwidth is measured into (hand analysis section 6):
* the track phase of a sampler, a g5v0d10v5 transmission gate (nfet 10 um, pfet 20 um, L 0.5 um, closed)
* onto a 2 pF hold capacitor (MIM 31 x 31 um). IN is the protected CORE node, HOLD the sampled node.
.subckt input_stage_3v3 IN HOLD VDD3 VSS
XSN IN VDD3 HOLD VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16
XSP IN VSS HOLD VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends input_stage_3v3
