{% include "_header.spice.j2" %}
{% set fast = accelerate | default(true) %}
* Leakage of the clamp at VDD = {{ vdd_V }} V (DC), gmin lowered so it does not add to nA figures.
.option gmin=1e-15 reltol=1e-4{% if fast and view == "extracted" %} klu{% endif %}
Vdd vdd 0 {{ vdd_V }}
X1 vdd 0 {{ subckt }}
* nodeset_off: the detector chain (ndet, n1, gate) is bistable at some corners (the latched state, keeper over the first inverter's nfet, is the
* row power_up_release's business): the DC solution is guided to the state a slow power-up leaves, the clamp off.
* A nodeset is a starting point, not a constraint: where no off state exists, the solution leaves it.
{% if nodeset_off | default(false) %}.nodeset v(x1.ndet)={{ vdd_V }} v(x1.n1)=0 v(x1.gate)=0
{% endif %}.control
{% if mc_runs %}
* Monte Carlo: {{ mc_runs }} runs, seeds {{ mc_seed }}..., model section {{ mc_section | default(section ~ '_mm') }}
* (<corner>_mm: per-instance mismatch; mc: the PDK's global process variation)
let run = 0
let seed = {{ mc_seed }}
while run < {{ mc_runs }}
  setseed $&seed
  mc_source
  op
  let i_leak_A = -i(vdd)
  echo NAZAP_MC $&run i_leak_A $&i_leak_A
  let run = run + 1
  let seed = seed + 1
end
{% else %}
op
let i_leak_A = -i(vdd)
echo NAZAP i_leak_A $&i_leak_A
{% endif %}
.endc
.end
