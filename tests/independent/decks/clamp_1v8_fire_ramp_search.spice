* Independent check: esd_clamp_1v8 power_up_fire_ramp, the longest 0 -> VDD ramp that still fires the clamp (peak
* supply current > 1 mA). The kit bisects the ramp time on a log scale (10 halvings of [10 ns, 100 us]). This deck
* finds the ramp time where the peak supply current CROSSES 1 mA by false position (Illinois variant) on
* f(x) = ln(i_peak / 1 mA) against x = ln(ramp time), from the bracket 0.4 us (fires at every corner: the kit's
* figures are 0.97-2.9 us) to 5 us (the row's limit: a clamp that still fires there fails the row anyway, and the
* test fails with "no bracket"), until the bracket is narrower than 1 %.
* Each ramp: its own transient to 1.5 ramp times, step <= ramp / 100; the supply current is read in an ammeter on
* the block's VSS pin. Every ramp tried is printed as "RAMP <ramp s> <peak A>"; the test checks the bracket and
* takes the last false-position estimate (printed as t_cross_s).
.include corner.spice
.option reltol=1e-4 gmin=1e-15 method=gear klu
.param tr = 1u
Vdc sup1 0 0
Vramp vdd sup1 pwl(0 0 {tr} {vdd})
X1 vdd vssp esd_clamp_1v8
Vss vssp 0 0
.control
let xa = ln(0.4e-6)
let fa = 0
let xb = ln(5e-6)
let fb = 0
let x = xa
let n = 0
let done = 0
while done = 0
  let tr = exp(x)
  let tmax = tr / 100
  let tstop = 1.5 * tr
  alterparam tr = $&tr
  reset
  tran $&tmax $&tstop 0 $&tmax
  let ipc = vecmax(i(vss))
  set ipv = "$&ipc"
  set tp = $curplot
  setplot const
  destroy $tp
  let ip = $ipv
  echo "RAMP $&tr $&ip"
  let f = ln(ip / 1e-3)
  if n = 0
    let fa = f
    let x = xb
  else
    if n = 1
      let fb = f
    else
      if f * fb < 0
        let xa = xb
        let fa = fb
      else
        let fa = fa / 2
      end
      let xb = x
      let fb = f
    end
    let x = xb - fb * (xb - xa) / (fb - fa)
    if abs(xb - xa) < 0.01
      let done = 1
    end
    if n > 12
      let done = 1
    end
  end
  let n = n + 1
end
let t_cross = exp(x)
echo "RESULT t_cross_s $&t_cross"
echo "RESULT fa $&fa"
echo "RESULT fb $&fb"
.endc
.end
