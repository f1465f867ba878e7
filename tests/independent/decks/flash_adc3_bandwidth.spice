* Independent check: flash_adc3 input bandwidth from a 100 ohm source (row bandwidth).
* The converter in reset (CLK held at VDD), its input biased mid-range (0.6 V, where the row is defined). Two
* measurements, both read in Python: an AC sweep of V(core)/V(src) (1 MHz..10 GHz, 100 points a decade, written
* with wrdata), whose -3 dB point is interpolated in Python against the response's low-frequency value; and a
* 10 mV input step (5 ps edge at 1 ns) whose 10-90 % rise time gives the single-pole bandwidth ln 9 / (2 pi t_r).
* One source carries both: its AC magnitude, and the step as its transient waveform (0.6 V at the operating point).
.include corner.spice
.option reltol=1e-5 method=gear noinit
Vdd vdd 0 {vdd}
Vrefp vrefp 0 0.9
Vrefn vrefn 0 0.3
Vclk clk 0 {vdd}
Vin src 0 dc 0.6 ac 1 pwl(0 0.6 1n 0.6 1.005n 0.61)
Rs src core 100
XA core vrefp vrefn clk a2 a1 a0 vdd 0 flash_adc3
.control
set wr_singlescale
set wr_vecnames
ac dec 100 1meg 10g
let h = mag(v(core))
wrdata bw_ac.txt h
tran 1p 6n 0 4p
wrdata bw_step.txt v(core) v(src)
echo "RESULT done 1"
.endc
.end
