{% include "_header.spice.j2" %}
{% set t_half = n_cycles / f_clk_Hz %}{% set vth_hi = vcm_V + 0.25 * vr_V %}{% set vth_lo = vcm_V - 0.25 * vr_V %}
* Offsets of a pipeline_adc stage against its redundancy (Monte Carlo: per-instance mismatch):
*   opamp_offset_V   pa_opamp (with pa_bias) in unity feedback at VCM = {{ vcm_V }} V: output minus VCM
*   thr_hi_err_V, thr_lo_err_V   the two sub-ADC comparators (pa_cmp, each output loaded by one inverter as in
*                    pa_stage) against the converter's ladder taps: the input ramps {{ span_V }} V either side of
*                    VCM +- Vr/4 ({{ vth_hi }}, {{ vth_lo }} V) over {{ n_cycles }} cycles at {{ f_clk_Hz }} Hz and back; threshold =
*                    mean of the input at the first "above" going up and the last "above" going down, minus
*                    the nominal threshold (ladder error included)
*   margin_V         Vr/4 - max(|thr_hi_err|, |thr_lo_err|) - {{ vos_gain }} |opamp_offset| (input-referred; the
*                    residue stays within VCM +- Vr while it is >= 0; docs/pipeline_adc_analysis.md §5)
.option reltol=1e-3 method=gear
Vdd vdd 0 {{ vdd_V }}
Vrefp vrefp 0 {{ vcm_V + vr_V }}
Vrefn vrefn 0 {{ vcm_V - vr_V }}
Vcm vcm 0 {{ vcm_V }}
Ib ib 0 {{ ibias_A }}
XB ib vbn vbp2 vbn2 vdd 0 pa_bias
XO vcm out out vbn ib vbp2 vbn2 vdd 0 pa_opamp
XL vrefn vrefp l2 l3 l4 l5 l6 0 pa_ladder
Vck ck 0 pulse(0 {{ vdd_V }} {{ 0.5 / f_clk_Hz }} 0.1n 0.1n {{ 0.5 / f_clk_Hz - 0.1e-9 }} {{ 1 / f_clk_Hz }})
Vh inh 0 pwl(0 {{ vth_hi - span_V }} {{ t_half }} {{ vth_hi + span_V }} {{ 2 * t_half }} {{ vth_hi - span_V }})
Vl inl 0 pwl(0 {{ vth_lo - span_V }} {{ t_half }} {{ vth_lo + span_V }} {{ 2 * t_half }} {{ vth_lo - span_V }})
XCH inh l5 ck oah obh vdd 0 pa_cmp
XCL inl l3 ck oal obl vdd 0 pa_cmp
XIAH oah ah vdd 0 pa_inv
XIBH obh bh vdd 0 pa_inv
XIAL oal al vdd 0 pa_inv
XIBL obl bl vdd 0 pa_inv
.control
{% macro measure() %}
  tran {{ 0.02 / f_clk_Hz }} {{ 2 * t_half }} 0 {{ 0.05 / f_clk_Hz }}
  meas tran vout find v(out) at={{ 0.25 / f_clk_Hz }}
  let opamp_offset_V = vout - {{ vcm_V }}
  meas tran tuh when v(ah)={{ 0.5 * vdd_V }} rise=1 from={{ 1 / f_clk_Hz }} to={{ t_half }}
  meas tran tdh when v(ah)={{ 0.5 * vdd_V }} rise=last from={{ t_half }} to={{ 2 * t_half }}
  meas tran tul when v(al)={{ 0.5 * vdd_V }} rise=1 from={{ 1 / f_clk_Hz }} to={{ t_half }}
  meas tran tdl when v(al)={{ 0.5 * vdd_V }} rise=last from={{ t_half }} to={{ 2 * t_half }}
  meas tran vuh find v(inh) at=tuh
  meas tran vdh find v(inh) at=tdh
  meas tran vul find v(inl) at=tul
  meas tran vdl find v(inl) at=tdl
  let thr_hi_err_V = (vuh + vdh) / 2 - {{ vth_hi }}
  let thr_lo_err_V = (vul + vdl) / 2 - {{ vth_lo }}
  let worst = abs(thr_hi_err_V)
  if abs(thr_lo_err_V) > worst
    let worst = abs(thr_lo_err_V)
  end
  let margin_V = {{ 0.25 * vr_V }} - worst - {{ vos_gain }} * abs(opamp_offset_V)
{% endmacro %}
{% if mc_runs %}
let run = 0
let seed = {{ mc_seed }}
while run < {{ mc_runs }}
  setseed $&seed
  mc_source
{{ measure() }}
  echo NAZAP_MC $&run opamp_offset_V $&opamp_offset_V
  echo NAZAP_MC $&run thr_hi_err_V $&thr_hi_err_V
  echo NAZAP_MC $&run thr_lo_err_V $&thr_lo_err_V
  echo NAZAP_MC $&run margin_V $&margin_V
  let run = run + 1
  let seed = seed + 1
end
{% else %}
{{ measure() }}
echo NAZAP opamp_offset_V $&opamp_offset_V
echo NAZAP thr_hi_err_V $&thr_hi_err_V
echo NAZAP thr_lo_err_V $&thr_lo_err_V
echo NAZAP margin_V $&margin_V
{% endif %}
.endc
.end
