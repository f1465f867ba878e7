{% include "_header.spice.j2" %}{% set vmax = vdd_V %}{% set n_steps = (vmax / 0.05) | round(0, "ceil") | int %}{% set v_fwd = (vdd_V + forward_over_V | default(0.18)) | round(6) %}{% set range_top = [range_hi_V, vmax] | min %}{% set n_range = ((range_top - range_lo_V) / 0.025) | round(0, "ceil") | int %}
* Pad leakage: PAD swept 0 -> {{ vmax }} V (the corner's VDD: a signal between the rails) in {{ n_steps }} equal
* steps (the sweep ends on PAD = VDD exactly) with VDD = {{ vdd_V }} V, VSS = 0; the largest |I(PAD)|, read at the
* source (Vpad's branch current). Forward conduction is a figure of its own: I(PAD) with PAD {{ (v_fwd - vdd_V) | round(6) }} V over
* VDD (PAD = {{ v_fwd }} V), where the up-diode conducts; it is not leakage and is held to no limit.
* This holds only with the model layer's diode
* correction (nazap.pdk.diode_rs_corrected: the PDK's rs ~1e-12 ohm broke KCL by up to ~100 uA
* behind R_S, docs/esd_in_1v8_hand_analysis.md §4). The diodes' junction currents are summed too
* (i_junctions_A, each finger of a device drawn as fingers on the extracted view) as the KCL check over the
* sweep, the input range and the forward point: the two agree when no spurious current flows.
.option gmin=1e-15 reltol=1e-4
Vdd vdd 0 {{ vdd_V }}
Vpad pad 0 0
X1 pad core vdd 0 {{ subckt }}
.control
{% set terms = [] %}
{% for name, d in pad_diodes.items() %}{% for inst in instances_of(name) %}{% set _ = terms.append(("+" if d.sign > 0 else "-") ~ " @d.x1." ~ inst ~ ".dsky130_fd_pr__diode_" ~ d.type ~ "[id]") %}
save @d.x1.{{ inst }}.dsky130_fd_pr__diode_{{ d.type }}[id]
{% endfor %}{% endfor %}
save vpad#branch pad
* forward conduction first (its own plot): one point, PAD {{ (v_fwd - vdd_V) | round(6) }} V over VDD
dc vpad {{ v_fwd }} {{ v_fwd }} 0.01
let i_forward_A = -vpad#branch
let i_jn_fwd = 0 {{ terms | join(" ") }}
let kcl_fwd = abs(i_forward_A - i_jn_fwd)
echo NAZAP i_forward_A $&i_forward_A
echo NAZAP v_forward_V {{ v_fwd }}
set kcl_fwd_val = "$&kcl_fwd"
* the input range ({{ range_lo_V }} … {{ range_top }} V: the range clipped to VDD), ends included: the leakage a source
* resistance turns into an input error, and the source resistance at which that error reaches half an LSB
* ({{ 0.5 * lsb_V }} V)
dc vpad {{ range_lo_V }} {{ range_top }} {{ (range_top - range_lo_V) / n_range }}
let i_rng = -vpad#branch
let i_jn_rng = 0 {{ terms | join(" ") }}
let kcl_rng = vecmax(abs(i_rng - i_jn_rng))
let i_in_range_A = vecmax(abs(i_rng))
let r_src_leak_limit_ohm = {{ 0.5 * lsb_V }} / i_in_range_A
echo NAZAP i_in_range_A $&i_in_range_A
echo NAZAP r_src_leak_limit_ohm $&r_src_leak_limit_ohm
set kcl_rng_val = "$&kcl_rng"
* the sweep between the rails, 0 … VDD in {{ n_steps }} equal steps
dc vpad 0 {{ vmax }} {{ vmax / n_steps }}
* current out of PAD into the protection = current out of Vpad's + terminal = -I(Vpad)
let i_pad = -vpad#branch
let i_jn = 0 {{ terms | join(" ") }}
let v_end_V = v(pad)[length(v(pad)) - 1]
let i_leak_A = vecmax(abs(i_pad))
let i_junctions_A = vecmax(abs(i_jn))
* KCL over the three analyses (sweep, input range, forward point)
let i_kcl_err_A = vecmax(abs(i_pad - i_jn))
if i_kcl_err_A lt $kcl_fwd_val
  let i_kcl_err_A = $kcl_fwd_val
end
if i_kcl_err_A lt $kcl_rng_val
  let i_kcl_err_A = $kcl_rng_val
end
echo NAZAP v_sweep_end_V $&v_end_V
echo NAZAP i_leak_A $&i_leak_A
echo NAZAP i_junctions_A $&i_junctions_A
echo NAZAP i_kcl_err_A $&i_kcl_err_A
.endc
.end
