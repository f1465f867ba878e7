* Independent check: esd_clamp_3v3 turn_on_time, turn_on_peak, hold_voltage, hold_gate.
* The kit drives VDD3 from an 8 V, 400 ns, 6 ns-edge pulse behind 50 ohm (benches/clamp_turn_on.spice.j2).
* Here the same generator as a current pulse: its Norton equivalent, 8 V / 50 ohm = 160 mA in parallel with
* 50 ohm (a TLP line's current into its matched termination), rising 0-6 ns, flat 6-406 ns, falling 406-412 ns.
* The block is unpowered, VSS grounded. Figures by this deck's own vector arithmetic:
*   turn_on_peak  highest VDD3 from 0 to 400 ns                          } at the simulator's time points
*   hold_voltage  highest VDD3 from 50 ns to 405 ns (end of the flat top) } (a narrow spike is not resampled
*   hold_gate     lowest v(gate)/v(VDD3) over the same window             }  away)
*   plateau       mean VDD3 from 100 to 400 ns (the kit: 200-300 ns), on the waveform resampled every 0.05 ns
*   turn_on_time  end of the last excursion of VDD3 outside +-5 % of the plateau before 200 ns, interpolated
*                 between the two resampled points around it
* Time step: tmax 1 ns; the peak and the turn-on lie in the 6 ns rise, where the source's corners and the
* truncation error set the step (against tmax 0.25 ns: peak 0.2 %, turn-on time 0.03 %, extracted view, tt).
.include corner.spice
Igen 0 vdd pwl(0 0 6n 160m 406n 160m 412n 0)
Rterm vdd 0 50
X1 vdd 0 esd_clamp_3v3
.option reltol=1e-4 klu
.control
tran 0.05n 450n 0 1n
let early = time le 400n
let win = (time ge 50n) * (time le 405n)
let vpk = vecmax(v(vdd) * early)
let vhold = vecmax(v(vdd) * win)
let ratio = v(x1.gate) / v(vdd)
let gmin_ratio = vecmin(ratio * win + (1 - win) * 1e3)
echo "RESULT v_peak_V $&vpk"
echo "RESULT v_hold_V $&vhold"
echo "RESULT gate_ratio $&gmin_ratio"
linearize v(vdd)
let dt = time[1] - time[0]
let idx = vector(length(time))
let v = v(vdd)
let i100 = floor(100n / dt + 0.5)
let i200 = floor(200n / dt + 0.5)
let i400 = floor(400n / dt + 0.5)
let plateau = mean(v[i100, i400])
let excess = abs(v - plateau) - 0.05 * plateau
let outside = excess gt 0
let last = vecmax(outside[0, i200] * idx[0, i200])
let e0 = excess[last]
let e1 = excess[last + 1]
let t_on = time[last] + dt * e0 / (e0 - e1)
echo "RESULT v_plateau_V $&plateau"
echo "RESULT t_on_s $&t_on"
.endc
.end
