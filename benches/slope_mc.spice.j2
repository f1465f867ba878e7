{% include "_header.spice.j2" %}
* Comparator threshold and ramp current of the single-slope ADC: one conversion of a held input at
* {{ v_in_V }} V (ramp from VREFN = {{ v_lo_V }} V after a {{ t_reset_s }} s reset).
*   threshold_V: ramp voltage at CMP's rising edge minus the input (comparator offset plus delay x slope)
*   ramp_gain_pct: the ramp's slope between {{ v_a_V }} and {{ v_b_V }} V against the design slope
*                  (1 LSB = {{ v_fs_V / 256 }} V per {{ 1 / f_count_Hz }} s); positive = slower ramp = more counts
*   count_offset_LSB: the conversion's count minus the ideal count of the input (converter offset at this input)
* Monte Carlo: per-instance mismatch (`_mm` section), one seed per run through setseed + mc_source.
.option reltol=1e-4 method=gear
{% set lsb = v_fs_V / 256 %}
Vdd vdd 0 {{ vdd_V }}
Vrefn vrefn 0 {{ v_lo_V }}
Ibias ibias 0 {{ ibias_A }}
Vin vin 0 {{ v_in_V }}
Vrst rst 0 pwl(0 {{ vdd_V }} {{ t_reset_s }} {{ vdd_V }} {{ t_reset_s + 1e-9 }} 0)
XA vin vrefn ibias rst cmp vdd 0 {{ subckt }}
.control
{% macro measure() %}
  tran 10n {{ t_stop_s }} 0 {{ t_step_s }}
  meas tran tc when v(cmp)={{ 0.5 * vdd_V }} rise=1 from={{ t_reset_s }}
  meas tran vr find v(xa.ramp) at=tc
  meas tran ta when v(xa.ramp)={{ v_a_V }} rise=1 from={{ t_reset_s }}
  meas tran tb when v(xa.ramp)={{ v_b_V }} rise=1 from={{ t_reset_s }}
  let threshold_V = vr - {{ v_in_V }}
  let slope = {{ v_b_V - v_a_V }} / (tb - ta)
  let ramp_gain_pct = ({{ lsb * f_count_Hz }} / slope - 1) * 100
  let count_offset_LSB = (tc - {{ t_reset_s + 0.5e-9 }}) * {{ f_count_Hz }} - {{ (v_in_V - v_lo_V) / lsb }}
{% endmacro %}
{% if mc_runs %}
let run = 0
let seed = {{ mc_seed }}
while run < {{ mc_runs }}
  setseed $&seed
  mc_source
{{ measure() }}
  echo NAZAP_MC $&run threshold_V $&threshold_V
  echo NAZAP_MC $&run ramp_gain_pct $&ramp_gain_pct
  echo NAZAP_MC $&run count_offset_LSB $&count_offset_LSB
  let run = run + 1
  let seed = seed + 1
end
{% else %}
{{ measure() }}
echo NAZAP threshold_V $&threshold_V
echo NAZAP ramp_gain_pct $&ramp_gain_pct
echo NAZAP count_offset_LSB $&count_offset_LSB
{% endif %}
.endc
.end
