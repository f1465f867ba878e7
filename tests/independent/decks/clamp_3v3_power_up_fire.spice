* Independent check: esd_clamp_3v3 power_up_fire_current (peak current the clamp draws when VDD3 ramps from 0 to
* the corner's supply in 100 ns: it fires) and power_up_fire_ramp (the longest 0-to-supply ramp whose peak
* supply current still exceeds 1 mA).
* The kit bisects the ramp on a log scale between 10 ns and 100 us, 10 halvings, reading -i(Vsup) over 1.5 ramps
* (benches/clamp_power_up_sweep.spice.j2). Here: the rail rests at 0 V for 50 ns, ramps linearly, and is watched
* until two ramps after the start; the current is read by an ammeter in the VSS lead at the simulator's time
* points, time step at most a thousandth of the ramp. The boundary: a linear scan of ramps 0.5, 1.0, ... 9.5 us,
* stopping at the first that no longer fires, then 7 halvings (linear) of that 0.5 us bracket (4 ns); the figure
* is the bracket's midpoint. A first ramp that does not fire, or none that stops firing, prints a negative figure.
.include corner.spice
.param tr = 100n
Vsup rail 0 pwl(0 0 50n 0 {50n + tr} {vdd})
X1 rail vss esd_clamp_3v3
Vret vss 0 0
.option reltol=1e-4 gmin=1e-15 method=gear
.control
* 100 ns: the current the clamp draws when it fires
tran 0.01n 250n 0 0.1n
let ipk = vecmax(i(vret))
echo "RESULT i_fire_A $&ipk"
setplot const
destroy all
let r = 0.5u
let fires = -1
let quiet = -1
while r < 9.7u
  alterparam tr = $&r
  reset
  let tstop = 50n + 2 * r
  let tmx = r / 1000
  tran $&tmx $&tstop 0 $&tmx
  let ipk = vecmax(i(vret))
  set ipv = "$&ipk"
  setplot const
  destroy all
  if $ipv > 1m
    let fires = r
  else
    let quiet = r
    break
  end
  let r = r + 0.5u
end
let k = 0
if (fires > 0) & (quiet > 0)
  while k < 7
    let r = (fires + quiet) / 2
    alterparam tr = $&r
    reset
    let tstop = 50n + 2 * r
    let tmx = r / 1000
    tran $&tmx $&tstop 0 $&tmx
    let ipk = vecmax(i(vret))
    set ipv = "$&ipk"
    setplot const
    destroy all
    if $ipv > 1m
      let fires = r
    else
      let quiet = r
    end
    let k = k + 1
  end
  let t_fire = (fires + quiet) / 2
else
  let t_fire = -1
end
echo "RESULT t_ramp_fire_s $&t_fire"
echo "RESULT t_ramp_fires_s $&fires"
echo "RESULT t_ramp_quiet_s $&quiet"
.endc
.end
