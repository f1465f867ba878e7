* Independent check: esd_clamp_3v3 overshoot_trigger_edge, the slowest edge of a 6.6 V overshoot (100 ns flat,
* stiff rail: 0.1 ohm, 1 nF) that triggers the clamp (its current > 0.1 A).
* The kit bisects the edge on a log scale between 1 ns and 10 us, 8 halvings (benches/clamp_overshoot_threshold).
* Here: a scan from fast to slow on a fixed grid (factor 1.5 per step, 0.2 us to 9.6 us), stopping at the first
* edge that no longer triggers, then 6 halvings (log) of that bracket (0.6 %); the figure is the bracket's
* geometric mean. The overshoot starts at 0.3 us; the current is read by an ammeter in the VSS lead at the
* simulator's time points, up to 50 ns after the falling edge; time step at most a twentieth of the edge.
* A grid whose first point does not trigger, or whose last still does, prints a negative figure (the test fails).
.include corner.spice
.param te = 0.2u
Vsup sup 0 pwl(0 {vdd} 0.3u {vdd} {0.3u + te} 6.6 {0.4u + te} 6.6 {0.4u + 2 * te} {vdd})
Rsrc sup rail 0.1
Cdec rail 0 1n
X1 rail vss esd_clamp_3v3
Vret vss 0 0
.option reltol=1e-4 gmin=1e-15 method=gear
.control
let e = 0.2u
let fast = -1
let slow = -1
while e < 10u
  alterparam te = $&e
  reset
  let tstop = 0.45u + 2 * e
  let tmx = e / 20
  tran 0.05n $&tstop 0 $&tmx
  let ipk = vecmax(i(vret))
  set ipv = "$&ipk"
  setplot const
  destroy all
  if $ipv > 0.1
    let fast = e
  else
    let slow = e
    break
  end
  let e = e * 1.5
end
let k = 0
if (fast > 0) & (slow > 0)
  while k < 6
    let e = sqrt(fast * slow)
    alterparam te = $&e
    reset
    let tstop = 0.45u + 2 * e
    let tmx = e / 20
    tran 0.05n $&tstop 0 $&tmx
    let ipk = vecmax(i(vret))
    set ipv = "$&ipk"
    setplot const
    destroy all
    if $ipv > 0.1
      let fast = e
    else
      let slow = e
    end
    let k = k + 1
  end
  let t_edge = sqrt(fast * slow)
else
  let t_edge = -1
end
echo "RESULT t_edge_trigger_s $&t_edge"
echo "RESULT t_edge_fires_s $&fast"
echo "RESULT t_edge_not_s $&slow"
.endc
.end
