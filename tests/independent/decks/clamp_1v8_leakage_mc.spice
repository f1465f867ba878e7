* Independent check: esd_clamp_1v8 leakage Monte Carlo rows (leakage_mc: per-instance mismatch; leakage_mc_global:
* the PDK's global process variation). The same method as this file's corner-row check (a DC operating point with
* no nodeset, gmin 1e-15, the supply current read in an ammeter on the block's VSS pin) applied to the Monte Carlo
* draws the kit makes: corner.spice holds the model section with the variation switched on and `.csparam seed0`,
* `.csparam nruns` (the kit's first run seed for this bench and corner, and how many runs to repeat). Run k draws with
* `setseed seed0 + k` then `mc_source` (ngspice re-reads the netlist and draws anew), so run k here is run k there.
* Each run prints "MC <k> <supply current A>".
.include corner.spice
.option gmin=1e-15 reltol=1e-4 klu
Vdc vdd 0 {vdd}
X1 vdd vssp esd_clamp_1v8
Vss vssp 0 0
.control
let k = 0
while k < nruns
  let s = seed0 + k
  setseed $&s
  mc_source
  op
  let ik = i(vss)
  echo "MC $&k $&ik"
  let k = k + 1
end
echo "RESULT runs $&k"
.endc
.end
