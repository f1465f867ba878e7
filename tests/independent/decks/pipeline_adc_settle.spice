* Independent check: the settling of pipeline_adc's stage 1 (pa_stage loaded by stage 2, the converter's bias and
* ladder), written apart from benches/pipe_settle.spice.j2 (one copy, two conversions in a row, inputs 1.197 then
* 0.603 V, stage 1's amplify phase on P2, `meas` at 23.2 ns and 119 ns into each phase). Here two copies, each wired
* as in the converter (stage 1 amplifies while P1 is low: A = P1B; stage 2 samples in P2), each run through a warm-up
* conversion at the other end of the range and then the measured one at a range end, VREFP (copy a) or VREFN (b):
* stage 2 then holds the opposite full-scale residue when it starts sampling the new one (the largest step stage 1
* meets in the converter). The measured conversion's amplify phase (from P1's fall at 74.5 ns) lasts 200 ns; stage 2
* tracks (P2 and P2E high) from 75.5 ns to the end. Written to settle.txt; the test reads each residue at the
* sampling instant of the row and against its value 199 ns into the phase (about 70 closed-loop time constants).
.include corner.spice
.option reltol=1e-4
Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.2
Vrefn vrefn 0 0.6
Vcm vcm 0 0.9
Iba iba 0 10u
Ibb ibb 0 10u
Vp1 p1 0 pwl(0 0 0.5n 0 0.7n {vdd} 24.5n {vdd} 24.7n 0 50.5n 0 50.7n {vdd} 74.5n {vdd} 74.7n 0)
Vp1b p1b 0 pwl(0 {vdd} 0.5n {vdd} 0.7n 0 24.5n 0 24.7n {vdd} 50.5n {vdd} 50.7n 0 74.5n 0 74.7n {vdd})
Vp1e p1e 0 pwl(0 0 0.5n 0 0.7n {vdd} 23.5n {vdd} 23.7n 0 50.5n 0 50.7n {vdd} 73.5n {vdd} 73.7n 0)
Vp1eb p1eb 0 pwl(0 {vdd} 0.5n {vdd} 0.7n 0 23.5n 0 23.7n {vdd} 50.5n {vdd} 50.7n 0 73.5n 0 73.7n {vdd})
Vp2 p2 0 pwl(0 0 25.5n 0 25.7n {vdd} 49.5n {vdd} 49.7n 0 75.5n 0 75.7n {vdd})
Vp2b p2b 0 pwl(0 {vdd} 25.5n {vdd} 25.7n 0 49.5n 0 49.7n {vdd} 75.5n {vdd} 75.7n 0)
Vp2e p2e 0 pwl(0 0 25.5n 0 25.7n {vdd} 48.5n {vdd} 48.7n 0 75.5n 0 75.7n {vdd})
Vp2eb p2eb 0 pwl(0 {vdd} 25.5n {vdd} 25.7n 0 48.5n 0 48.7n {vdd} 75.5n {vdd} 75.7n 0)
XBa iba vbna vbp2a vbn2a vdd 0 pa_bias
XLa vrefn vrefp l2a l3a l4a l5a l6a 0 pa_ladder
Vina ina 0 pwl(0 0.6 35n 0.6 36n 1.2)
XS1a ina r1a p1 p1b p1e p1eb p1b p1 dp1a dn1a vcm vrefp vrefn l5a l3a vbna iba vbp2a vbn2a vdd 0 pa_stage
XS2a r1a r2a p2 p2b p2e p2eb p2b p2 dp2a dn2a vcm vrefp vrefn l5a l3a vbna iba vbp2a vbn2a vdd 0 pa_stage
XBb ibb vbnb vbp2b vbn2b vdd 0 pa_bias
XLb vrefn vrefp l2b l3b l4b l5b l6b 0 pa_ladder
Vinb inb 0 pwl(0 1.2 35n 1.2 36n 0.6)
XS1b inb r1b p1 p1b p1e p1eb p1b p1 dp1b dn1b vcm vrefp vrefn l5b l3b vbnb ibb vbp2b vbn2b vdd 0 pa_stage
XS2b r1b r2b p2 p2b p2e p2eb p2b p2 dp2b dn2b vcm vrefp vrefn l5b l3b vbnb ibb vbp2b vbn2b vdd 0 pa_stage
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.01n 276n 0 0.05n
wrdata settle.txt v(r1a) v(r1b) v(r2a) v(r2b) v(ina) v(inb)
echo RESULT stop_s 276e-9
.endc
.end
