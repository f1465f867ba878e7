* Independent check: esd_in_1v8 pad capacitance at 0.9 V bias (VDD at the corner's supply, CORE open), written apart
* from benches/pad_cap.spice.j2 (AC at 1 MHz). Two methods here:
* (1) AC at 100 kHz on a second copy: C = Im(Y) / omega, Y = I/V read from the source's current;
* (2) a triangle of +-1 V/us (+-50 mV about 0.9 V, 100 ns per slope) on PAD: the current on the rising slope is
*     I_leak + C dV/dt, on the falling slope I_leak - C dV/dt, so C = (I_up - I_down) / (2 dV/dt), read at the
*     slopes' middles (PAD = 0.9 V) of the second period, when the start-up has gone.
.include corner.spice
.option reltol=1e-5 method=gear
Vdd vdd 0 {vdd}
Vtri pad 0 pwl(0 0.9 50n 0.95 150n 0.85 250n 0.95 350n 0.85 450n 0.95)
X1 pad core vdd 0 esd_in_1v8
Vac pada 0 dc 0.9 ac 1
X2 pada corea vdd 0 esd_in_1v8
.control
tran 0.5n 450n 0 1n
* slopes' middles in the second period: falling at 300 ns, rising at 400 ns (PAD through 0.9 V)
meas tran i_up find i(vtri) at=400n
meas tran i_dn find i(vtri) at=300n
* current out of the source's + terminal into PAD = -i(vtri)
let c_tri = (-i_up - (-i_dn)) / (2 * 1e6)
echo RESULT c_tri_F $&c_tri
ac lin 1 100k 100k
let c_ac = imag(-i(vac)) / (2 * pi * 1e5)
echo RESULT c_ac_F $&c_ac
.endc
.end
