{% include "_header.spice.j2" %}
* Power-up: VDD ramped 0 -> {{ vdd_V }} V in {{ ramp_s }} s; the clamp must not trigger and load the supply.
.option reltol=1e-4 method=gear
Vsup vdd 0 pwl(0 0 {{ ramp_s }} {{ vdd_V }})
X1 vdd 0 {{ subckt }}
.control
tran {{ ramp_s / 2000 }} {{ 1.5 * ramp_s }} 0 {{ ramp_s / 2000 }}
let i_sup = -i(vsup)
meas tran i_peak_A max i_sup
echo NAZAP i_peak_A $&i_peak_A
write {{ raw }} v(vdd) v(x1.gate) i_sup
.endc
.end
