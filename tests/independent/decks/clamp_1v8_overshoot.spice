* Independent check: esd_clamp_1v8 overshoot rows (overshoot_3v0_* and overshoot_3v6_*: peak clamp current, droop
* and clamp current 10 us after). The kit holds VDD from a stiff supply (one PWL source stepping to the overshoot
* through 0.1 ohm, 1 nF on chip) and reads the clamp's current in an ammeter on its VDD pin. This deck builds the
* supply from a DC source with the overshoot as a STEP SOURCE stacked on it (0 V, then overshoot - VDD), keeps the
* 0.1 ohm and 1 nF, and reads the clamp's current in an ammeter on its VSS pin (a two-pin block: the same current,
* another branch). Event: VDD at the corner's supply, at 1 us up to the overshoot in 2 ns, 100 ns flat, back in 2 ns
* (t4 = 1.104 us); first 3.0 V (over3v0.raw), then 3.6 V (over3v6.raw). The test reads the peak current in
* [1 us, t4], and VDD and the current at t4 + 10 us - 1 ns.
* Integration: gear (the 0.1 ohm / 1 nF pole, 0.1 ns, rings under the trapezoidal rule on a 100 ns step and left
* -0.3 uA of ringing in the 10 us-after reading), step <= 100 ns on the flat stretches (the kit: 20 ns).
.include corner.spice
.option reltol=1e-4 gmin=1e-15 method=gear klu
.param vos = 3.0
Vdc sup1 0 {vdd}
Vstep sup sup1 pwl(0 0 1u 0 1.002u {vos - vdd} 1.102u {vos - vdd} 1.104u 0)
Rsup sup vdd 0.1
Cdec vdd 0 1n
X1 vdd vssp esd_clamp_1v8
Vss vssp 0 0
.control
tran 0.1n 11.2u 0 100n
write over3v0.raw v(vdd) v(sup) i(vss)
reset
alterparam vos = 3.6
reset
tran 0.1n 11.2u 0 100n
write over3v6.raw v(vdd) v(sup) i(vss)
let npts = length(time)
echo "RESULT points $&npts"
.endc
.end
