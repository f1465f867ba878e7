* Independent check: slope_adc Monte Carlo rows threshold_mc and ramp_gain_mc, on the kit's own draws.
* corner.spice holds the corner's mismatch section and `.csparam seed0`, `.csparam nruns` (tests/independent/
* harness.py run_mc_deck): run k draws with `setseed seed0 + k`, then `mc_source` (ngspice re-reads the netlist
* and draws anew), so run k here is the kit's run k. Each run is one conversion of a held 0.5 V input (mid-scale)
* from the DC operating point with RST high, RST falling at 200 ns (1 ns edge); gear with a 2 ns step (the kit's
* bench: a 1 us reset, a 20 ns step, the figures from `meas`). Every run's ramp and CMP go to mc.raw; the threshold
* (the ramp's line at CMP's edge, minus the input) and the ramp's slope (a least-squares line over 0.28-0.46 V)
* are read in tests/independent/test_slope_adc.py.
.include corner.spice
.option reltol=1e-4 method=gear
Vdd vdd 0 {vdd}
Vrefn vrefn 0 0.25
Ib ib 0 1u
Vin in 0 dc 0.5
Vrst rst 0 pwl(0 {vdd} 200n {vdd} 201n 0)
XA in vrefn ib rst cmp vdd 0 slope_adc
.control
set appendwrite
let k = 0
while k < nruns
  let s = seed0 + k
  setseed $&s
  mc_source
  tran 0.5n 3.6u 0 2n
  write mc.raw v(in) v(rst) v(cmp) v(xa.ramp)
  destroy all
  let k = k + 1
end
echo RESULT runs $&k
.endc
.end
