{% include "_header.spice.j2" %}
{% set fast = accelerate | default(true) %}
* Glitches on a powered rail: VDD held at {{ vdd_V }} V through {{ r_src_ohm }} ohm with {{ c_decap_F }} F of on-chip
* decoupling; at 1 us the supply steps by each of {{ glitches_V | join(', ') }} V for each of
* {{ widths_s | join(', ') }} s (flat), with {{ edge_s }} s edges. A glitch whose edge is fast against the detector's
* tau fires the clamp (a positive one directly, a negative one on its way back, once the detector has sagged); the
* clamp must then let go: {{ t_release_s }} s after each glitch its current is leakage (hand analysis section 14).
* Figures: the largest clamp current over the glitches (the set must fire the clamp, so the release row tests a
* fired clamp), the largest current {{ t_release_s }} s after a glitch, and the glitch it came from.
.option reltol=1e-4 gmin=1e-15 method=gear{% if fast and view == "extracted" %} klu{% endif %}
Vsup sup 0 pwl(0 {{ vdd_V }} 1u {{ vdd_V }})
Rsrc sup vdd {{ r_src_ohm }}
Cdec vdd 0 {{ c_decap_F }}
* ammeter: the clamp's own current (the decoupling's charging current excluded)
Vamm vdd vcl 0
X1 vcl 0 {{ subckt }}
.control
set worst_i = -1
set worst_v = 0
set worst_w = 0
set on_i = -1
{% for dv in glitches_V %}{% for w in widths_s %}
{% set t2 = 1e-6 + edge_s %}{% set t3 = t2 + w %}{% set t4 = t3 + edge_s %}{% set t_end = t4 + t_release_s %}
* glitch {{ dv }} V, {{ w }} s: the source's corners are breakpoints; tmax bounds the flat stretches
alter @vsup[pwl] = [ 0 {{ vdd_V }} 1e-6 {{ vdd_V }} {{ t2 }} {{ vdd_V + dv }} {{ t3 }} {{ vdd_V + dv }} {{ t4 }} {{ vdd_V }} ]
tran {{ edge_s / 20 }} {{ t_end }} 0 {{ tmax_s | default(20e-9) }}
let i_clamp = i(vamm)
meas tran i_on max i_clamp from=1e-6 to={{ t4 + 1e-6 }}
meas tran i_after find i_clamp at={{ t_end - 1e-9 }}
echo NAZAP i_after_{{ 'p' if dv > 0 else 'm' }}{{ '%g' | format((dv | abs) * 1e3) }}mV_{{ '%g' | format(w * 1e9) }}ns_A $&i_after
if i_after > $worst_i
  set worst_i = "$&i_after"
  set worst_v = {{ dv }}
  set worst_w = {{ w }}
end
if i_on > $on_i
  set on_i = "$&i_on"
end
{% if dv == glitches_V | max and w == widths_s | max %}write {{ raw }} v(vdd) v(x1.gate) i_clamp
{% endif %}destroy
{% endfor %}{% endfor %}
echo NAZAP i_after_A $worst_i
echo NAZAP v_glitch_worst_V $worst_v
echo NAZAP t_glitch_worst_s $worst_w
echo NAZAP i_on_A $on_i
.endc
.end
