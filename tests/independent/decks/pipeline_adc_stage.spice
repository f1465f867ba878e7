* Independent check: pipeline_adc's stage 1 (pa_stage loaded by stage 2, the converter's bias and ladder, clocked
* at 20 MS/s: P1, P2 with 1 ns gaps, early phases 1 ns before, 0.2 ns edges), written apart from
* benches/pipe_stage.spice.j2 (a 24-level ramp 0.585..1.215 V, one level a period, read at the end of P2, then the
* sine). Here:
*   - 40 periods of held DC levels p0..p39 (.param lines the test writes into corner.spice, from the thresholds
*     pipeline_adc_thresholds.spice found): two warm-up periods, then 6 levels below the low threshold, 7 about VCM
*     (VCM itself among them) and 6 above the high one, each at least 12 mV from a threshold, each held two periods
*     and read in the second: stage 2 then holds the same level's residue when it samples (the step from the
*     previous level's residue kicks the residue by 20-30 uV at 125 C, 0.2 mV after a decision boundary's 0.27 V
*     jump). A level changes 40 ns into its period (stage 1 amplifying).
*   - then the row's test signal (pipe_stage: 64 samples of a coherent 29-cycle sine, 9.0625 MHz, 0.2832 V about
*     VCM; the first sample one period after the sine starts): SIN from 40 periods on.
* Written to stage.txt: the input, stage 1's residue and its DP/DN outputs; the test reads each period's decision and
* residue at the instant stage 2 samples it (48.5 ns into the period, P2E's fall), and fits and composes in Python.
* reltol 1e-4, steps <= 0.25 ns (the same figures to 1e-5 V as 0.1 ns).
.include corner.spice
.option reltol=1e-4 method=gear
Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.2
Vrefn vrefn 0 0.6
Vcm vcm 0 0.9
Ib ib 0 10u
Vp1 p1 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 23.8n 50n)
Vp1b p1b 0 pulse({vdd} 0 0.5n 0.2n 0.2n 23.8n 50n)
Vp1e p1e 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 22.8n 50n)
Vp1eb p1eb 0 pulse({vdd} 0 0.5n 0.2n 0.2n 22.8n 50n)
Vp2 p2 0 pulse(0 {vdd} 25.5n 0.2n 0.2n 23.8n 50n)
Vp2b p2b 0 pulse({vdd} 0 25.5n 0.2n 0.2n 23.8n 50n)
Vp2e p2e 0 pulse(0 {vdd} 25.5n 0.2n 0.2n 22.8n 50n)
Vp2eb p2eb 0 pulse({vdd} 0 25.5n 0.2n 0.2n 22.8n 50n)
Vlev lev 0 pwl(0 {p0}
+ 40n {p0} 41n {p1}
+ 90n {p1} 91n {p2}
+ 140n {p2} 141n {p3}
+ 190n {p3} 191n {p4}
+ 240n {p4} 241n {p5}
+ 290n {p5} 291n {p6}
+ 340n {p6} 341n {p7}
+ 390n {p7} 391n {p8}
+ 440n {p8} 441n {p9}
+ 490n {p9} 491n {p10}
+ 540n {p10} 541n {p11}
+ 590n {p11} 591n {p12}
+ 640n {p12} 641n {p13}
+ 690n {p13} 691n {p14}
+ 740n {p14} 741n {p15}
+ 790n {p15} 791n {p16}
+ 840n {p16} 841n {p17}
+ 890n {p17} 891n {p18}
+ 940n {p18} 941n {p19}
+ 990n {p19} 991n {p20}
+ 1040n {p20} 1041n {p21}
+ 1090n {p21} 1091n {p22}
+ 1140n {p22} 1141n {p23}
+ 1190n {p23} 1191n {p24}
+ 1240n {p24} 1241n {p25}
+ 1290n {p25} 1291n {p26}
+ 1340n {p26} 1341n {p27}
+ 1390n {p27} 1391n {p28}
+ 1440n {p28} 1441n {p29}
+ 1490n {p29} 1491n {p30}
+ 1540n {p30} 1541n {p31}
+ 1590n {p31} 1591n {p32}
+ 1640n {p32} 1641n {p33}
+ 1690n {p33} 1691n {p34}
+ 1740n {p34} 1741n {p35}
+ 1790n {p35} 1791n {p36}
+ 1840n {p36} 1841n {p37}
+ 1890n {p37} 1891n {p38}
+ 1940n {p38} 1941n {p39}
+ 1990n {p39} 1991n 0.9)
Vsin in lev sin(0 0.2832 9.0625meg 2000n 0 0)
XB ib vbn vbp2 vbn2 vdd 0 pa_bias
XL vrefn vrefp l2 l3 l4 l5 l6 0 pa_ladder
XS1 in r1 p1 p1b p1e p1eb p1b p1 dp1 dn1 vcm vrefp vrefn l5 l3 vbn ib vbp2 vbn2 vdd 0 pa_stage
XS2 r1 r2 p2 p2b p2e p2eb p2b p2 dp2 dn2 vcm vrefp vrefn l5 l3 vbn ib vbp2 vbn2 vdd 0 pa_stage
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.02n 5249n 0 0.25n
wrdata stage.txt v(in) v(r1) v(dp1) v(dn1)
echo RESULT stop_s 4.399e-6
.endc
.end
