* Independent check: flash_adc3 transition levels (rows code_errors, missing_codes, dnl, inl, input_range; and the
* 100 ohm base of the source-resistance rows).
* Not a ramp: the 7 transitions are bisected side by side with the input held at fixed levels, one level per
* conversion, from a 100 ohm source. One transient per bisection step holds 14 conversions: for k = 1..7 a
* conversion at the centre of code k-1 (the code a slow up-ramp holds before transition k: the comparators'
* latches and the taps' kickback start from that decision), then one at transition k's trial level. The input
* steps 8 ns before each decision, in the reset phase (100 ohm x 4 pF settles in well under 1 ns); each code is
* read from B2 B1 B0 19 ns after its decision began (the SR latches hold it through the reset phase).
* 8 steps over each ideal level +- 0.5 LSB (0.3 mV). Every trial's code must be k-1 or k and every centre
* conversion's code k-1 (else a code error). The transitions barely depend on that first conversion: at the centre
* of code k instead they move by up to 1.5 mV (typical, nominal); at 5 or 20 mV under the trial level instead,
* transition 4 of Monte Carlo run 0 at typical did not move.
* Numerics: reltol 1e-3, steps <= 0.2 ns (against reltol 1e-4 and 0.1 ns the transitions move by 0.3-0.9 mV).
* Monte Carlo (the rows inl_mc, dnl_mc): corner.spice holds `.csparam mc` (1: draw), `.csparam seed0` and
* `.csparam nruns`; run k draws with `setseed seed0 + k` then `mc_source`, as the kit's run k (the converter
* instantiated alone, as in the kit's servo bench, so that the draws are the same).
* Prints "TR <run> <k> <transition V> <trials not k-1 or k> <centre conversions not k-1> <lowest code> <highest
* code>".
.include corner.spice
.option reltol=1e-3 method=gear noinit
.csparam vdd_c = {vdd}
Vdd vdd 0 {vdd}
Vrefp vrefp 0 0.9
Vrefn vrefn 0 0.3
* CLK high resets, low decides: decision m from 2 ns + m x 20 ns
Vclk clk 0 pulse({vdd} 0 2n 0.2n 0.2n 9.8n 20n)
Vsrc src 0 pwl(0 0.3)
Rsrc src core 100
XA core vrefp vrefn clk b2 b1 b0 vdd 0 flash_adc3
.control
let lsb = 0.6 / 8
let half = vdd_c / 2
let run = 0
while run < nruns
  if mc
    let s = seed0 + run
    setseed $&s
    mc_source
  end
  let lo = vector(8)
  let hi = vector(8)
  let bad = vector(8) * 0
  let badc = vector(8) * 0
  let cmin = vector(8) * 0 + 7
  let cmax = vector(8) * 0
  let k = 1
  while k < 8
    let lo[k] = 0.3 + (k - 0.5) * lsb
    let hi[k] = 0.3 + (k + 0.5) * lsb
    let k = k + 1
  end
  let pw = vector(56)
  let lev = vector(14)
  let j = 0
  while j < 8
    let k = 1
    while k < 8
      let lev[2 * k - 2] = 0.3 + (k - 0.5) * lsb
      let lev[2 * k - 1] = (lo[k] + hi[k]) / 2
      let k = k + 1
    end
    * the pwl: level m from 8 ns before decision m (the first from t = 0)
    let m = 0
    while m < 14
      let t0 = 2e-9 + m * 20e-9 - 8e-9
      if m = 0
        let t0 = 0
      end
      let pw[4 * m] = t0
      let pw[4 * m + 1] = lev[m]
      let pw[4 * m + 2] = 2e-9 + m * 20e-9 + 12e-9 - 0.2e-9
      let pw[4 * m + 3] = lev[m]
      let m = m + 1
    end
    alter @vsrc[pwl] = [ $&pw ]
    tran 0.05n 282n 0 0.2n
    let codes = vector(14)
    let m = 0
    while m < 14
      let tr = 2e-9 + m * 20e-9 + 19e-9
      meas tran b2e find v(b2) at=$&tr
      meas tran b1e find v(b1) at=$&tr
      meas tran b0e find v(b0) at=$&tr
      let codes[m] = 4 * (b2e gt half) + 2 * (b1e gt half) + (b0e gt half)
      let m = m + 1
    end
    set tp = $curplot
    setplot const
    let cc = {$tp}.codes
    destroy $tp
    let k = 1
    while k < 8
      let cn = cc[2 * k - 1]
      let cp = cc[2 * k - 2]
      let vt = (lo[k] + hi[k]) / 2
      if cp ne k - 1
        let badc[k] = badc[k] + 1
      end
      if cn lt cmin[k]
        let cmin[k] = cn
      end
      if cn gt cmax[k]
        let cmax[k] = cn
      end
      if cn lt k - 1
        let bad[k] = bad[k] + 1
      end
      if cn gt k
        let bad[k] = bad[k] + 1
      end
      if cn ge k
        let hi[k] = vt
      else
        let lo[k] = vt
      end
      let k = k + 1
    end
    let j = j + 1
  end
  let k = 1
  while k < 8
    let tr = (lo[k] + hi[k]) / 2
    let b = bad[k]
    let bc = badc[k]
    let c1 = cmin[k]
    let c2 = cmax[k]
    echo "TR $&run $&k $&tr $&b $&bc $&c1 $&c2"
    let k = k + 1
  end
  let run = run + 1
end
echo "RESULT runs $&run"
.endc
.end
