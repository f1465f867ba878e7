{% include "_header.spice.j2" %}
{% set fast = accelerate | default(true) %}
* An ESD event on a powered rail, then the release: VDD held at {{ vdd_V }} V by a supply through {{ r_src_ohm }} ohm and
* {{ l_src_H }} H damped by {{ r_damp_ohm }} ohm across it (a regulator that answers in microseconds: stiff at DC,
* about {{ r_damp_ohm }} ohm for the event's nanoseconds, its LC with the decoupling critically damped, so no ringing is
* left to read as current 10 us later), {{ c_decap_F }} F of on-chip decoupling beside the clamp. At 1 us the event
* enters VDD:
{% if event == "hbm" %}
*   a {{ v_hbm_V }} V HBM discharge: 100 pF through 1.5 kohm, as the current I(t) = (V/1.5 kohm)(exp(-t/150 ns) -
*   exp(-t/{{ rise_tau_s }} s)) (the DUT's few volts are nothing against the charged {{ v_hbm_V }} V);
{% else %}
*   the turn-on bench's pulse: 0 -> {{ v_pulse_V }} V, {{ width_s }} s, {{ rise_s }} s edges, from {{ r_gen_ohm }} ohm;
{% endif %}
* the clamp fires (its current is measured, and must reach the level that makes the release a test of a fired
* clamp) and must let go: {{ t_release_s }} s after the event its current is leakage (hand analysis section 14).
.option reltol=1e-4 gmin=1e-15 method=gear{% if fast and view == "extracted" %} klu{% endif %}
Vsup sup 0 {{ vdd_V }}
Rsrc sup sl {{ r_src_ohm }}
Lsrc sl vdd {{ l_src_H }}
Rdamp sl vdd {{ r_damp_ohm }}
Cdec vdd 0 {{ c_decap_F }}
{% if event == "hbm" %}
{% set t_event = 1e-6 + 5 * 150e-9 %}
Ihbm 0 vdd exp(0 {{ v_hbm_V / 1500 }} 1u {{ rise_tau_s }} 1u 150n)
{% else %}
{% set t_event = 1e-6 + 2 * rise_s + width_s %}
Vgen gen 0 pulse(0 {{ v_pulse_V }} 1u {{ rise_s }} {{ rise_s }} {{ width_s }} 1)
Rgen gen vdd {{ r_gen_ohm }}
{% endif %}
* ammeter: the clamp's own current
Vamm vdd vcl 0
X1 vcl 0 {{ subckt }}
.control
tran {{ rise_tau_s | default(rise_s) / 20 }} {{ t_event + t_release_s }} 0 {{ tmax_s | default(20e-9) }}
let i_clamp = i(vamm)
meas tran i_on_A max i_clamp from=1u to={{ t_event }}
meas tran v_peak_V max v(vdd) from=1u to={{ t_event }}
meas tran i_after_A find i_clamp at={{ t_event + t_release_s - 1e-9 }}
echo NAZAP i_on_A $&i_on_A
echo NAZAP v_peak_V $&v_peak_V
echo NAZAP i_after_A $&i_after_A
write {{ raw }} v(vdd) v(x1.gate) i_clamp
.endc
.end
