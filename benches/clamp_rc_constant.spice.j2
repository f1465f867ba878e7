{% include "_header.spice.j2" %}
* RC constant of the detector, measured in situ: VDD steps 0 -> {{ vdd_V }} V in 1 ns,
* the detector node charges through R_det; tau = time to 63.2 % of the step.
.option reltol=1e-4 method=gear
Vdd vdd 0 pwl(0 0 1n {{ vdd_V }})
X1 vdd 0 {{ subckt }}
.control
tran 2n 5u
meas tran t63 when v(x1.ndet)={{ 0.632 * vdd_V }} rise=1
let tau_s = t63 - 0.5n
echo NAZAP tau_s $&tau_s
write {{ raw }} v(vdd) v(x1.ndet)
.endc
.end
