{% include "_header.spice.j2" %}{% set vmax = vdd_V if sweep_to_vdd | default(false) else v_max_V %}
* Pad leakage: PAD swept 0 -> {{ vmax }} V with VDD = {{ vdd_V }} V, VSS = 0; the largest |I(PAD)|,
* read at the source (Vpad's branch current). This holds only with the model layer's diode
* correction (nazap.pdk.diode_rs_corrected: the PDK's rs ~1e-12 ohm broke KCL by up to ~100 uA
* behind R_S, docs/esd_in_1v8_hand_analysis.md §4). The diodes' junction currents are summed too
* (i_junctions_A, each finger of a device drawn as fingers on the extracted view) as the KCL check:
* the two agree when no spurious current flows.
.option gmin=1e-15 reltol=1e-4
Vdd vdd 0 {{ vdd_V }}
Vpad pad 0 0
X1 pad core vdd 0 {{ subckt }}
.control
{% set terms = [] %}
{% for name, d in pad_diodes.items() %}{% for inst in instances_of(name) %}{% set _ = terms.append(("+" if d.sign > 0 else "-") ~ " @d.x1." ~ inst ~ ".dsky130_fd_pr__diode_" ~ d.type ~ "[id]") %}
save @d.x1.{{ inst }}.dsky130_fd_pr__diode_{{ d.type }}[id]
{% endfor %}{% endfor %}
save vpad#branch
dc vpad 0 {{ vmax }} 0.05
* current out of PAD into the protection = current out of Vpad's + terminal = -I(Vpad)
let i_pad = -vpad#branch
let i_jn = 0 {{ terms | join(" ") }}
let i_leak_A = vecmax(abs(i_pad))
let i_junctions_A = vecmax(abs(i_jn))
let i_kcl_err_A = vecmax(abs(i_pad - i_jn))
* in the ADC's input range: the leakage a source resistance turns into an input error; the source
* resistance at which that error reaches half an LSB ({{ 0.5 * lsb_V }} V)
let i_abs = abs(i_pad)
meas dc i_in_range_A max i_abs from={{ range_lo_V }} to={{ range_hi_V }}
let r_src_leak_limit_ohm = {{ 0.5 * lsb_V }} / i_in_range_A
echo NAZAP i_leak_A $&i_leak_A
echo NAZAP i_in_range_A $&i_in_range_A
echo NAZAP r_src_leak_limit_ohm $&r_src_leak_limit_ohm
echo NAZAP i_junctions_A $&i_junctions_A
echo NAZAP i_kcl_err_A $&i_kcl_err_A
.endc
.end
