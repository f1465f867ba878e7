* Independent check: flash_adc3 behind a source resistance (rows r_src_max, inl_at_30k, inl_at_100k), the cause
* measured apart. The bare converter draws no DC current at its input: behind a resistance R its error is the
* comparators' kickback, a charge the input pair pulls from VIN at each decision and gives back at each reset,
* which R lets stay on C_in. Here the input is held by an ideal source through a 0 V ammeter and the current the
* converter draws is written out (wrdata, read in Python): held at 0.1 V for one conversion, then at the centre of
* each code 0..7 for three conversions (decisions from 10 ns + n x 20 ns; the level steps 8 ns before a decision);
* the third conversion's period (the taps settled, the pattern periodic) is the kick current of that code. Python
* turns it into the settled offset V(core) - V(source) at the decision instant behind each R (the periodic response
* of R || C_in to that current). C_in: the input's capacitance in reset (CLK high at t = 0), input at 0.1 V, from an
* AC analysis at 100 kHz (Im I / (2 pi f)).
* Numerics: reltol 1e-4, steps <= 0.1 ns.
.include corner.spice
.option reltol=1e-4 method=gear noinit
Vdd vdd 0 {vdd}
Vrefp vrefp 0 0.9
Vrefn vrefn 0 0.3
Vclk clk 0 pulse({vdd} 0 10n 0.2n 0.2n 9.8n 20n)
Vsrc src 0 ac 1 pwl(0 0.1 22n 0.1 22.2n 0.3375 82n 0.3375 82.2n 0.4125 142n 0.4125 142.2n 0.4875 202n 0.4875
+ 202.2n 0.5625 262n 0.5625 262.2n 0.6375 322n 0.6375 322.2n 0.7125 382n 0.7125 382.2n 0.7875 442n 0.7875
+ 442.2n 0.8625 600n 0.8625)
Vam src core 0
XA core vrefp vrefn clk b2 b1 b0 vdd 0 flash_adc3
.control
set wr_singlescale
set wr_vecnames
ac lin 1 100k 100k
let c_in = imag(i(vam)) / (2 * pi * 1e5)
echo "RESULT c_in_F $&c_in"
tran 0.01n 502n 0 0.1n
let i_in = i(vam)
wrdata kick.txt i_in v(b2) v(b1) v(b0)
.endc
.end
