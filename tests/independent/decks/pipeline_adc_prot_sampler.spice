* Independent check: the ENOB the input protection costs pipeline_adc (rows r_src_max_protected,
* fin_max_protected, enob_protected_rsrc, enob_loss_1k_protected, enob_loss_3k_protected), written apart from
* benches/pipe_stage.spice.j2 (stage 1 and stage 2 at transistor level in every case, a 12-level ramp fitting stage
* 1's transfer, then a 32-sample sine through the stage-composed converter, nazap.pipeline).
* Here only the input network is simulated, with stage 1's own sampling network behind it:
*   source (a sine of its own phase) -> R_S -> esd_in_1v8 (the extracted view: corner.spice's extra include, the
*   file the kit's bench includes) -> stage 1's two bottom-plate transmission gates (pa_tg_in), CS and CF (the
*   design's MIMs), the top-plate switch (the design's low-Vt nfet on its bootstrap pa_boot, VIN at VCM), the
*   feedback switch (pa_tg from CF's bottom plate to the output) and one DAC switch (pa_tg from CS's bottom plate
*   to the DAC level): the design's subcircuits and devices.
* What stands for the rest of the stage: the opamp is a linear transconductor (5 mS into 0.5 pF and 20 Mohm:
* A0 = 1e5, 1.6 GHz; the flip-around settles in ~0.2 ns), its output held at VCM while P1 is high (an ideal switch,
* as the design's XSO); the sub-ADC decides on the source voltage held at the sampling edge (an ideal track and
* hold, no load on the input), the DAC level VCM + Vr above VCM + Vr/4, VCM - Vr below VCM - Vr/4, else VCM. So in
* the amplify phase the bottom plates hold the DAC level and the residue as in the converter, and the input network
* recharges them at every sampling phase (the memory R_S and the protection's capacitance cause) while tracking
* through the input-dependent switch resistance and junction capacitance (the distortion). Stage 1's comparators
* (a few fF on VIN, kicking after the sampling edge) and stage 2 are left out.
* The sampled value of each case is read in Python: at the end of the amplify phase the flip-around MDAC's output
* (CS = CF) is VOUT = 2 x - VDAC, so x = (VOUT + VDAC) / 2 is the charge the top plate took at the sampling edge,
* referred to the input. The test quantises it ideally (8 bits over 0.6-1.2 V) and fits a sine.
* Cases (one copy each, sharing only VDD, VCM and the clocks): 0 bare 9.375 MHz, 1 R_S = 1 kohm + esd_in_1v8 at
* 9.375 MHz, 2 3 kohm at 9.375 MHz, 3 bare 3.125 MHz, 4 1 kohm at 3.125 MHz (15 and 5 cycles in 32 samples at
* 20 MS/s, the rows' tones: CI's cases of the kit's bench); sine phase 41 degrees at t = 0 (the kit's starts at
* phase 0 after its ramp). 3 warm-up periods (the bootstrap charges), then 32 samples (periods 3..34).
* Clocks as the design's header states them: T = 50 ns; P1 high over [0.5, 24.5] ns of each period, P1E falling
* 1 ns before P1 (the sampling edge, 23.6 ns into the period); edges 0.2 ns; P1B, P1EB the complements.
* Accuracy: reltol 1e-3 (1e-4 moved the offset-averaged losses the test compares by < 0.003 bit); KLU (40 % of
* the default solver's time). ~20 CPU s.
.include corner.spice
.option reltol=1e-3 method=gear rshunt=1e12 klu
.param vcm=0.9 vr=0.3 amp=0.2832 ph=41
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vp1 p1 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 23.8n 50n)
Vp1b p1b 0 pulse({vdd} 0 0.5n 0.2n 0.2n 23.8n 50n)
Vp1e p1e 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 22.8n 50n)
Vp1eb p1eb 0 pulse({vdd} 0 0.5n 0.2n 0.2n 22.8n 50n)
.model swth sw vt=0.9 vh=0.05 ron=10 roff=1e12

.subckt prot_sampler in src vdd vcm p1 p1b p1e p1eb out dac
* stage 1's sampling network (the design's subcircuits and devices); `in` is stage 1's VIN
XSS in bs p1 p1b vdd 0 pa_tg_in
XSF in bf p1 p1b vdd 0 pa_tg_in
XBT vcm gt p1e p1eb p1b vdd 0 pa_boot
XST t gt vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XCS t bs sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCF t bf sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XSA bf out p1b p1 vdd 0 pa_tg
XDA bs dac p1b p1 vdd 0 pa_tg
* the opamp: a single-pole transconductor (5 mS into 0.5 pF and 20 Mohm: A0 = 1e5, 1.6 GHz unity gain, so the
* flip-around settles in ~0.2 ns), its output reset to VCM while P1 is high (an ideal switch, as the design's
* XSO): a linear amplifier, the virtual ground at VCM
Gop vcm out vcm t 5m
Cop out 0 0.5p
Rop out vcm 20meg
Sop out vcm p1 0 swth
* ideal sub-ADC: the source `src` held at the sampling edge (no load on the input), thresholds VCM -+ Vr/4
Eh hs 0 src 0 1
Sh hs h p1e 0 swth
Ch h 0 1p
Bdac dac 0 v = v(vcm) + 0.15 * (tanh((v(h) - v(vcm) - 0.075) / 5m) + 1) - 0.15 * (tanh((v(vcm) - 0.075 - v(h)) / 5m) + 1)
.ends prot_sampler

* R_S and esd_in_1v8 (PAD at the resistor, CORE at stage 1's VIN)
.subckt prot_in src in vdd R=1k
Rs src pad {R}
XP pad in vdd 0 esd_in_1v8
.ends prot_in

* case 0: bare, 9.375 MHz
Vs0 s0 0 sin({vcm} {amp} 9.375meg 0 0 {ph})
X0 s0 s0 vdd vcm p1 p1b p1e p1eb o0 d0 prot_sampler
* case 1: 1 kohm + esd_in_1v8, 9.375 MHz
Vs1 s1 0 sin({vcm} {amp} 9.375meg 0 0 {ph})
XI1 s1 i1 vdd prot_in R=1k
X1 i1 s1 vdd vcm p1 p1b p1e p1eb o1 d1 prot_sampler
* case 2: 3 kohm + esd_in_1v8, 9.375 MHz
Vs2 s2 0 sin({vcm} {amp} 9.375meg 0 0 {ph})
XI2 s2 i2 vdd prot_in R=3k
X2 i2 s2 vdd vcm p1 p1b p1e p1eb o2 d2 prot_sampler
* case 3: bare, 3.125 MHz
Vs3 s3 0 sin({vcm} {amp} 3.125meg 0 0 {ph})
X3 s3 s3 vdd vcm p1 p1b p1e p1eb o3 d3 prot_sampler
* case 4: 1 kohm + esd_in_1v8, 3.125 MHz
Vs4 s4 0 sin({vcm} {amp} 3.125meg 0 0 {ph})
XI4 s4 i4 vdd prot_in R=1k
X4 i4 s4 vdd vcm p1 p1b p1e p1eb o4 d4 prot_sampler

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(o0) v(d0) v(o1) v(d1) v(o2) v(d2) v(o3) v(d3) v(o4) v(d4) v(s0) v(s3)
tran 0.5n 1751n 0 0.5n
wrdata sampler.txt v(o0) v(d0) v(o1) v(d1) v(o2) v(d2) v(o3) v(d3) v(o4) v(d4) v(s0) v(s3)
echo RESULT done 1
.endc
.end
