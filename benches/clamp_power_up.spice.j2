{% include "_header.spice.j2" %}
{% set fast = accelerate | default(true) %}
* Power-up: VDD ramped 0 -> {{ vdd_V }} V in {{ ramp_s }} s; the clamp must not trigger and load the supply.
* Extracted view: KLU sparse solver. tmax: the peak current is read at time points (a bump as the detector
* inverter crosses, its width set by the detector's ~0.7 µs, not by the ramp); ramp/1000 read it 1.5 % low
* on the 10 µs ramp (hh): ramps up to 100 µs keep ramp/2000, the 1 ms ramp takes ramp/1000 (within 0.1 %)
.option reltol=1e-4 method=gear{% if fast and view == "extracted" %} klu{% endif %}
Vsup vdd 0 pwl(0 0 {{ ramp_s }} {{ vdd_V }})
X1 vdd 0 {{ subckt }}
.control
tran {{ ramp_s / 2000 }} {{ 1.5 * ramp_s }} 0 {{ ramp_s / (2000 if ramp_s <= 1e-4 else 1000) if fast else ramp_s / 2000 }}
let i_sup = -i(vsup)
meas tran i_peak_A max i_sup
echo NAZAP i_peak_A $&i_peak_A
write {{ raw }} v(vdd) v(x1.gate) i_sup
.endc
.end
