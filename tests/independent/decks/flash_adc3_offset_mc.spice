* Independent check: flash_adc3 comparator offset and hysteresis, Monte Carlo (rows offset_mc, hysteresis_mc).
* One fa3_comparator alone (reference 0.6 V on INP, signal on INN, as the converter wires it; instantiated alone as
* the kit's bench does, so that the mismatch draws are the same), on the kit's draws: corner.spice holds the
* mismatch section, `.csparam seed0` and `.csparam nruns`; run k draws with `setseed seed0 + k` then `mc_source`,
* as the kit's run k.
* Not a ramp: each trial is two decisions at fixed inputs, 50 MS/s (10 ns reset, 10 ns decision, 0.2 ns edges).
* The first at vref -/+ 100 mV (a clear low or high decision: the state a near-threshold decision may keep), the
* second at the trial level v (the input steps 7 ns before that decision, in the reset phase). The held decision
* is read 9 ns into the following reset phase (the SR latch's Q once the StrongARM is reset). Per run and per
* first decision the second decision's threshold is bisected: after a low first decision over vref +- 50 mV
* (12 trials, 24 uV), after a high one over that threshold +- 8 mV (10 trials, 16 uV); each window's ends are
* tried first (a low decision at its bottom, a high one at its top, else ends_ok = 0).
* Numerics: reltol 1e-4, steps <= 0.1 ns. Against reltol 1e-5 and 0.02 ns the thresholds move < 0.2 mV
* (the kit's bench runs reltol 1e-3 and 0.4 ns; at those settings this deck's thresholds move by up to 5 mV).
* Each run prints "MC <k> <threshold after a low decision V> <threshold after a high decision V> <ends ok>".
.include corner.spice
.option reltol=1e-4 method=gear noinit
.csparam vdd_c = {vdd}
.csparam vref_c = 0.6
Vdd vdd 0 {vdd}
Vref ref 0 0.6
* CLK high resets, low decides: decisions from 2 ns and 22 ns
Vclk clk 0 pulse({vdd} 0 2n 0.2n 0.2n 9.8n 20n)
Vin sig 0 pwl(0 0.5 15n 0.5 15.2n 0.6 50n 0.6)
X1 ref sig clk q qb vdd 0 fa3_comparator
.control
let k = 0
while k < nruns
  let s = seed0 + k
  setseed $&s
  mc_source
  let ends_ok = 1
  let p = 0
  while p < 2
    let vpre = vref_c - 0.1 + 0.2 * p
    if p = 0
      let lo = vref_c - 0.05
      let hi = vref_c + 0.05
      let n = 12
    else
      let lo = th0 - 0.008
      let hi = th0 + 0.008
      let n = 10
    end
    let j = -2
    while j < n
      if j = -2
        let vt = lo
      else
        if j = -1
          let vt = hi
        else
          let vt = (lo + hi) / 2
        end
      end
      alter @vin[pwl] = [ 0 $&vpre 15n $&vpre 15.2n $&vt 50n $&vt ]
      tran 0.02n 41.5n 0 0.1n
      meas tran qend find v(q) at=41n
      set qs = "$&qend"
      set tp = $curplot
      setplot const
      destroy $tp
      let high = $qs gt vdd_c / 2
      if j = -2
        if high
          let ends_ok = 0
        end
      else
        if j = -1
          if high = 0
            let ends_ok = 0
          end
        else
          if high
            let hi = vt
          else
            let lo = vt
          end
        end
      end
      let j = j + 1
    end
    if p = 0
      let th0 = (lo + hi) / 2
    else
      let th1 = (lo + hi) / 2
    end
    let p = p + 1
  end
  echo "MC $&k $&th0 $&th1 $&ends_ok"
  let k = k + 1
end
echo "RESULT runs $&k"
.endc
.end
