{% include "_header.spice.j2" %}
{% set fast = accelerate | default(true) %}
* TLP-like current pulse: {{ i_tlp_A }} A (a 2 kV HBM peak), {{ width_s }} s wide, {{ rise_s }} s rise,
* into VDD with VSS grounded; {{ c_pad_F }} F of pad and bond capacitance on VDD.
* Extracted view: KLU sparse solver; step: breakpoints at the pulse corners, tmax 1 ns (figures moved
* < 0.01 % against tmax 0.1 ns, docs/benchmarks.md)
.option reltol=1e-4 method=gear{% if fast and view == "extracted" %} klu{% endif %}
Itlp 0 vdd pwl(0 0 {{ rise_s }} {{ i_tlp_A }} {{ width_s + rise_s }} {{ i_tlp_A }} {{ width_s + 2 * rise_s }} 0)
Cpad vdd 0 {{ c_pad_F }}
X1 vdd 0 {{ subckt }}
.control
tran 0.1n {{ width_s + 100e-9 }} 0 {{ "1n" if fast else "0.1n" }}
* clamped voltage: the highest VDD over the whole pulse, turn-on overshoot included
meas tran v_clamp_V max v(vdd) from=0 to={{ width_s + rise_s }}
* quasi-static TLP voltage: average over 50-90 % of the pulse, as a TLP tester reads it
meas tran v_tlp_V avg v(vdd) from={{ 0.5 * width_s }} to={{ 0.9 * width_s }}
echo NAZAP v_clamp_V $&v_clamp_V
echo NAZAP v_tlp_V $&v_tlp_V
write {{ raw }} v(vdd) v(x1.gate)
.endc
.end
