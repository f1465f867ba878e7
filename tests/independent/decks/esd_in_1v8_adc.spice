* Independent check: the ADC rows of esd_in_1v8 (flash_adc3 behind the protection), written apart from
* benches/adc_code_test.spice.j2 (a continuous 128-sample ramp, codes read by nazap.post) and
* benches/adc_source_sweep.spice.j2 (one slow ramp per source resistance, the RC lag removed in Python).
* (1) A windowed staircase from a 100 ohm source, one level per clock period, the level set while the comparators
*     are in reset (rising edge) and decided 10 ns later (falling edge): each code centre 0.3375 ... 0.8625 V, and
*     between two centres the window of the transition between them, ideal +- 0.375 LSB in 0.075 LSB steps (no
*     transition lies between windows unless the INL passes 0.375 LSB, which the test reports). The level sequence
*     is tests/independent/test_esd_in_1v8.py's staircase() (the test checks this deck holds it). Codes are read in
*     Python from stair.txt (8 ns after each decision).
* (2) The source-resistance behaviour by extrapolation instead of a slow ramp: with R >> T / C_in the node does not
*     recover from the comparators' kicks within a period, and the voltage the comparators decide on settles, with
*     tau = R C_in, to an offset from the source's. The source is held at 0.375 and 0.825 V behind R = 30, 100
*     and 300 kohm for 5 periods; V(CORE) just before each decision (9.95 ns + k 20 ns) is printed, and Python
*     extrapolates the settled offset from the last periods (geometric, ratio exp(-T / (R C_in))). C_in, the
*     capacitance the source sees at PAD, from AC at 100 kHz (imaginary part of I / V).
* The ADC (flash_adc3) and its clock as the rows define them (50 MS/s, references 0.3 / 0.9 V). KLU: half the CPU
* time on the extracted view, the same figures (checked against Sparse 1.3 at ff/125 °C).
.include corner.spice
.option reltol=1e-4 method=gear rshunt=1e12 klu
Vdd vdd 0 {vdd}
Vrefp vrefp 0 0.9
Vrefn vrefn 0 0.3
Vclk clk 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
Vstair src 0 pwl(0n 0.2375 20n 0.2375 20.1n 0.3375 40n 0.3375 40.1n 0.346875 60n 0.346875 60.1n 0.3525 80n
+ 0.3525 80.1n 0.358125 100n 0.358125 100.1n 0.36375 120n 0.36375 120.1n 0.369375 140n 0.369375 140.1n 0.375
+ 160n 0.375 160.1n 0.380625 180n 0.380625 180.1n 0.38625 200n 0.38625 200.1n 0.391875 220n 0.391875 220.1n
+ 0.3975 240n 0.3975 240.1n 0.403125 260n 0.403125 260.1n 0.4125 280n 0.4125 280.1n 0.421875 300n 0.421875
+ 300.1n 0.4275 320n 0.4275 320.1n 0.433125 340n 0.433125 340.1n 0.43875 360n 0.43875 360.1n 0.444375 380n
+ 0.444375 380.1n 0.45 400n 0.45 400.1n 0.455625 420n 0.455625 420.1n 0.46125 440n 0.46125 440.1n 0.466875 460n
+ 0.466875 460.1n 0.4725 480n 0.4725 480.1n 0.478125 500n 0.478125 500.1n 0.4875 520n 0.4875 520.1n 0.496875
+ 540n 0.496875 540.1n 0.5025 560n 0.5025 560.1n 0.508125 580n 0.508125 580.1n 0.51375 600n 0.51375 600.1n
+ 0.519375 620n 0.519375 620.1n 0.525 640n 0.525 640.1n 0.530625 660n 0.530625 660.1n 0.53625 680n 0.53625
+ 680.1n 0.541875 700n 0.541875 700.1n 0.5475 720n 0.5475 720.1n 0.553125 740n 0.553125 740.1n 0.5625 760n
+ 0.5625 760.1n 0.571875 780n 0.571875 780.1n 0.5775 800n 0.5775 800.1n 0.583125 820n 0.583125 820.1n 0.58875
+ 840n 0.58875 840.1n 0.594375 860n 0.594375 860.1n 0.6 880n 0.6 880.1n 0.605625 900n 0.605625 900.1n 0.61125
+ 920n 0.61125 920.1n 0.616875 940n 0.616875 940.1n 0.6225 960n 0.6225 960.1n 0.628125 980n 0.628125 980.1n
+ 0.6375 1000n 0.6375 1000.1n 0.646875 1020n 0.646875 1020.1n 0.6525 1040n 0.6525 1040.1n 0.658125 1060n
+ 0.658125 1060.1n 0.66375 1080n 0.66375 1080.1n 0.669375 1100n 0.669375 1100.1n 0.675 1120n 0.675 1120.1n
+ 0.680625 1140n 0.680625 1140.1n 0.68625 1160n 0.68625 1160.1n 0.691875 1180n 0.691875 1180.1n 0.6975 1200n
+ 0.6975 1200.1n 0.703125 1220n 0.703125 1220.1n 0.7125 1240n 0.7125 1240.1n 0.721875 1260n 0.721875 1260.1n
+ 0.7275 1280n 0.7275 1280.1n 0.733125 1300n 0.733125 1300.1n 0.73875 1320n 0.73875 1320.1n 0.744375 1340n
+ 0.744375 1340.1n 0.75 1360n 0.75 1360.1n 0.755625 1380n 0.755625 1380.1n 0.76125 1400n 0.76125 1400.1n
+ 0.766875 1420n 0.766875 1420.1n 0.7725 1440n 0.7725 1440.1n 0.778125 1460n 0.778125 1460.1n 0.7875 1480n
+ 0.7875 1480.1n 0.796875 1500n 0.796875 1500.1n 0.8025 1520n 0.8025 1520.1n 0.808125 1540n 0.808125 1540.1n
+ 0.81375 1560n 0.81375 1560.1n 0.819375 1580n 0.819375 1580.1n 0.825 1600n 0.825 1600.1n 0.830625 1620n
+ 0.830625 1620.1n 0.83625 1640n 0.83625 1640.1n 0.841875 1660n 0.841875 1660.1n 0.8475 1680n 0.8475 1680.1n
+ 0.853125 1700n 0.853125 1700.1n 0.8625 1720n 0.8625)
Rsrc src pad 100
XP pad core vdd 0 esd_in_1v8
XA core vrefp vrefn clk b2 b1 b0 vdd 0 flash_adc3
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.2n 1720n 0 1n
let isrc = -i(vstair)
wrdata stair.txt v(src) v(b2) v(b1) v(b0) v(vdd)
destroy all
* C_in at PAD (100 ohm source, ADC in reset at 0.6 V: the clock source's DC value is its initial, high)
alter vstair pwl = [ 0 0.6 1u 0.6 ]
alter vstair ac = 1
ac lin 1 100k 100k
let c_in = imag(-i(vstair) / v(pad)) / (2 * pi * 1e5)
echo RESULT c_in_F $&c_in
destroy all
alter vstair ac = 0
foreach r 30k 100k 300k
  alter rsrc = $r
  foreach v 0.375 0.825
    alter vstair pwl = [ 0 $v 1u $v ]
    tran 0.2n 100n 0 1n
    foreach k 0 1 2 3 4
      let tk = 9.95e-9 + $k * 20e-9
      meas tran x find v(core) at=$&tk
      let dx = x - $v
      echo RESULT d_{$r}_{$v}_$k $&dx
    end
    destroy all
  end
end
.endc
.end
