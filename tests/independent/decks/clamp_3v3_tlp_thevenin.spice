* Independent check: esd_clamp_3v3 clamped_voltage, clamped_voltage_target and tlp_voltage.
* The kit injects an ideal 1.33 A current pulse (6 ns edges, 400 ns) into VDD3 with 1 pF of pad capacitance
* (benches/clamp_tlp.spice.j2). Here a voltage source behind 10 kohm carries the same pulse (1.33 A x 10 kohm =
* 13.3 kV; the clamp's ~4 V across the block takes 0.4 mA of the 1.33 A, 0.03 %), with its own 1 pF pad.
* Figures from the waveform resampled every 0.05 ns (linearize), by this deck's vector arithmetic:
*   v_clamp  highest VDD3 from 0 to the end of the flat top (406 ns), turn-on overshoot included, read at the
*            simulator's time points (before resampling)
*   v_tlp    mean VDD3 over 50-90 % of the 400 ns pulse (200-360 ns), as a TLP tester reads it
* Time step: tmax 1 ns; the overshoot lies in the 6 ns rise, resolved by the source's corners (the peak at tmax
* 0.1 ns: the same to 5 digits, schematic and extracted, tt).
.include corner.spice
.param rs = 10k
Vtlp src 0 pwl(0 0 6n {1.33 * rs} 406n {1.33 * rs} 412n 0)
Rs src vdd {rs}
Cpad vdd 0 1p
X1 vdd 0 esd_clamp_3v3
.option reltol=1e-4 klu
.control
tran 0.05n 450n 0 1n
* the peak from the simulator's own time points (resampling would cut a sub-ns overshoot)
let inpulse = time le 406n
let vclamp = vecmax(v(vdd) * inpulse)
echo "RESULT v_clamp_V $&vclamp"
linearize v(vdd)
let dt = time[1] - time[0]
let v = v(vdd)
let i200 = floor(200n / dt + 0.5)
let i360 = floor(360n / dt + 0.5)
let vtlp = mean(v[i200, i360])
echo "RESULT v_tlp_V $&vtlp"
.endc
.end
