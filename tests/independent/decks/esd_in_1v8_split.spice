* Independent check: the parts of esd_in_1v8 the Elmore split of the ADC input's time constant needs, written apart
* from benches/input_bandwidth.spice.j2 (AC admittances at 1 MHz): C_pad (PAD side, CORE held), C_core (CORE side,
* PAD held) and R_S, from triangles of +-1 V/us (+-50 mV about 0.6 V, 100 ns per slope): PAD of one copy with CORE
* held at 0.6 V, CORE of another with PAD held at 0.6 V. Python fits i = g v + C dv/dt + i0 over the slopes (the
* corners left out): C is the capacitance, 1/g the series resistor (the held side's current through R_S).
.include corner.spice
.option reltol=1e-5 method=gear
Vdd vdd 0 {vdd}
VtP padp 0 pwl(0 0.6 50n 0.65 150n 0.55 250n 0.65)
VhP corep 0 0.6
XPP padp corep vdd 0 esd_in_1v8
VhC padc 0 0.6
VtC corec 0 pwl(0 0.6 50n 0.65 150n 0.55 250n 0.65)
XPC padc corec vdd 0 esd_in_1v8
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.5n 250n 0 2n
let ip = -i(vtp)
let ic = -i(vtc)
wrdata split_tri.txt v(padp) ip v(corec) ic
echo RESULT done 1
.endc
.end
