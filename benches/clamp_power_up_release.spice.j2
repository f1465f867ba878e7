{% include "_header.spice.j2" %}
{% set fast = accelerate | default(true) %}
* Release after a power-up: VDD ramped 0 -> {{ vdd_V }} V in each of {{ ramps_s | join(', ') }} s, then held
* {{ t_after_s }} s. The fast ramps fire the clamp (rows power_up_fire_*); the detector then charges to VDD within a
* few tau and the clamp must be off. A clamp whose hold outlives its cause (rev B: a keeper out-pulling the first
* inverter's nfet once the detector is at VDD) stays latched on, drawing amperes from the supply for good (hand
* analysis sections 9 and 14). Figures: the largest supply current {{ t_after_s }} s after the ramp over the
* ramps, and the ramp it came from.
.option reltol=1e-4 method=gear{% if fast and view == "extracted" %} klu{% endif %}
Vsup vdd 0 pwl(0 0 {{ ramps_s[0] }} {{ vdd_V }})
X1 vdd 0 {{ subckt }}
.control
{% if mc_runs %}
* Monte Carlo: {{ mc_runs }} runs, seeds {{ mc_seed }}..., model section {{ mc_section | default(section ~ '_mm') }}
let run = 0
let seed = {{ mc_seed }}
while run < {{ mc_runs }}
  setseed $&seed
  mc_source
{% endif %}
set worst_i = -1
set worst_ramp = 0
set fire_i = -1
{% for ramp in ramps_s %}
{% set t_end = ramp + t_after_s %}
* ramp {{ ramp }} s: its corner is a breakpoint; the step on the ramp and the flat stretch is bounded by
* max(20 ns, ramp/200), at most 1 us
alter @vsup[pwl] = [ 0 0 {{ ramp }} {{ vdd_V }} ]
tran {{ [ramp / 100, 1e-7] | min }} {{ t_end }} 0 {{ [[20e-9, ramp / 200] | max, 1e-6] | min }}
let i_sup = -i(vsup)
meas tran i_max max i_sup
meas tran i_after find i_sup at={{ t_end - 1e-9 }}
{% if not mc_runs %}echo NAZAP i_after_r{{ loop.index0 }}_A $&i_after
{% endif %}if i_after > $worst_i
  set worst_i = "$&i_after"
  set worst_ramp = {{ ramp }}
end
if i_max > $fire_i
  set fire_i = "$&i_max"
end
{% if loop.index0 == 0 and not mc_runs %}write {{ raw }} v(vdd) v(x1.gate) i_sup
{% endif %}destroy
{% endfor %}
{% if mc_runs %}
  echo NAZAP_MC $&run i_after_A $worst_i
  echo NAZAP_MC $&run t_ramp_worst_s $worst_ramp
  let run = run + 1
  let seed = seed + 1
end
{% else %}
echo NAZAP i_after_A $worst_i
echo NAZAP t_ramp_worst_s $worst_ramp
echo NAZAP i_fire_A $fire_i
{% endif %}
.endc
.end
