* Independent check: esd_clamp_1v8 overshoot_trigger_V, the lowest overshoot (2 ns edges, 100 ns flat, stiff rail:
* 0.1 ohm, 1 nF on chip) that triggers the clamp (> 0.1 A). The kit bisects the amplitude over separate transients
* (8 halvings of [VDD, 5 V]). This deck climbs a STAIRCASE in one transient: pulses of 2.96, 2.98, ... 3.46 V (the kit's
* figures lie at 3.02-3.13 V), one
* every 4 us from 1 us (5.4 detector time constants apart at the slowest corner, hh: what a pulse that did not fire
* left on the detector, ~0.15 V, has decayed below 1 mV when the next one comes; 2.5 us apart left ~6 mV and read
* the threshold one step high at hh), and the transient stops as soon as the clamp's current (an ammeter on its VSS
* pin) passes 0.1 A. The test reads the peak current in each pulse's window (stair_amp.raw): the first
* pulse over 0.1 A gives the threshold, within one 20 mV step above it.
.include corner.spice
.option reltol=1e-4 gmin=1e-15 method=gear klu
Vdc sup1 0 {vdd}
Vst sup sup1 pwl(0 0
+ 1.0000u 0 1.0020u {2.96 - vdd} 1.1020u {2.96 - vdd} 1.1040u 0
+ 5.0000u 0 5.0020u {2.98 - vdd} 5.1020u {2.98 - vdd} 5.1040u 0
+ 9.0000u 0 9.0020u {3.00 - vdd} 9.1020u {3.00 - vdd} 9.1040u 0
+ 13.0000u 0 13.0020u {3.02 - vdd} 13.1020u {3.02 - vdd} 13.1040u 0
+ 17.0000u 0 17.0020u {3.04 - vdd} 17.1020u {3.04 - vdd} 17.1040u 0
+ 21.0000u 0 21.0020u {3.06 - vdd} 21.1020u {3.06 - vdd} 21.1040u 0
+ 25.0000u 0 25.0020u {3.08 - vdd} 25.1020u {3.08 - vdd} 25.1040u 0
+ 29.0000u 0 29.0020u {3.10 - vdd} 29.1020u {3.10 - vdd} 29.1040u 0
+ 33.0000u 0 33.0020u {3.12 - vdd} 33.1020u {3.12 - vdd} 33.1040u 0
+ 37.0000u 0 37.0020u {3.14 - vdd} 37.1020u {3.14 - vdd} 37.1040u 0
+ 41.0000u 0 41.0020u {3.16 - vdd} 41.1020u {3.16 - vdd} 41.1040u 0
+ 45.0000u 0 45.0020u {3.18 - vdd} 45.1020u {3.18 - vdd} 45.1040u 0
+ 49.0000u 0 49.0020u {3.20 - vdd} 49.1020u {3.20 - vdd} 49.1040u 0
+ 53.0000u 0 53.0020u {3.22 - vdd} 53.1020u {3.22 - vdd} 53.1040u 0
+ 57.0000u 0 57.0020u {3.24 - vdd} 57.1020u {3.24 - vdd} 57.1040u 0
+ 61.0000u 0 61.0020u {3.26 - vdd} 61.1020u {3.26 - vdd} 61.1040u 0
+ 65.0000u 0 65.0020u {3.28 - vdd} 65.1020u {3.28 - vdd} 65.1040u 0
+ 69.0000u 0 69.0020u {3.30 - vdd} 69.1020u {3.30 - vdd} 69.1040u 0
+ 73.0000u 0 73.0020u {3.32 - vdd} 73.1020u {3.32 - vdd} 73.1040u 0
+ 77.0000u 0 77.0020u {3.34 - vdd} 77.1020u {3.34 - vdd} 77.1040u 0
+ 81.0000u 0 81.0020u {3.36 - vdd} 81.1020u {3.36 - vdd} 81.1040u 0
+ 85.0000u 0 85.0020u {3.38 - vdd} 85.1020u {3.38 - vdd} 85.1040u 0
+ 89.0000u 0 89.0020u {3.40 - vdd} 89.1020u {3.40 - vdd} 89.1040u 0
+ 93.0000u 0 93.0020u {3.42 - vdd} 93.1020u {3.42 - vdd} 93.1040u 0
+ 97.0000u 0 97.0020u {3.44 - vdd} 97.1020u {3.44 - vdd} 97.1040u 0
+ 101.0000u 0 101.0020u {3.46 - vdd} 101.1020u {3.46 - vdd} 101.1040u 0)
Rsup sup vdd 0.1
Cdec vdd 0 1n
X1 vdd vssp esd_clamp_1v8
Vss vssp 0 0
.control
stop when i(vss) > 0.1
tran 0.1n 105u 0 100n
write stair_amp.raw v(vdd) i(vss)
let t_stop = time[length(time) - 1]
echo "RESULT t_stop_s $&t_stop"
.endc
.end
