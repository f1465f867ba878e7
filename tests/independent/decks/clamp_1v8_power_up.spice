* Independent check: esd_clamp_1v8 power-up rows (power_up_10us, power_up_1ms, power_up_fire_current,
* power_up_release, power_up_release_ramp). VDD ramped from 0 to the corner's supply by an own ramp (a 0 V DC source in
* series with a ramp source); the supply current is read in an ammeter on the block's VSS pin; gmin 1e-15 (the kit's
* power-up benches keep the default 1e-12, worth ~13 pA on the schematic).
* One transient per ramp time, each run to 20 us after the ramp and at least 1.5 ramp times, raw file ramp_<t>.raw.
* Which ramps run is chosen by flags in corner.spice (.csparam r10n, r100n, r1u, r10u, r100u, r1m: 1 runs it), and
* the 10 us ramp's largest step by .csparam t10u (20 ns where its peak is read: the peak is a bump ~1 us wide as the
* first inverter crosses, or the ramp's end; 40 ns read it 3 % low; 200 ns where only the current 20 us after is)
* and its stop time by .csparam s10u (15 us, 1.5 ramp times, where its current 20 us after is not read).
* The test reads the peak supply current over the first 1.5 ramp times (power_up_10us, power_up_1ms, and
* power_up_fire_current from the 100 ns ramp), the current 20 us after each ramp ends (power_up_release, the largest
* over the six ramps) and the ramp it came from (power_up_release_ramp).
.include corner.spice
.option reltol=1e-4 gmin=1e-15 method=gear klu
.param tr = 10n
Vdc sup1 0 0
Vramp vdd sup1 pwl(0 0 {tr} {vdd})
X1 vdd vssp esd_clamp_1v8
Vss vssp 0 0
.control
if r10n
  alterparam tr = 10n
  reset
  tran 0.01n 20.02u 0 100n
  write ramp_10n.raw v(vdd) i(vss)
end
if r100n
  alterparam tr = 100n
  reset
  tran 0.1n 20.12u 0 100n
  write ramp_100n.raw v(vdd) i(vss)
end
if r1u
  alterparam tr = 1u
  reset
  tran 1n 21.02u 0 100n
  write ramp_1u.raw v(vdd) i(vss)
end
if r10u
  alterparam tr = 10u
  reset
  tran 5n $&s10u 0 $&t10u
  write ramp_10u.raw v(vdd) i(vss)
end
if r100u
  alterparam tr = 100u
  reset
  tran 50n 150u 0 500n
  write ramp_100u.raw v(vdd) i(vss)
end
if r1m
  alterparam tr = 1m
  reset
  tran 0.5u 1.5m 0 4u
  write ramp_1m.raw v(vdd) i(vss)
end
echo "RESULT done 1"
.endc
.end
