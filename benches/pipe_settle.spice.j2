{% include "_header.spice.j2" %}
{% set T = 1.0 / fs_Hz %}{% set t_amp = 0.5 * T - t_gap_s - t_early_s %}
* Settling of pipeline_adc's stage 1 (pa_stage loaded by stage 2, the converter's bias and ladder): two
* conversions with a lengthened amplify phase ({{ t_long_s }} s), inputs {{ v_hi_V }} V and {{ v_lo_V }} V (residues near
* VCM +- Vr: the largest output steps from the reset level VCM). The next stage samples the residue
* {{ t_amp }} s after the amplify phase starts at {{ fs_Hz }} Hz (P2 up to the next stage's P2E fall); the settling error
* is the residue then minus the residue at the end of the long phase, referred to the input (/2) in LSB
* ({{ 2 * vr_V / 256 }} V). Sample phase {{ 0.5 * T - t_gap_s }} s as at {{ fs_Hz }} Hz.
.option reltol=1e-4 method=gear
Vdd vdd 0 {{ vdd_V }}
Vrefp vrefp 0 {{ vcm_V + vr_V }}
Vrefn vrefn 0 {{ vcm_V - vr_V }}
Vcm vcm 0 {{ vcm_V }}
Ib ib 0 {{ ibias_A }}
{% set w = 0.5 * T - t_gap_s %}{% set P = w + t_long_s + 2 * t_gap_s %}
{% set ts = [0.5 * t_gap_s, 0.5 * t_gap_s + P] %}
* sample phase of conversion k from ts[k] for w; amplify from ts[k] + w + t_gap for t_long
{% macro ph(name, hi, starts, width) -%}
V{{ name }} {{ name }} 0 pwl(0 {{ 0 if hi else vdd_V }}{% for s in starts %} {{ s }} {{ 0 if hi else vdd_V }} {{ s + t_edge_s }} {{ vdd_V if hi else 0 }} {{ s + width }} {{ vdd_V if hi else 0 }} {{ s + width + t_edge_s }} {{ 0 if hi else vdd_V }}{% endfor %})
{%- endmacro %}
{{ ph("p1", true, ts, w) }}
{{ ph("p1b", false, ts, w) }}
{{ ph("p1e", true, ts, w - t_early_s) }}
{{ ph("p1eb", false, ts, w - t_early_s) }}
{% set ta = [ts[0] + w + t_gap_s, ts[1] + w + t_gap_s] %}
{{ ph("p2", true, ta, t_long_s) }}
{{ ph("p2b", false, ta, t_long_s) }}
{{ ph("p2e", true, ta, t_long_s - t_early_s) }}
{{ ph("p2eb", false, ta, t_long_s - t_early_s) }}
Vin in 0 pwl(0 {{ v_hi_V }} {{ ta[0] + 10e-9 }} {{ v_hi_V }} {{ ta[0] + 11e-9 }} {{ v_lo_V }})
XB ib vbn vbp2 vbn2 vdd 0 pa_bias
XL vrefn vrefp l2 l3 l4 l5 l6 0 pa_ladder
XS1 in r1 p1 p1b p1e p1eb p2 p2b dp1 dn1 vcm vrefp vrefn l5 l3 vbn ib vbp2 vbn2 vdd 0 pa_stage
XS2 r1 r2 p2 p2b p2e p2eb p1 p1b dp2 dn2 vcm vrefp vrefn l5 l3 vbn ib vbp2 vbn2 vdd 0 pa_stage
.control
tran 0.02n {{ ta[1] + t_long_s }} 0 0.1n
{% for k in [0, 1] %}
meas tran rn{{ k }} find v(r1) at={{ ta[k] + t_edge_s + t_amp }}
meas tran rf{{ k }} find v(r1) at={{ ta[k] + t_long_s - 1e-9 }}
{% endfor %}
let e0 = abs(rn0 - rf0)
let e1 = abs(rn1 - rf1)
let e = e0
if e1 > e0
  let e = e1
end
let settle_err_LSB = e / 2 / {{ 2 * vr_V / 256 }}
let step_hi_V = rf0 - {{ vcm_V }}
let step_lo_V = rf1 - {{ vcm_V }}
echo NAZAP settle_err_LSB $&settle_err_LSB
echo NAZAP residue_hi_V $&step_hi_V
echo NAZAP residue_lo_V $&step_lo_V
write {{ raw }} v(r1) v(in) v(p1) v(p2)
.endc
.end
