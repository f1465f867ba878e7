* Independent check: esd_clamp_1v8 overshoot_trigger_edge, the slowest edge of a 3.6 V overshoot (100 ns flat, stiff
* rail: 0.1 ohm, 1 nF on chip) that triggers the clamp (> 0.1 A). The kit bisects the edge on a log scale over
* separate transients (8 halvings of [1 ns, 10 us]). This deck runs a STAIRCASE in one transient, from slow edges to
* fast: edges of 0.56 us / 1.05^k (k = 0..26, down to 0.157 us; the kit's figures lie at 0.27-0.47 us), up and down alike, 4 us between one pulse's end and the
* next (5 detector time constants at the slowest corner), and stops as soon as the clamp's current (an ammeter on its
* VSS pin) passes 0.1 A. The test reads the peak current in each pulse's window (stair_edge.raw): the first pulse over
* 0.1 A gives the slowest triggering edge, within one 5 % step below the boundary.
.include corner.spice
.option reltol=1e-4 gmin=1e-15 method=gear klu
Vdc sup1 0 {vdd}
Vst sup sup1 pwl(0 0
+ 1.00000u 0 1.56000u {3.6 - vdd} 1.66000u {3.6 - vdd} 2.22000u 0
+ 6.22000u 0 6.75333u {3.6 - vdd} 6.85333u {3.6 - vdd} 7.38667u 0
+ 11.38667u 0 11.89460u {3.6 - vdd} 11.99460u {3.6 - vdd} 12.50254u 0
+ 16.50254u 0 16.98629u {3.6 - vdd} 17.08629u {3.6 - vdd} 17.57004u 0
+ 21.57004u 0 22.03075u {3.6 - vdd} 22.13075u {3.6 - vdd} 22.59146u 0
+ 26.59146u 0 27.03024u {3.6 - vdd} 27.13024u {3.6 - vdd} 27.56901u 0
+ 31.56901u 0 31.98689u {3.6 - vdd} 32.08689u {3.6 - vdd} 32.50478u 0
+ 36.50478u 0 36.90276u {3.6 - vdd} 37.00276u {3.6 - vdd} 37.40074u 0
+ 41.40074u 0 41.77977u {3.6 - vdd} 41.87977u {3.6 - vdd} 42.25880u 0
+ 46.25880u 0 46.61978u {3.6 - vdd} 46.71978u {3.6 - vdd} 47.08076u 0
+ 51.08076u 0 51.42455u {3.6 - vdd} 51.52455u {3.6 - vdd} 51.86834u 0
+ 55.86834u 0 56.19576u {3.6 - vdd} 56.29576u {3.6 - vdd} 56.62318u 0
+ 60.62318u 0 60.93501u {3.6 - vdd} 61.03501u {3.6 - vdd} 61.34684u 0
+ 65.34684u 0 65.64382u {3.6 - vdd} 65.74382u {3.6 - vdd} 66.04080u 0
+ 70.04080u 0 70.32364u {3.6 - vdd} 70.42364u {3.6 - vdd} 70.70648u 0
+ 74.70648u 0 74.97585u {3.6 - vdd} 75.07585u {3.6 - vdd} 75.34522u 0
+ 79.34522u 0 79.60176u {3.6 - vdd} 79.70176u {3.6 - vdd} 79.95830u 0
+ 83.95830u 0 84.20263u {3.6 - vdd} 84.30263u {3.6 - vdd} 84.54695u 0
+ 88.54695u 0 88.77965u {3.6 - vdd} 88.87965u {3.6 - vdd} 89.11234u 0
+ 93.11234u 0 93.33395u {3.6 - vdd} 93.43395u {3.6 - vdd} 93.65556u 0
+ 97.65556u 0 97.86662u {3.6 - vdd} 97.96662u {3.6 - vdd} 98.17768u 0
+ 102.17768u 0 102.37868u {3.6 - vdd} 102.47868u {3.6 - vdd} 102.67969u 0
+ 106.67969u 0 106.87113u {3.6 - vdd} 106.97113u {3.6 - vdd} 107.16256u 0
+ 111.16256u 0 111.34488u {3.6 - vdd} 111.44488u {3.6 - vdd} 111.62720u 0
+ 115.62720u 0 115.80084u {3.6 - vdd} 115.90084u {3.6 - vdd} 116.07448u 0
+ 120.07448u 0 120.23985u {3.6 - vdd} 120.33985u {3.6 - vdd} 120.50522u 0
+ 124.50522u 0 124.66271u {3.6 - vdd} 124.76271u {3.6 - vdd} 124.92021u 0)
Rsup sup vdd 0.1
Cdec vdd 0 1n
X1 vdd vssp esd_clamp_1v8
Vss vssp 0 0
.control
stop when i(vss) > 0.1
tran 0.1n 128.9u 0 100n
write stair_edge.raw v(vdd) i(vss)
let t_stop = time[length(time) - 1]
echo "RESULT t_stop_s $&t_stop"
.endc
.end
