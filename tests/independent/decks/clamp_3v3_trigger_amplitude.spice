* Independent check: esd_clamp_3v3 overshoot_trigger_V, the lowest overshoot (2 ns edges, 100 ns flat, stiff
* rail: 0.1 ohm, 1 nF) that triggers the clamp (its current > 0.1 A).
* The kit bisects the amplitude between the supply and 6.6 V, 8 halvings (benches/clamp_overshoot_threshold).
* Here: a scan upwards on a fixed grid, 3.7 V to 6.5 V in 0.2 V steps, stopping at the first amplitude that
* triggers, then 5 halvings of that 0.2 V bracket (6 mV); the figure is the bracket's midpoint. The overshoot
* starts at 0.3 us (the kit: 1 us); the current is read by an ammeter in the VSS lead, at the simulator's time
* points, from the start of the overshoot to 50 ns after its falling edge.
* A grid whose first point already triggers, or none that does, prints a negative figure (the test fails).
.include corner.spice
.param vos = 3.7
Vsup sup 0 pwl(0 {vdd} 0.3u {vdd} 0.302u {vos} 0.402u {vos} 0.404u {vdd})
Rsrc sup rail 0.1
Cdec rail 0 1n
X1 rail vss esd_clamp_3v3
Vret vss 0 0
.option reltol=1e-4 gmin=1e-15 method=gear
.control
let a = 3.7
let below = -1
let above = -1
* scan
while a < 6.55
  alterparam vos = $&a
  reset
  tran 0.05n 0.454u 0 2n
  let ipk = vecmax(i(vret))
  set ipv = "$&ipk"
  setplot const
  destroy all
  if $ipv > 0.1
    let above = a
    break
  end
  let below = a
  let a = a + 0.2
end
let k = 0
if (below > 0) & (above > 0)
  while k < 5
    let a = (below + above) / 2
    alterparam vos = $&a
    reset
    tran 0.05n 0.454u 0 2n
    let ipk = vecmax(i(vret))
    set ipv = "$&ipk"
    setplot const
    destroy all
    if $ipv > 0.1
      let above = a
    else
      let below = a
    end
    let k = k + 1
  end
  let v_trig = (below + above) / 2
else
  let v_trig = -1
end
echo "RESULT v_trigger_V $&v_trig"
echo "RESULT v_not_triggered_V $&below"
echo "RESULT v_triggered_V $&above"
.endc
.end
