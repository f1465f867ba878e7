{% include "_header.spice.j2" %}
{% set esd = cases | selectattr("esd") | list | length > 0 %}
{% if esd %}.include {{ neighbour_netlist("esd_in_1v8", esd_view) }}
{% endif %}
{% set T = 1.0 / fs_Hz %}
* Stage test of pipeline_adc: stage 1 (pa_stage, transistor level) loaded by stage 2 (its true load), the
* bias and the reference ladder of the converter, clocked at {{ fs_Hz }} Hz. One copy per case
* (source resistance R_S{% if esd %}, esd_in_1v8 {{ esd_view }} view in front where the case says so{% endif %}), each with its own source:
*   {{ n_warm }} warm-up periods at the ramp's first level (the bootstrap capacitors charge), then a ramp of {{ n_ramp }} held levels {{ ramp_lo_V }}..{{ ramp_hi_V }} V (stage 1's static transfer:
*   thresholds, residue gain and DAC steps per decision; the fit models stages 2..6 in nazap.pipeline);
*   then a coherent sine (amplitude {{ amp_V }} V about VCM) sampled {{ n_sine }} times after {{ n_settle }} periods: the
*   stage-composed converter (stage 1 measured, stages 2..6 its fitted transfer, ideal 2-bit flash) gives
*   SNDR and ENOB in nazap.post.pipe_stage. Reference buffers are outside the block (ideal sources).
* With the protection: rshunt 1 TOhm from every node to ground (<= 3 pA at the boosted nodes), as in
* adc_code_test. No KLU: with it the extracted view at ff, 125 C stopped at 28 ns ("Timestep too small" on an
* opamp fet's body node), and ran slower than the default sparse solver.
.option reltol={{ reltol }} method=gear{% if esd %} rshunt=1e12{% endif %}

Vdd vdd 0 {{ vdd_V }}
Vrefp vrefp 0 {{ vcm_V + vr_V }}
Vrefn vrefn 0 {{ vcm_V - vr_V }}
Vcm vcm 0 {{ vcm_V }}
{% include "_pipe_clocks.spice.j2" %}
{% for c in cases %}{% set i = loop.index0 %}{% set m = c.get("m", n_cycles) %}
* case {{ i }}: R_S = {{ c.r_ohm }} ohm, {{ "protected" if c.esd else "bare" }}, {{ m }} cycles in {{ n_sine }} samples ({{ fs_Hz * m / n_sine }} Hz)
Vramp{{ i }} ramp{{ i }} 0 pwl(0 {{ ramp_lo_V }}{% for k in range(1, n_ramp) %} {{ (n_warm + k - 1) * T + 0.6 * T }} {{ ramp_lo_V + (ramp_hi_V - ramp_lo_V) * (k - 1) / (n_ramp - 1) }} {{ (n_warm + k - 1) * T + 0.6 * T + 1e-9 }} {{ ramp_lo_V + (ramp_hi_V - ramp_lo_V) * k / (n_ramp - 1) }}{% endfor %} {{ (n_warm + n_ramp - 1) * T + 0.6 * T }} {{ ramp_hi_V }} {{ (n_warm + n_ramp - 1) * T + 0.6 * T + 1e-9 }} {{ vcm_V }})
Vsin{{ i }} src{{ i }} ramp{{ i }} sin(0 {{ amp_V }} {{ fs_Hz * m / n_sine }} {{ (n_warm + n_ramp) * T }} 0 0)
{% if c.r_ohm > 0 %}Rs{{ i }} src{{ i }} pad{{ i }} {{ c.r_ohm }}
{% else %}Vsh{{ i }} src{{ i }} pad{{ i }} 0
{% endif %}{% if c.esd %}XP{{ i }} pad{{ i }} in{{ i }} vdd 0 esd_in_1v8
{% else %}Vpc{{ i }} pad{{ i }} in{{ i }} 0
{% endif %}Ib{{ i }} ib{{ i }} 0 {{ ibias_A }}
XB{{ i }} ib{{ i }} vbn{{ i }} vbp2{{ i }} vbn2{{ i }} vdd 0 pa_bias
XL{{ i }} vrefn vrefp l2_{{ i }} l3_{{ i }} l4_{{ i }} l5_{{ i }} l6_{{ i }} 0 pa_ladder
XS1_{{ i }} in{{ i }} r1_{{ i }} p1 p1b p1e p1eb p1b p1 dp1_{{ i }} dn1_{{ i }} vcm vrefp vrefn l5_{{ i }} l3_{{ i }} vbn{{ i }} ib{{ i }} vbp2{{ i }} vbn2{{ i }} vdd 0 pa_stage
XS2_{{ i }} r1_{{ i }} r2_{{ i }} p2 p2b p2e p2eb p2b p2 dp2_{{ i }} dn2_{{ i }} vcm vrefp vrefn l5_{{ i }} l3_{{ i }} vbn{{ i }} ib{{ i }} vbp2{{ i }} vbn2{{ i }} vdd 0 pa_stage
{% endfor %}
.control
tran {{ 0.02 * T }} {{ (n_warm + n_ramp + n_settle + n_sine + 0.5) * T }} 0 {{ t_max_s }}
echo NAZAP fs_Hz {{ fs_Hz }}
write {{ raw }} v(p1) v(p2){% for c in cases %}{% set i = loop.index0 %} v(src{{ i }}) v(in{{ i }}) v(r1_{{ i }}) v(dp1_{{ i }}) v(dn1_{{ i }}){% endfor %}

.endc
.end
