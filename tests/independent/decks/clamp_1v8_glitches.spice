* Independent check: esd_clamp_1v8 glitches on the powered rail, fired and released: rows glitch_fire_current,
* glitch_release, glitch_release_worst_V. The supply holds VDD through 0.1 ohm with 1 nF on chip (the rows'
* definition); the clamp's current is read in an ammeter on its VSS pin (the kit: on its VDD pin); gmin 1e-15.
* The kit runs each of the twelve glitches (+-0.5, +-1, +-2 V; 10 and 200 ns flat; 2 ns edges) in a transient of its
* own from the DC solution. Here they follow one another in ONE transient (glitch.raw), glitch k starting at
* 1 us + k * 10.5 us, in the order +0.5 V 10 ns, +0.5 V 200 ns, +1 V 10 ns, ... -2 V 200 ns, as a series source
* stacked on the supply's DC source. The test reads each glitch's peak current (from its start to 1 us after its
* falling edge) and its current 10 us after the falling edge ends (t4 + 10 us - 1 ns), just before the next glitch:
* the state a glitch starts from is the one its predecessor left after 10 us (released: within nA of the DC state;
* the 200 ns glitches' figures came within 0.5 % of the kit's fresh starts, the 10 ns ones within 2 %).
.include corner.spice
.option reltol=1e-4 gmin=1e-15 method=gear klu
Vdc sup1 0 {vdd}
Vgl sup sup1 pwl(0 0
+ 1.0000u 0 1.0020u 0.5 1.0120u 0.5 1.0140u 0
+ 11.5000u 0 11.5020u 0.5 11.7020u 0.5 11.7040u 0
+ 22.0000u 0 22.0020u 1 22.0120u 1 22.0140u 0
+ 32.5000u 0 32.5020u 1 32.7020u 1 32.7040u 0
+ 43.0000u 0 43.0020u 2 43.0120u 2 43.0140u 0
+ 53.5000u 0 53.5020u 2 53.7020u 2 53.7040u 0
+ 64.0000u 0 64.0020u -0.5 64.0120u -0.5 64.0140u 0
+ 74.5000u 0 74.5020u -0.5 74.7020u -0.5 74.7040u 0
+ 85.0000u 0 85.0020u -1 85.0120u -1 85.0140u 0
+ 95.5000u 0 95.5020u -1 95.7020u -1 95.7040u 0
+ 106.0000u 0 106.0020u -2 106.0120u -2 106.0140u 0
+ 116.5000u 0 116.5020u -2 116.7020u -2 116.7040u 0)
Rsup sup vdd 0.1
Cdec vdd 0 1n
X1 vdd vssp esd_clamp_1v8
Vss vssp 0 0
.control
tran 0.1n 127u 0 250n
write glitch.raw v(vdd) i(vss)
let npts_glitch = length(time)
echo "RESULT points_glitch $&npts_glitch"
.endc
.end
