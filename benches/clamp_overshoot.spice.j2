{% include "_header.spice.j2" %}
{% set fast = accelerate | default(true) %}
* Overshoot on a powered rail: VDD held at {{ vdd_V }} V through {{ r_src_ohm }} ohm, an overshoot
* to {{ v_overshoot_V }} V for {{ width_s }} s (2 ns edges) at 1 us; then the clamp must release.
* Extracted view: KLU sparse solver; tmax 20 ns: the overshoot's corners are breakpoints and the truncation
* error sets the step where the clamp acts (tmax 50 ns moved i_on_A, read by interpolation at mid-pulse,
* by 1.7 % at ll; 20 ns by 0.2 %; docs/benchmarks.md)
.option reltol=1e-4 gmin=1e-15 method=gear{% if fast and view == "extracted" %} klu{% endif %}
Vsup sup 0 pwl(0 {{ vdd_V }} 1u {{ vdd_V }} 1.002u {{ v_overshoot_V }} {{ 1.002e-6 + width_s }} {{ v_overshoot_V }} {{ 1.004e-6 + width_s }} {{ vdd_V }})
Rsrc sup vdd {{ r_src_ohm }}
X1 vdd 0 {{ subckt }}
.control
tran 1n {{ 1.004e-6 + width_s + t_release_s }} 0 {{ "20n" if fast else "5n" }}
meas tran i_peak_A max i(vsup)
let i_clamp = -i(vsup)
meas tran i_on_A find i_clamp at={{ 1.002e-6 + 0.5 * width_s }}
meas tran v_after_V find v(vdd) at={{ 1.004e-6 + width_s + t_release_s - 1e-9 }}
meas tran i_after_A find i_clamp at={{ 1.004e-6 + width_s + t_release_s - 1e-9 }}
let droop_V = {{ vdd_V }} - v_after_V
echo NAZAP i_on_A $&i_on_A
echo NAZAP droop_V $&droop_V
echo NAZAP i_after_A $&i_after_A
write {{ raw }} v(vdd) v(x1.gate) i_clamp
.endc
.end
