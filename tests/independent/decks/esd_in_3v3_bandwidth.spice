* Independent check: the bandwidth into the 3.3 V input stage (input_stage_3v3's track phase, extra include) with
* and without esd_in_3v3, written apart from benches/pad_bandwidth.spice.j2 (meas at -3 dB on an AC sweep of the hold
* node). Here, read in Python from wrdata files:
*   A: 100 ohm source -> PAD -> CORE -> stage (protected); B: 100 ohm source -> stage (bare); both at 1.65 V.
*   (1) AC 1 MHz .. 10 GHz: |V(hold) / V(source)|, the -3 dB frequency interpolated in log f;
*   (2) a 10 mV step (10 ps edge) at 10 ns: the 10-90 % rise time of V(hold) (one dominant pole: f = ln 9 / (2 pi t_r)).
.include corner.spice
.option reltol=1e-5 method=gear
Vdd vdd 0 {vdd}
VsA srca 0 dc 1.65 ac 1 pwl(0 1.65 10n 1.65 10.01n 1.66 1u 1.66)
RsA srca pada 100
XPA pada corea vdd 0 esd_in_3v3
XSA corea holda vdd 0 input_stage_3v3
VsB srcb 0 dc 1.65 ac 1 pwl(0 1.65 10n 1.65 10.01n 1.66 1u 1.66)
RsB srcb inb 100
XSB inb holdb vdd 0 input_stage_3v3
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 50 1meg 10g
let ha = mag(v(holda))
let hb = mag(v(holdb))
wrdata bw_ac.txt ha hb
tran 5p 50n 0 50p
wrdata bw_step.txt v(srca) v(holda) v(holdb)
echo RESULT done 1
.endc
.end
