* Independent check: esd_in_3v3 pad capacitance at 1.65 V bias (VDD at the corner's supply, CORE open), written apart
* from benches/pad_cap.spice.j2 (AC at 1 MHz). Two methods here:
* (1) AC at 100 kHz on a second copy: C = Im(Y) / omega, Y = I/V read from the source's current;
* (2) a triangle of +-1 V/us (+-50 mV about 1.65 V, 100 ns per slope) on PAD: the current on the rising slope is
*     I_leak + C dV/dt, on the falling slope I_leak - C dV/dt, so C = (I_up - I_down) / (2 dV/dt), read at the
*     slopes' middles (PAD = 1.65 V) of the second period, when the start-up has gone.
.include corner.spice
.option reltol=1e-5 method=gear
Vdd vdd 0 {vdd}
Vtri pad 0 pwl(0 1.65 50n 1.7 150n 1.6 250n 1.7 350n 1.6 450n 1.7)
X1 pad core vdd 0 esd_in_3v3
Vac pada 0 dc 1.65 ac 1
X2 pada corea vdd 0 esd_in_3v3
.control
tran 0.5n 450n 0 1n
* slopes' middles in the second period: falling at 300 ns, rising at 400 ns (PAD through 1.65 V)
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
