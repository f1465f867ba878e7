{% include "_header.spice.j2" %}
{% set fast = accelerate | default(true) %}
* Power-up: VDD ramped 0 -> {{ vdd_V }} V in {{ ramp_s }} s; the clamp must not trigger and load the supply.
* Extracted view: KLU sparse solver. tmax ramp/1000: the peak current is read at time points, and
* ramp/200 read it 2 % low; ramp/1000 is within 0.2 % of ramp/2000 (docs/benchmarks.md)
.option reltol=1e-4 method=gear{% if fast and view == "extracted" %} klu{% endif %}
Vsup vdd 0 pwl(0 0 {{ ramp_s }} {{ vdd_V }})
X1 vdd 0 {{ subckt }}
.control
tran {{ ramp_s / 2000 }} {{ 1.5 * ramp_s }} 0 {{ ramp_s / (1000 if fast else 2000) }}
let i_sup = -i(vsup)
meas tran i_peak_A max i_sup
echo NAZAP i_peak_A $&i_peak_A
write {{ raw }} v(vdd) v(x1.gate) i_sup
.endc
.end
