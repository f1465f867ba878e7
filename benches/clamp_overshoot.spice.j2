{% include "_header.spice.j2" %}
{% set fast = accelerate | default(true) %}
* Overshoot on a powered rail from a stiff supply: VDD held at {{ vdd_V }} V through {{ r_src_ohm }} ohm with
* {{ c_decap_F }} F of on-chip decoupling; at 1 us the supply steps to {{ v_overshoot_V }} V in {{ edge_s }} s,
* stays {{ width_s }} s and steps back in {{ edge_s }} s. The step triggers the clamp (row *_trigger); the clamp
* must then release: {{ t_release_s }} s after the overshoot its current is leakage and VDD is back.
.option reltol={{ reltol_extracted if (reltol_extracted is defined and view == "extracted") else "1e-4" }} gmin=1e-15 method=gear{% if fast and view == "extracted" %} klu{% endif %}
* no rshunt: the stalls it papered over (time step collapsing just after the edge) came from the clamp FET's
* body-resistance network lifted by impact-ionisation current; the model layer now scales it per finger
* (nazap.pdk.body_r_per_finger, hand analysis section 8)
.param t1 = 1u
.param t2 = {1u + {{ edge_s }}}
.param t3 = {1u + {{ edge_s }} + {{ width_s }}}
.param t4 = {1u + 2 * {{ edge_s }} + {{ width_s }}}
Vsup sup 0 pwl(0 {{ vdd_V }} {t1} {{ vdd_V }} {t2} {{ v_overshoot_V }} {t3} {{ v_overshoot_V }} {t4} {{ vdd_V }})
* Extracted view: KLU sparse solver (same figures, half the time: docs/benchmarks.md)
Rsrc sup vdd {{ r_src_ohm }}
Cdec vdd 0 {{ c_decap_F }}
* ammeter: the current into the clamp alone (the decoupling's charging current excluded)
Vamm vdd vcl 0
X1 vcl 0 {{ subckt }}
.control
* time step: the source's corners are breakpoints, so the edges are resolved by the step control; tmax only
* bounds the flat stretches (the 10 us release window). 20 ns moved every figure by < 1 % against the reference
* tmax min(edge/10, 5 ns) on both views and cut the run 10-15 times (docs/benchmarks.md)
tran {{ edge_s / 20 }} {{ 1.0e-6 + 2 * edge_s + width_s + t_release_s }} 0 {{ (tmax_s | default(20e-9)) if fast else ([edge_s / 10, 5e-9] | min) }}
let i_clamp = i(vamm)
* sunk while the overshoot lasts (edges included): the peak, and the value in the middle of the flat top
meas tran i_on_A max i_clamp from=1u to={{ 1.0e-6 + 2 * edge_s + width_s }}
meas tran i_mid_A find i_clamp at={{ 1.0e-6 + edge_s + 0.5 * width_s }}
meas tran v_mid_V find v(vdd) at={{ 1.0e-6 + edge_s + 0.5 * width_s }}
meas tran v_after_V find v(vdd) at={{ 1.0e-6 + 2 * edge_s + width_s + t_release_s - 1e-9 }}
meas tran i_after_A find i_clamp at={{ 1.0e-6 + 2 * edge_s + width_s + t_release_s - 1e-9 }}
let droop_V = {{ vdd_V }} - v_after_V
echo NAZAP i_on_A $&i_on_A
echo NAZAP i_mid_A $&i_mid_A
echo NAZAP v_mid_V $&v_mid_V
echo NAZAP droop_V $&droop_V
echo NAZAP i_after_A $&i_after_A
write {{ raw }} v(vdd) v(x1.gate) i_clamp
.endc
.end
