* Independent check: the ADC input's bandwidth with and without esd_in_1v8, written apart from
* benches/input_bandwidth.spice.j2 (meas at -3 dB on an AC sweep, the parts from AC admittances at 1 MHz). Here, read in
* Python from wrdata files:
*   A: 100 ohm source -> PAD -> CORE -> ADC input (the protected path); B: 100 ohm source -> ADC input (bare).
*   (1) AC 1 MHz .. 10 GHz: |V(ADC input) / V(source)|, the -3 dB frequency interpolated in log f;
*   (2) a 10 mV step (10 ps edge) at 10 ns: 10-90 % rise time, and the first moment of the response (the Elmore
*       delay, the area above the normalised step); B's is R_src * C_adc, so C_adc = delay / 100 ohm.
* The ADC (flash_adc3, extra include) in reset: CLK high, as the row defines it. Mid-range input 0.6 V.
* The protection's parts (C_pad, C_core, R_S) come from esd_in_1v8_split.spice.
.include corner.spice
.option reltol=1e-5 method=gear
Vdd vdd 0 {vdd}
Vrefp vrefp 0 0.9
Vrefn vrefn 0 0.3
Vclk clk 0 {vdd}
* A and B: the step (used by the transient) with AC 1 (used by the AC analysis)
VsA srca 0 dc 0.6 ac 1 pwl(0 0.6 10n 0.6 10.01n 0.61 1u 0.61)
RsA srca pada 100
XPA pada corea vdd 0 esd_in_1v8
XAA corea vrefp vrefn clk a2 a1 a0 vdd 0 flash_adc3
VsB srcb 0 dc 0.6 ac 1 pwl(0 0.6 10n 0.6 10.01n 0.61 1u 0.61)
RsB srcb adcb 100
XAB adcb vrefp vrefn clk b2 b1 b0 vdd 0 flash_adc3
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 50 1meg 10g
let ha = mag(v(corea))
let hb = mag(v(adcb))
wrdata bw_ac.txt ha hb
tran 5p 30n 0 50p
wrdata bw_step.txt v(srca) v(corea) v(adcb)
echo RESULT done 1
.endc
.end
