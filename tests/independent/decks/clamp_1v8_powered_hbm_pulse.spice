* Independent check: esd_clamp_1v8 fired on a powered rail by a 2 kV HBM discharge and by the turn-on pulse, then
* released: rows powered_hbm_current, powered_hbm_release, powered_pulse_current, powered_pulse_release.
* The supply: the corner's VDD through 0.1 ohm and 1 uH damped by 30 ohm, 1 nF on chip (the rows' definition).
* The clamp's current is read in an ammeter on its VSS pin (the kit: on its VDD pin); gmin 1e-15 (nA figures).
* 1. hbm.raw: a physical HBM network instead of the kit's ideal double-exponential current: a 2 kV step at 1 us
*    behind 100 pF, 1.5 kohm and 3 uH in series (rise L/R = 2 ns, decay RC = 150 ns; its roots are 2.03 ns and
*    148 ns and its amplitude 2 kV / (L (s1 - s2)) = 1.37 A against the kit's 1.333 A: ~3 % more current).
*    The kit's event ends at 1 us + 5 * 150 ns; the test reads the current 10 us after that.
* 2. pulse.raw: the turn-on pulse (0 -> 8 V, 6 ns edges, 400 ns flat from 50 ohm, at 1 us) as its Norton
*    equivalent, 0 -> 160 mA beside 50 ohm (the 50 ohm loads the rail before the pulse as the kit's generator does).
* hbm_on switches between the two: 1 connects the HBM network (the Norton resistor is 1 Tohm), 0 the pulse (the HBM
* network's resistor is 1 Tohm).
.include corner.spice
.option reltol=1e-4 gmin=1e-15 method=gear klu
* Accuracy: for the HBM reltol 1e-3 and trtol 20 (the clamp relaxation-oscillates through the discharge, a cycle
* every ~2.4 ns, as in the kit's run, which keeps the step small anyway; against reltol 1e-4 the peak current moved
* < 1 % and the current 10 us after < 0.01 %, extracted ff/125 C, at a quarter of the cost); for the pulse reltol
* 1e-4 and the default trtol (its peak is one narrow spike: reltol 1e-3 read it 16 % low on the extracted view).
.param hbm_on = 1
Vdc sup 0 {vdd}
Rsup sup sl 0.1
Lsup sl vdd 1u
Rdamp sl vdd 30
Cdec vdd 0 1n
Vhbm hv 0 pwl(0 0 1u 0 1.0001u {2000 * hbm_on})
Chbm hv h1 100p
Rhbm h1 h2 {hbm_on > 0.5 ? 1.5k : 1e12}
Lhbm h2 vdd 3u
Ign 0 vdd pwl(0 0 1u 0 1.006u {0.16 * (1 - hbm_on)} 1.406u {0.16 * (1 - hbm_on)} 1.412u 0)
Rn vdd 0 {hbm_on > 0.5 ? 1e12 : 50}
X1 vdd vssp esd_clamp_1v8
Vss vssp 0 0
.control
option reltol=1e-3 trtol=20
tran 0.1n 11.8u 0 100n
write hbm.raw v(vdd) i(vss)
reset
alterparam hbm_on = 0
option reltol=1e-4 trtol=7
reset
tran 0.1n 11.45u 0 100n
write pulse.raw v(vdd) i(vss)
let npts = length(time)
echo "RESULT points $&npts"
.endc
.end
