* Independent check: esd_clamp_3v3 power_up_10us and power_up_1ms, the peak supply current while VDD3 ramps
* from 0 to the corner's supply. The test appends `.param tr=<ramp time, s>` (10u or 1m) to corner.spice.
* The kit ramps from t = 0 and reads -i(Vsup) over 1.5 ramps (benches/clamp_power_up.spice.j2). Here the rail
* rests at 0 V for a tenth of a ramp, ramps linearly in tr, and is watched until two ramps after the start;
* the current is read by an ammeter in the VSS lead (the block has two pins: the current it returns to ground
* is the current it draws), at the simulator's time points, time step at most tr/5000 (tr/1000 read the
* 10 us peak 3-6 % low: a narrow bump as the first inverter crosses; tr/20000 moved it < 0.6 %).
.include corner.spice
Vsup rail 0 pwl(0 0 {tr / 10} 0 {1.1 * tr} {vdd})
X1 rail vss esd_clamp_3v3
Vret vss 0 0
* the ramp time, read once by an operating point
Vtr ntr 0 {tr}
.option reltol=1e-4 gmin=1e-15 method=gear
.control
op
let tr = v(ntr)
let tstop = 2.1 * tr
let tmx = tr / 5000
let tst = tr / 2000
tran $&tst $&tstop 0 $&tmx
let ipk = vecmax(i(vret))
echo "RESULT i_peak_A $&ipk"
.endc
.end
