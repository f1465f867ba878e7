{% include "_header.spice.j2" %}
{% if block != "flash_adc3" %}.include {{ design_dir }}/flash_adc3/flash_adc3.spice
{% endif %}
{% set T = 1.0 / fs_Hz %}{% set fin = fs_Hz * n_cycles / n_samples %}
* Sine test of the 3-bit flash ADC: a full-scale sine ({{ vrefn_V }}..{{ vrefp_V }} V) at {{ fin }} Hz,
* {{ n_cycles }} cycles in {{ n_samples }} conversions at {{ fs_Hz }} Hz (coherent: {{ n_cycles }} and {{ n_samples }} coprime),
* after {{ n_settle }} conversions of settling; source {{ r_src_ohm }} ohm. SNDR and ENOB come from an FFT of the
* codes in nazap.post.adc_sine.
.option reltol=1e-3 method=gear rshunt=1e12
Vdd vdd 0 {{ vdd_V }}
Vrefp vrefp 0 {{ vrefp_V }}
Vrefn vrefn 0 {{ vrefn_V }}
Vclk clk 0 pulse({{ vdd_V }} 0 {{ 0.5 / fs_Hz }} 0.2n 0.2n {{ 0.5 / fs_Hz - 0.2e-9 }} {{ 1 / fs_Hz }})
Vsrc src 0 sin({{ 0.5 * (vrefp_V + vrefn_V) }} {{ 0.5 * (vrefp_V - vrefn_V) }} {{ fin }} 0 0 {{ phase_deg }})
Rsrc src pad {{ r_src_ohm }}
Vshort pad core 0
XA core vrefp vrefn clk b2 b1 b0 vdd 0 flash_adc3
.control
tran {{ 0.02 * T }} {{ (n_samples + n_settle + 1) * T }} 0 {{ 0.02 * T }}
echo NAZAP fin_Hz {{ fin }}
write {{ raw }} v(src) v(core) v(clk) v(b2) v(b1) v(b0)
.endc
.end
