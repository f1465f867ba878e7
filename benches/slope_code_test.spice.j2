{% include "_header.spice.j2" %}
* Code test of the single-slope ADC: {{ n_levels + 2 + n_bottom }} conversions, one per {{ frame_s }} s frame, each with its
* input held by an ideal source (the held-input option) at the centre of a code of the ideal converter:
* code 0, then {{ n_levels }} levels evenly from code 1 to code 254 (the linearity set), then code 255 (VREFN = {{ v_lo_V }} V, full scale {{ v_fs_V }} V),
* then the first codes' set: {{ n_bottom }} levels from VREFN {{ '%+g' | format(bottom_from_LSB) }} LSB in steps of {{ bottom_step_LSB }} LSB, where the
* comparator starts near its trip point and the first codes' widths change (docs/slope_adc_analysis.md §4).
* RST is high for the first {{ t_reset_s }} s
* of each frame; the input moves during the reset. The counter ({{ f_count_Hz }} Hz, from RST's fall to
* CMP's rise) is in the post-processing (nazap.post.slope_code_test).
.option reltol=1e-4 method=gear
{% set lsb = v_fs_V / 256 %}
{% set levels = [v_lo_V + 0.5 * lsb] %}{% for k in range(n_levels) %}{% set _ = levels.append(v_lo_V + lsb * (1.5 + 253.0 * k / (n_levels - 1))) %}{% endfor %}{% set _ = levels.append(v_lo_V + 255.5 * lsb) %}
{% for k in range(n_bottom) %}{% set _ = levels.append(v_lo_V + lsb * (bottom_from_LSB + bottom_step_LSB * k)) %}{% endfor %}
{% set n_frames = n_levels + 2 + n_bottom %}
Vdd vdd 0 {{ vdd_V }}
Vrefn vrefn 0 {{ v_lo_V }}
Ibias ibias 0 {{ ibias_A }}
Vin vin 0 pwl(0 {{ levels[0] }}{% for k in range(1, n_frames) %} {{ k * frame_s + 0.2e-6 }} {{ levels[k - 1] }} {{ k * frame_s + 0.3e-6 }} {{ levels[k] }}{% endfor %})
Vrst rst 0 pulse({{ vdd_V }} 0 {{ t_reset_s }} 1n 1n {{ frame_s - t_reset_s - 2e-9 }} {{ frame_s }})
XA vin vrefn ibias rst cmp vdd 0 {{ subckt }}
.control
tran 10n {{ n_frames * frame_s }} 0 {{ t_step_s }}
let i_sup = -i(vdd)
* supply current over code 0, the linearity set and code 255 (the first codes' set converts near code 0 only)
meas tran i_vdd_A avg i_sup from=0 to={{ (n_levels + 2) * frame_s }}
echo NAZAP i_vdd_A $&i_vdd_A
echo NAZAP sample_rate_Hz {{ (1 / frame_s) | round(3) }}
write {{ raw }} v(vin) v(rst) v(cmp) v(xa.ramp) i(vdd)
.endc
.end
