* flash_adc3 -- 3-bit flash ADC, the neighbour under test of esd_in_1v8 (SKY130 1.8 V devices)
* Written analysis: docs/flash_adc3_analysis.md. Input range VREFN..VREFP (0.3..0.9 V), 50 MS/s,
* driven from a 100 ohm source (the comparators' kickback needs a low-impedance driver).
* Pins: VIN VREFP VREFN CLK B2 B1 B0 VDD VSS
*   CLK high: comparators reset; CLK low: they decide (input sampled at the falling edge);
*   NOR SR latches hold each decision for a full period; the encoder turns the thermometer code
*   into one-hot with 3-input bubble correction, H_k = T_(k-1) & T_k & !T_(k+1), then into binary.

* ---- gates (pfets sized 2x for equal strength) ----
.subckt fa3_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends fa3_inv

.subckt fa3_nor2 A B Y VDD VSS
XPA m A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPB Y B m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends fa3_nor2

.subckt fa3_nor3 A B C Y VDD VSS
XPA m1 A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15
XPB m2 B m1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15
XPC Y C m2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends fa3_nor3

.subckt fa3_nor4 A B C D Y VDD VSS
XPA m1 A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XPB m2 B m1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XPC m3 C m2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XPD Y D m3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XND Y D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends fa3_nor4

* ---- comparator: pfet-input StrongARM latch + NOR SR latch ----
* low-Vt input pair: at ss, -40 C, 1.62 V a standard-Vt pair does not regenerate within 10 ns
* The pfet pair's lower gate wins: when INN (signal) is above INP (reference), x1 charges first
* and OUTN rises; the SR latch then gives Q = 1 (signal above reference).
.subckt fa3_comparator INP INN CLK Q QB VDD VSS
XPT tail CLK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18
* input pair 8 x 0.5 um (16 x 0.5 until issue 15): its gate capacitance carries the kickback, which
* shifted every transition down by up to 0.21 LSB at tt; at 8 um the kick and that shift halve (0.13 LSB)
* for sigma(offset) 8.3 instead of 7 mV (docs/flash_adc3_analysis.md §5)
XP1 x1 INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
XP2 x2 INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
XP3 outn outp x1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18
XP4 outp outn x2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18
XN5 outn outp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18
XN6 outp outn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18
* reset switches 1 x 0.5 um: at 0.5 x 0.15 um their mismatch was the largest part of the offset
XR1 outn CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XR2 outp CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XR3 x1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XR4 x2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
* SR latch: S = outn (signal above reference), R = outp; both low during reset -> hold
XSR1 outp QB Q VDD VSS fa3_nor2
XSR2 outn Q QB VDD VSS fa3_nor2
.ends fa3_comparator

* ---- the converter ----
.subckt flash_adc3 VIN VREFP VREFN CLK B2 B1 B0 VDD VSS
* reference ladder: 8 equal high_po resistors, taps r1..r7 at VREFN + k*LSB
XL0 VREFN r1 VSS sky130_fd_pr__res_high_po_0p35 l=3.5
XL1 r1 r2 VSS sky130_fd_pr__res_high_po_0p35 l=3.5
XL2 r2 r3 VSS sky130_fd_pr__res_high_po_0p35 l=3.5
XL3 r3 r4 VSS sky130_fd_pr__res_high_po_0p35 l=3.5
XL4 r4 r5 VSS sky130_fd_pr__res_high_po_0p35 l=3.5
XL5 r5 r6 VSS sky130_fd_pr__res_high_po_0p35 l=3.5
XL6 r6 r7 VSS sky130_fd_pr__res_high_po_0p35 l=3.5
XL7 r7 VREFP VSS sky130_fd_pr__res_high_po_0p35 l=3.5
* tap decoupling: 2 pF MIM per tap keeps the comparators' kickback off the references
XCR1 r1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCR2 r2 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCR3 r3 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCR4 r4 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCR5 r5 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCR6 r6 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCR7 r7 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* input: 4 pF MIM on VIN absorbs the seven comparators' kickback; it cannot shrink with this comparator
* (at 2 pF the kick's systematic INL plus the offset exceed 1/2 LSB: docs/flash_adc3_analysis.md §5)
XCIN1 VIN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCIN2 VIN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* comparators: T_k = Q_k = 1 when VIN > r_k
XC1 r1 VIN CLK t1 tb1 VDD VSS fa3_comparator
XC2 r2 VIN CLK t2 tb2 VDD VSS fa3_comparator
XC3 r3 VIN CLK t3 tb3 VDD VSS fa3_comparator
XC4 r4 VIN CLK t4 tb4 VDD VSS fa3_comparator
XC5 r5 VIN CLK t5 tb5 VDD VSS fa3_comparator
XC6 r6 VIN CLK t6 tb6 VDD VSS fa3_comparator
XC7 r7 VIN CLK t7 tb7 VDD VSS fa3_comparator
* one-hot with bubble correction: H_k = NOR(TB_(k-1), TB_k, T_(k+1)); TB_0 = 0, T_8 = 0
XH1 VSS tb1 t2 h1 VDD VSS fa3_nor3
XH2 tb1 tb2 t3 h2 VDD VSS fa3_nor3
XH3 tb2 tb3 t4 h3 VDD VSS fa3_nor3
XH4 tb3 tb4 t5 h4 VDD VSS fa3_nor3
XH5 tb4 tb5 t6 h5 VDD VSS fa3_nor3
XH6 tb5 tb6 t7 h6 VDD VSS fa3_nor3
XH7 tb6 tb7 VSS h7 VDD VSS fa3_nor3
* binary: OR of the one-hot lines = INV(NOR4)
XO0 h1 h3 h5 h7 nb0 VDD VSS fa3_nor4
XO1 h2 h3 h6 h7 nb1 VDD VSS fa3_nor4
XO2 h4 h5 h6 h7 nb2 VDD VSS fa3_nor4
XI0 nb0 B0 VDD VSS fa3_inv
XI1 nb1 B1 VDD VSS fa3_inv
XI2 nb2 B2 VDD VSS fa3_inv
.ends flash_adc3
