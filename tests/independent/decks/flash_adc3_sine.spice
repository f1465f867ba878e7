* Independent check: flash_adc3 sine test (rows enob, sndr).
* The row's record: a full-scale sine (0.6 V +- 0.3 V) at 29/64 of 50 MS/s (22.65625 MHz), phase 5 degrees at
* t = 0, from a 100 ohm source; decisions at (n + 1/2) x 20 ns (CLK falls), the first two left to settle, 64
* conversions kept. This deck's own numerics (reltol 1e-4, steps <= 0.2 ns) and its own read-out: each code is read
* from B2 B1 B0 19 ns after its decision began (the SR latches hold it through the reset phase), in Python, from
* the waveforms written with wrdata. SNDR comes from a four-parameter least-squares sine fit to the codes (IEEE Std
* 1241: amplitude, phase, offset and frequency), not from an FFT.
.include corner.spice
.option reltol=1e-4 method=gear noinit
Vdd vdd 0 {vdd}
Vrefp vrefp 0 0.9
Vrefn vrefn 0 0.3
Vclk clk 0 pulse({vdd} 0 10n 0.2n 0.2n 9.8n 20n)
Vsin src 0 sin(0.6 0.3 22.65625meg 0 0 5)
Rs src core 100
XA core vrefp vrefn clk b2 b1 b0 vdd 0 flash_adc3
.control
set wr_singlescale
set wr_vecnames
tran 0.05n 1.35u 0 0.2n
linearize v(src) v(b2) v(b1) v(b0)
wrdata sine.txt v(src) v(b2) v(b1) v(b0)
echo "RESULT done 1"
.endc
.end
