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
{% if v_guard_V is defined %}
* guard (a compared model that may not clamp): the run stops once the rail passes {{ v_guard_V }} V, far past every
* 1.8 V device's limit. A device that has not clamped by then does not clamp at this current: its figures are
* the rail at the stop, lower bounds, and t_end_s says when the rail got there
stop when v(vdd) > {{ v_guard_V }}
{% endif %}
tran 0.1n {{ width_s + 100e-9 }} 0 {{ "1n" if fast else "0.1n" }}
* clamped voltage: the highest VDD over the whole pulse, turn-on overshoot included
meas tran v_clamp_V max v(vdd) from=0 to={{ width_s + rise_s }}
{% if v_guard_V is defined %}
let t_end_s = time[length(time) - 1]
echo NAZAP t_end_s $&t_end_s
if t_end_s < {{ 0.9 * width_s }}
  let v_clamp_V = v(vdd)[length(time) - 1]
  let v_tlp_V = v_clamp_V
else
  meas tran v_tlp_V avg v(vdd) from={{ 0.5 * width_s }} to={{ 0.9 * width_s }}
end
{% else %}
* quasi-static TLP voltage: average over 50-90 % of the pulse, as a TLP tester reads it
meas tran v_tlp_V avg v(vdd) from={{ 0.5 * width_s }} to={{ 0.9 * width_s }}
{% endif %}
echo NAZAP v_clamp_V $&v_clamp_V
echo NAZAP v_tlp_V $&v_tlp_V
write {{ raw }} v(vdd) v(x1.gate)
.endc
.end
