* pipeline_adc -- 8-bit pipeline ADC of six 1.5-bit stages and a 2-bit flash back end, SKY130 1.8 V
* Written analysis: docs/pipeline_adc_analysis.md. 20 MS/s, single-ended, input range VREFN..VREFP
* (0.6..1.2 V around VCM = 0.9 V; Vr = 0.3 V; LSB 2.34 mV). SHA-less: stage 1 samples the input on its
* MDAC capacitors (bottom-plate sampling: CMOS TGs; the top plate released first by a bootstrapped nfet, at
* P1E's fall); its sub-ADC comparators latch 0.3-0.6 ns later (P1EB through a chain of inverters): their
* kickback never reaches a sampled value, and they have decided before the bottom-plate switches open.
* The digital redundancy correction and the time alignment of the stage decisions are in the bench's
* post-processing (nazap.pipeline), not in this block.
* Clocks come from the bench: two non-overlapping phases P1, P2 (1 ns gaps), early copies P1E, P2E falling
* 1 ns before them, complements *B. Odd stages (1, 3, 5) sample in P1 (top plate released at P1E's fall) and
* amplify while P1 is low (A = P1B: the gaps included); even stages (2, 4, 6) sample in P2 (P2E) and amplify
* while P2 is low. A stage's residue therefore stays in feedback until the stage samples again, well after
* the next stage's comparators latched on it; the flash latches on stage 6's residue at P1's fall.
* Pins:
*   VIN            analog input
*   VREFP VREFN    references (1.2 V, 0.6 V from the bench); VCM 0.9 V (MDAC virtual ground and DAC mid level)
*   IBIAS          bias current input: the bench sinks 10 uA out of this pin (pfet diode)
*   P1 P1B P1E P1EB P2 P2B P2E P2EB   clock phases and complements (bench)
*   DP1..DP6       stage k decided +1 (input above VCM + Vr/4), high during stage k's amplify phase only
*   DN1..DN6       stage k decided -1 (input below VCM - Vr/4), idem; neither high: 0
*   T1 T2 T3       flash thermometer outputs (stage 6 residue above VCM - Vr/2, VCM, VCM + Vr/2), valid in P2
*   VDD VSS        1.8 V supply, ground

* ---- gates ----
.subckt pa_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends pa_inv

* a slow inverter (long channels): two of them delay the comparators' clock by about 0.2-0.5 ns
.subckt pa_inv_slow A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
.ends pa_inv_slow

.subckt pa_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNA Y A m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNB m B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pa_nand2

.subckt pa_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNA Y A m1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XNB m1 B m2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XNC m2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
.ends pa_nand3

* ---- switches: CMOS transmission gates of low-Vt devices (on while G high, GB low) ----
.subckt pa_tg A B G GB VDD VSS
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
.ends pa_tg

* the bottom-plate sampling switch: a low-Vt CMOS TG 6x the size of pa_tg
.subckt pa_tg_in A B G GB VDD VSS
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35
.ends pa_tg_in

* ---- bootstrapped gate drive of the top-plate switch (VIN = VCM): while S is high, G = VIN + (about) VDD,
* so the low-Vt nfet driven by G conducts with Vgs ~ VDD (a low-Vt CMOS TG at VCM measured 6.2 kohm at ss,
* -40 C, 1.62 V). S low: G pulled to VSS (MN7 through the cascode MN7C); CB's bottom is pulled to VSS by MN1
* only while R is high (the amplify phase), after G has fallen: no path from VIN to VSS through MN8 and MN1
* while G is still high. CB's top recharges to VDD through MP2 (gate G). S high: MN5 pulls X low, MP3
* connects CB's top to G, MN8 puts CB's bottom on VIN. MP3 sees Vsg up to VIN + VDD (a reliability
* overstress of the 1.8 V device the schematic does not limit; analysis section 2). The pfets' n-wells
* ride on the boosted node TB. ----
.subckt pa_boot VIN G S SB R VDD VSS
XCB tb bb sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMN1 bb R VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP2 tb G VDD tb sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMP3 G X tb tb sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMP4 X G tb tb sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMN5 X S n5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN5C n5 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN7C G VDD n7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMN7 n7 SB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMN8 bb G VIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends pa_boot

* ---- opamp: single-ended folded cascode, low-Vt nfet input pair, wide-swing nfet cascode mirror ----
* tail 60 uA; pfet sources 60 uA each (30 uA in each cascode branch). Bias voltages from pa_bias.
.subckt pa_opamp INP INM OUT VBN VBP1 VBP2 VBN2 VDD VSS
XMT tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3
XM1 f1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4
XM2 f2 INM tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4
XM3 f1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4
XM4 f2 VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4
XM5 c1 VBP2 f1 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=2
XM6 OUT VBP2 f2 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=2
XM7 c1 VBN2 m1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3
XM8 OUT VBN2 m2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3
XM9 m1 c1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5
XM10 m2 c1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5
.ends pa_opamp

* ---- bias: IBIAS (10 uA sunk by the bench) into a pfet diode: its gate is VBP1 (= IBIAS); copies make VBN,
* VBN2 (nfet cascode gate: diode at 4x the current density) and VBP2 (pfet cascode gate, idem) ----
.subckt pa_bias IBIAS VBN VBP2 VBN2 VDD VSS
XB0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
XB1 VBN IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
XB2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB3 VBN2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
XB4 VBN2 VBN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
XB5 VBP2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XB6 VBP2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends pa_bias

* ---- comparator: nfet-input StrongARM latch (low-Vt pair). CK low: reset (OA, OB, x1, x2 pulled to VDD);
* CK high: decide and hold. OA falls when INP > INN, OB falls when INP < INN; both stay high in reset ----
.subckt pa_cmp INP INN CK OA OB VDD VSS
XT tail CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XI1 x1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.2
XI2 x2 INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.2
XN3 OA OB x1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN4 OB OA x2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP5 OA OB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP6 OB OA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR1 OA CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR2 OB CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR3 x1 CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XR4 x2 CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
.ends pa_cmp

* ---- reference ladder VREFN..VREFP, 8 x high_po (about 3.2 kohm each); taps L1..L7 at VREFN + k*Vr/4,
* the comparator taps decoupled by 1 pF MIM against kickback ----
.subckt pa_ladder VREFN VREFP L2 L3 L4 L5 L6 VSS
XR0 VREFN L1 VSS sky130_fd_pr__res_high_po_0p35 l=3.5
XR1 L1 L2 VSS sky130_fd_pr__res_high_po_0p35 l=3.5
XR2 L2 L3 VSS sky130_fd_pr__res_high_po_0p35 l=3.5
XR3 L3 L4 VSS sky130_fd_pr__res_high_po_0p35 l=3.5
XR4 L4 L5 VSS sky130_fd_pr__res_high_po_0p35 l=3.5
XR5 L5 L6 VSS sky130_fd_pr__res_high_po_0p35 l=3.5
XR6 L6 L7 VSS sky130_fd_pr__res_high_po_0p35 l=3.5
XR7 L7 VREFP VSS sky130_fd_pr__res_high_po_0p35 l=3.5
XC2 L2 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC3 L3 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC4 L4 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC5 L5 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC6 L6 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends pa_ladder

* ---- one 1.5-bit stage: flip-around MDAC (CS = CF = 0.2 pF MIM, bottom-plate sampling) and two comparators.
* S/SB: sampling phase (bottom plates on VIN, output reset to VCM); SE/SEB: its early copy (top plate on VCM,
* released first: the sampling instant); A/AB: amplify phase (CF across the opamp, CS bottom plate on the
* DAC level chosen by the comparators, which latch just after SE's fall and reset while SE is high).
* OUT = VCM + 2 (VIN - VCM) - d Vr, d = +1 (DP: VIN > VTHH), -1 (DN: VIN < VTHL), else 0 ----
.subckt pa_stage VIN OUT S SB SE SEB A AB DP DN VCM VREFP VREFN VTHH VTHL VBN VBP1 VBP2 VBN2 VDD VSS
* bottom-plate sampling switches (CMOS TGs) and the top-plate switch (a low-Vt nfet on a bootstrapped gate)
XSS VIN bs S SB VDD VSS pa_tg_in
XSF VIN bf S SB VDD VSS pa_tg_in
XBT VCM gt SE SEB A VDD VSS pa_boot
XST t gt VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XCS t bs sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCF t bf sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XSO OUT VCM S SB VDD VSS pa_tg
XSA bf OUT A AB VDD VSS pa_tg
XDP bs VREFP DP dpb VDD VSS pa_tg
XDM bs VCM dm dmb VDD VSS pa_tg
XDN bs VREFN DN dnb VDD VSS pa_tg
XOP VCM t OUT VBN VBP1 VBP2 VBN2 VDD VSS pa_opamp
* the comparators latch shortly after the top plate is released (SEB delayed by two slow inverters, then two
* standard ones: a StrongARM clocked by the slow inverters' edge made wrong decisions at ss/-40 C): their
* kickback reaches VIN after the MDAC has sampled it, and they decide before the bottom-plate switches open
* (S's fall, 1 ns after SE's) and kick VIN themselves
XDL1 SEB ck1 VDD VSS pa_inv_slow
XDL2 ck1 ck2 VDD VSS pa_inv_slow
XDL3 ck2 ck3 VDD VSS pa_inv
XDL4 ck3 ck VDD VSS pa_inv
XCH VIN VTHH ck oah obh VDD VSS pa_cmp
XCL VIN VTHL ck oal obl VDD VSS pa_cmp
* each comparator output drives one inverter (equal loads: no systematic offset); aH = VIN above VTHH,
* bH = below it, aL = above VTHL, bL = below it (all low in reset); the DAC selects are gated by A
XBAH oah ah VDD VSS pa_inv
XBBH obh bh VDD VSS pa_inv
XBAL oal al VDD VSS pa_inv
XBBL obl bl VDD VSS pa_inv
XGP ah A dpb VDD VSS pa_nand2
XGN bl A dnb VDD VSS pa_nand2
XGM bh al A dmb VDD VSS pa_nand3
XIP dpb DP VDD VSS pa_inv
XIN dnb DN VDD VSS pa_inv
XIM dmb dm VDD VSS pa_inv
.ends pa_stage

* ---- the converter ----
.subckt pipeline_adc VIN VREFP VREFN VCM IBIAS P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DP1 DN1 DP2 DN2 DP3 DN3 DP4 DN4 DP5 DN5 DP6 DN6 T1 T2 T3 VDD VSS
XBIAS IBIAS vbn vbp2 vbn2 VDD VSS pa_bias
XLAD VREFN VREFP l2 l3 l4 l5 l6 VSS pa_ladder
X1 VIN r1 P1 P1B P1E P1EB P1B P1 DP1 DN1 VCM VREFP VREFN l5 l3 vbn IBIAS vbp2 vbn2 VDD VSS pa_stage
X2 r1 r2 P2 P2B P2E P2EB P2B P2 DP2 DN2 VCM VREFP VREFN l5 l3 vbn IBIAS vbp2 vbn2 VDD VSS pa_stage
X3 r2 r3 P1 P1B P1E P1EB P1B P1 DP3 DN3 VCM VREFP VREFN l5 l3 vbn IBIAS vbp2 vbn2 VDD VSS pa_stage
X4 r3 r4 P2 P2B P2E P2EB P2B P2 DP4 DN4 VCM VREFP VREFN l5 l3 vbn IBIAS vbp2 vbn2 VDD VSS pa_stage
X5 r4 r5 P1 P1B P1E P1EB P1B P1 DP5 DN5 VCM VREFP VREFN l5 l3 vbn IBIAS vbp2 vbn2 VDD VSS pa_stage
X6 r5 r6 P2 P2B P2E P2EB P2B P2 DP6 DN6 VCM VREFP VREFN l5 l3 vbn IBIAS vbp2 vbn2 VDD VSS pa_stage
* 2-bit flash back end on stage 6's residue: latches at P1E's fall (stage 6 amplifies in P1)
XF1 r6 l2 P1B f1a f1b VDD VSS pa_cmp
XF2 r6 l4 P1B f2a f2b VDD VSS pa_cmp
XF3 r6 l6 P1B f3a f3b VDD VSS pa_cmp
XT1 f1a T1 VDD VSS pa_inv
XT2 f2a T2 VDD VSS pa_inv
XT3 f3a T3 VDD VSS pa_inv
* dummy inverters: equal loads on both comparator outputs
XD1 f1b d1 VDD VSS pa_inv
XD2 f2b d2 VDD VSS pa_inv
XD3 f3b d3 VDD VSS pa_inv
.ends pipeline_adc
