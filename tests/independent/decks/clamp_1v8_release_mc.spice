* Independent check: esd_clamp_1v8 release Monte Carlo rows (release_mc: per-instance mismatch; release_mc_global:
* the PDK's global variation and mismatch). The same method as this file's power_up_release check (an own 0 -> VDD
* ramp, a 0 V DC source in series with a ramp source; the supply current read in an ammeter on the block's VSS pin,
* 20 us after the ramp) applied to the kit's Monte Carlo draws: corner.spice holds the model section
* with the variation on and `.csparam seed0`, `.csparam nruns`; run k draws with `setseed seed0 + k` then
* `mc_source`, as the kit's run k. Within a run the ramp is changed by `alter` (no reset: the draw stays).
* Each run prints "MC <k> <current 20 us after the 100 ns ramp A> <the same after the 1 us ramp A>".
* gmin: ngspice's default (1e-12), as in the kit's release bench: this check compares draws run by run, to 0.1 %;
* the offset that default adds to the figure (+13 pA schematic, +0.48 nA extracted) is the power_up_release check's
* business (gmin 1e-15 there).
.include corner.spice
.option reltol=1e-4 method=gear klu
.csparam vdd_c = {vdd}
Vdc sup1 0 0
Vramp vdd sup1 pwl(0 0 100n {vdd})
X1 vdd vssp esd_clamp_1v8
Vss vssp 0 0
.control
let k = 0
while k < nruns
  let s = seed0 + k
  setseed $&s
  mc_source
  alter @vramp[pwl] = [ 0 0 100n $&vdd_c ]
  tran 1n 20.12u 0 100n
  meas tran ia find i(vss) at=20.099u
  set iav = "$&ia"
  set tp = $curplot
  setplot const
  destroy $tp
  alter @vramp[pwl] = [ 0 0 1u $&vdd_c ]
  tran 1n 21.02u 0 100n
  meas tran ib find i(vss) at=20.999u
  set ibv = "$&ib"
  set tp = $curplot
  setplot const
  destroy $tp
  echo "MC $&k $iav $ibv"
  let k = k + 1
end
echo "RESULT runs $&k"
.endc
.end
