* Independent check: the thresholds of pipeline_adc's stage 1 as the converter decides (its two comparators in
* pa_stage, clocked by the stage's own delayed SEB, against the converter's ladder taps), written apart from
* benches/pipe_stage.spice.j2 (which reads them off a 24-level ramp, 27 mV a level). Here each threshold is bisected
* on held DC inputs: every step is one conversion from a DC operating point (P1 high 0.5-24.5 ns, the top plate
* released at P1E's fall, 23.5 ns; the decision read on DP/DN at 30 ns, in the amplify phase), 10 steps over
* +-60 mV about VCM +- Vr/4 (0.12 mV bracket). Two copies of stage 1 (each with its own bias and ladder, as the
* kit's cases), one per threshold, bisected together. Stage 2 is left out: the decision depends on VIN (an ideal
* source), the ladder tap and the stage's own clock, not on the stage's load.
.include corner.spice
.option reltol=1e-4 method=gear
Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.2
Vrefn vrefn 0 0.6
Vcm vcm 0 0.9
Vp1 p1 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 23.8n 50n)
Vp1b p1b 0 pulse({vdd} 0 0.5n 0.2n 0.2n 23.8n 50n)
Vp1e p1e 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 22.8n 50n)
Vp1eb p1eb 0 pulse({vdd} 0 0.5n 0.2n 0.2n 22.8n 50n)
Ibh ibh 0 10u
XBh ibh vbnh vbp2h vbn2h vdd 0 pa_bias
XLh vrefn vrefp l2h l3h l4h l5h l6h 0 pa_ladder
Vinh inh 0 dc 0.975
XSh inh rh p1 p1b p1e p1eb p1b p1 dph dnh vcm vrefp vrefn l5h l3h vbnh ibh vbp2h vbn2h vdd 0 pa_stage
Ibl ibl 0 10u
XBl ibl vbnl vbp2l vbn2l vdd 0 pa_bias
XLl vrefn vrefp l2l l3l l4l l5l l6l 0 pa_ladder
Vinl inl 0 dc 0.825
XSl inl rl p1 p1b p1e p1eb p1b p1 dpl dnl vcm vrefp vrefn l5l l3l vbnl ibl vbp2l vbn2l vdd 0 pa_stage
.control
let loh = 0.915
let hih = 1.035
let lol = 0.765
let hil = 0.885
let n = 0
while n < 10
  let xh = (loh + hih) / 2
  let xl = (lol + hil) / 2
  alter vinh dc = $&xh
  alter vinl dc = $&xl
  tran 0.02n 31n 0 0.1n
  meas tran dh find v(dph) at=30n
  meas tran dl find v(dnl) at=30n
  if dh > vdd / 2
    let hih = xh
  else
    let loh = xh
  end
  if dl > vdd / 2
    let lol = xl
  else
    let hil = xl
  end
  destroy all
  let n = n + 1
end
let th = (loh + hih) / 2
let tl = (lol + hil) / 2
let bh = hih - loh
echo "RESULT thr_hi_V $&th"
echo "RESULT thr_lo_V $&tl"
echo "RESULT bracket_V $&bh"
.endc
.end
