* Independent check: pipeline_adc's offsets against its redundancy, Monte Carlo (per-instance mismatch), written apart
* from benches/pipe_mc.spice.j2 (opamp in unity feedback read 1.25 ns into a transient; each comparator's threshold
* from a +-0.12 V triangle at 200 MHz: the mean of the input where the "above" output first rises going up and last
* rises going down). Here, per run:
*   opamp offset: a DC operating point with the opamp in a non-inverting gain of 2 about VCM (ideal 1 GOhm divider
*     from the output to VCM; the opamp's output resistance is ~2 MOhm): offset = (V(out) - VCM) / 2;
*   comparator thresholds: each comparator (pa_cmp, each output into one inverter as in pa_stage, against the
*     ladder's VCM + Vr/4 and VCM - Vr/4 taps) decides once, from reset, on a held DC input (clock edge 0.1 ns at
*     0.5 ns, read at 2.5 ns, 10 ps steps); the input is bisected 10 times over +-0.12 V about the nominal
*     threshold (0.23 mV bracket), both comparators at once; printed: the bracket's midpoint.
* The instances are those of the kit's bench in its order (bias, opamp, ladder, the two comparators, the four
* inverters): each `mc_source` draws the same mismatch for the same device, so run k (setseed seed0 + k) is the
* kit's run k. Each run prints "MCOP <k> <opamp offset V>" and "MCTHR <k> <high threshold V> <low threshold V>".
.include corner.spice
.option reltol=1e-4 method=gear
Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.2
Vrefn vrefn 0 0.6
Vcm vcm 0 0.9
Ib ib 0 10u
XB ib vbn vbp2 vbn2 vdd 0 pa_bias
XO vcm inm out vbn ib vbp2 vbn2 vdd 0 pa_opamp
Rf out inm 1G
Rg inm vcm 1G
XL vrefn vrefp l2 l3 l4 l5 l6 0 pa_ladder
Vck ck 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 3n 10n)
Vh inh 0 dc 0.975
Vl inl 0 dc 0.825
XCH inh l5 ck oah obh vdd 0 pa_cmp
XCL inl l3 ck oal obl vdd 0 pa_cmp
XIAH oah ah vdd 0 pa_inv
XIBH obh bh vdd 0 pa_inv
XIAL oal al vdd 0 pa_inv
XIBL obl bl vdd 0 pa_inv
.control
let k = 0
while k < nruns
  let s = seed0 + k
  setseed $&s
  mc_source
  op
  let vos = (v(out) - 0.9) / 2
  echo "MCOP $&k $&vos"
  destroy all
  let loh = 0.855
  let hih = 1.095
  let lol = 0.705
  let hil = 0.945
  let n = 0
  while n < 10
    let xh = (loh + hih) / 2
    let xl = (lol + hil) / 2
    alter vh dc = $&xh
    alter vl dc = $&xl
    tran 0.01n 2.6n
    meas tran ahe find v(ah) at=2.5n
    meas tran bhe find v(bh) at=2.5n
    meas tran ale find v(al) at=2.5n
    meas tran ble find v(bl) at=2.5n
    if ahe > bhe
      let hih = xh
    else
      let loh = xh
    end
    if ale > ble
      let hil = xl
    else
      let lol = xl
    end
    destroy all
    let n = n + 1
  end
  let th = (loh + hih) / 2
  let tl = (lol + hil) / 2
  echo "MCTHR $&k $&th $&tl"
  let k = k + 1
end
echo "RESULT runs $&k"
.endc
.end
