{% include "_header.spice.j2" %}
* Pad leakage: PAD swept 0 -> {{ v_max_V }} V with VDD = {{ vdd_V }} V, VSS = 0; the largest |I(PAD)|.
* I(PAD) is summed from the junction currents of the protection's diodes (each finger of a device
* drawn as fingers on the extracted view), not read at the source:
* the PDK's diode models carry a series resistance of ~1e-10 ohm (rs scaled by area), and where a
* diode hangs on a resistor (the secondary pair behind RS) the solver's rounding on that node shows
* up as a spurious current of up to ~10 uA that no device carries (a model artifact, KCL-checked).
.option gmin=1e-15 reltol=1e-4
Vdd vdd 0 {{ vdd_V }}
Vpad pad 0 0
X1 pad core vdd 0 {{ subckt }}
.control
{% set terms = [] %}
{% for name, d in pad_diodes.items() %}{% for inst in instances_of(name) %}{% set _ = terms.append(("+" if d.sign > 0 else "-") ~ " @d.x1." ~ inst ~ ".dsky130_fd_pr__diode_" ~ d.type ~ "[id]") %}
save @d.x1.{{ inst }}.dsky130_fd_pr__diode_{{ d.type }}[id]
{% endfor %}{% endfor %}
{% macro sweep() %}
  dc vpad 0 {{ v_max_V }} 0.05
  let i_pad = 0 {{ terms | join(" ") }}
  let i_leak_A = vecmax(abs(i_pad))
{% endmacro %}
{% if mc_runs %}
let run = 0
let seed = {{ mc_seed }}
while run < {{ mc_runs }}
  setseed $&seed
  mc_source
{{ sweep() }}
  echo NAZAP_MC $&run i_leak_A $&i_leak_A
  let run = run + 1
  let seed = seed + 1
end
{% else %}
{{ sweep() }}
echo NAZAP i_leak_A $&i_leak_A
{% endif %}
.endc
.end
