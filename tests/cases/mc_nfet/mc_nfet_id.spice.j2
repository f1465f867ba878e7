{% include "_header.spice.j2" %}
* drain current of one nfet at VGS = 0.5 V, VDS = {{ vdd_V }} V; Monte Carlo over per-instance mismatch
Vd d 0 {{ vdd_V }}
Vg g 0 0.5
X1 d g 0 {{ subckt }}
.control
{% if mc_runs %}
* {{ mc_runs }} runs ({{ section }}_mm), run seeds {{ mc_seed }} + run
let run = 0
let seed = {{ mc_seed }}
while run < {{ mc_runs }}
  setseed $&seed
  mc_source
  op
  let i_d_A = -i(vd)
  echo NAZAP_MC $&run i_d_A $&i_d_A
  let run = run + 1
  let seed = seed + 1
end
{% else %}
op
let i_d_A = -i(vd)
echo NAZAP i_d_A $&i_d_A
{% endif %}
.endc
.end
