{% include "_header.spice.j2" %}
* Comparator input offset: reference {{ v_ref_V }} V on INP; the signal on INN ramps up from
* {{ v_ref_V - span_V }} to {{ v_ref_V + span_V }} V over {{ n_cycles }} clock cycles at {{ fs_Hz }} Hz and back down.
* offset = mean of the signal at the first "above" decision going up and the first "below" going
* down, minus the reference (the mean cancels the decision-time hysteresis near threshold, which
* is reported apart). Resolution {{ (2 * span_V / n_cycles * 1000) | round(2) }} mV per cycle.
* Numerics: reltol 1e-4 and steps of at most 0.1 ns (fs/200). At reltol 1e-3 and 0.4 ns the decisions near threshold
* were not converged: 2-13 mV of "hysteresis" and single offsets up to 3.7 mV off, which the independent check
* (tests/independent/test_flash_adc3.py, the threshold bisected decision by decision) found (issue 52).
.option reltol=1e-4 method=gear
{% set t_half = n_cycles / fs_Hz %}
Vdd vdd 0 {{ vdd_V }}
Vref ref 0 {{ v_ref_V }}
Vclk clk 0 pulse({{ vdd_V }} 0 {{ 0.5 / fs_Hz }} 0.2n 0.2n {{ 0.5 / fs_Hz - 0.2e-9 }} {{ 1 / fs_Hz }})
Vin sig 0 pwl(0 {{ v_ref_V - span_V }} {{ t_half }} {{ v_ref_V + span_V }} {{ 2 * t_half }} {{ v_ref_V - span_V }})
X1 ref sig clk q qb vdd 0 fa3_comparator
.control
{% macro measure() %}
  tran {{ 0.005 / fs_Hz }} {{ 2 * t_half }} 0 {{ 0.005 / fs_Hz }}
  meas tran tup when v(q)={{ 0.5 * vdd_V }} rise=last from={{ 2 / fs_Hz }} to={{ t_half }}
  meas tran tdn when v(q)={{ 0.5 * vdd_V }} fall=last from={{ t_half }} to={{ 2 * t_half }}
  meas tran vup find v(sig) at=tup
  meas tran vdn find v(sig) at=tdn
  let offset_V = (vup + vdn) / 2 - {{ v_ref_V }}
  let hysteresis_V = vup - vdn
{% endmacro %}
{% if mc_runs %}
let run = 0
let seed = {{ mc_seed }}
while run < {{ mc_runs }}
  setseed $&seed
  mc_source
{{ measure() }}
  echo NAZAP_MC $&run offset_V $&offset_V
  echo NAZAP_MC $&run hysteresis_V $&hysteresis_V
  let run = run + 1
  let seed = seed + 1
end
{% else %}
{{ measure() }}
echo NAZAP offset_V $&offset_V
echo NAZAP hysteresis_V $&hysteresis_V
{% endif %}
.endc
.end
