{% include "_header.spice.j2" %}
{% if block != "flash_adc3" %}.include {{ design_dir }}/flash_adc3/flash_adc3.spice
{% endif %}{% if with_protection and block != "esd_in_1v8" %}.include {{ design_dir }}/esd_in_1v8/esd_in_1v8.spice
{% endif %}
{% set T = 1.0 / fs_Hz %}{% set ns = namespace(t=[0.0]) %}{% for n in n_samples %}{% set _ = ns.t.append(ns.t[-1] + n * T) %}{% endfor %}
* Source-resistance sweep of the 3-bit flash ADC {% if with_protection %}behind esd_in_1v8{% else %}without protection{% endif %}: one transient, one ramp
* segment ({{ v_start_V }} <-> {{ v_stop_V }} V, up and down in turn, so the input never jumps) for each source
* resistance in {{ r_list_ohm }} ohm, of {{ n_samples }} conversions (longer where R*C_in is long). The source resistance is a bench element whose value
* steps at each segment's start (a behavioural current source, bench only). The ADC's error at each
* resistance (kickback's mean current and the protection's leakage times R) is read by
* nazap.post.adc_source_sweep against the source voltage filtered by the input's linear RC (R times
* C_in), which removes the ramp's plain lag R*C_in*slope (a delay, not an error). C_in is measured
* here first, at this corner and view (AC at 1 MHz, input at {{ v_start_V }} V, ADC in reset), and written
* beside the waveforms (c_in_f).
.option klu reltol=1e-3 method=gear rshunt=1e12
Vdd vdd 0 {{ vdd_V }}
Vrefp vrefp 0 {{ vrefp_V }}
Vrefn vrefn 0 {{ vrefn_V }}
Vclk clk 0 pulse({{ vdd_V }} 0 {{ 0.5 * T }} 0.2n 0.2n {{ 0.5 * T - 0.2e-9 }} {{ T }})
Vsrc src 0 ac 1 pwl(0 {{ v_start_V }}{% for r in r_list_ohm %} {{ ns.t[loop.index0 + 1] }} {{ v_stop_V if loop.index0 % 2 == 0 else v_start_V }}{% endfor %})
Vrsel rsel 0 pwl(0 {{ r_list_ohm[0] }}{% for r in r_list_ohm[1:] %} {{ ns.t[loop.index0 + 1] }} {{ r_list_ohm[loop.index0] }} {{ ns.t[loop.index0 + 1] + 1e-9 }} {{ r }}{% endfor %})
Brs src pad I = (v(src) - v(pad)) / v(rsel)
{% if with_protection %}XP pad core vdd 0 esd_in_1v8
{% else %}Vshort pad core 0
{% endif %}XA core vrefp vrefn clk b2 b1 b0 vdd 0 flash_adc3
.control
* the input capacitance from the source's side: V(src)/V(pad) = 1 + j w R C_in at the 100 ohm start
ac lin 1 1meg 1meg
let c_in_F = imag(v(src) / v(pad)) / (2 * pi * 1e6 * {{ r_list_ohm[0] }})
set c_in_val = $&c_in_F
echo NAZAP c_in_F $c_in_val
tran {{ 0.02 * T }} {{ ns.t[-1] }} 0 {{ 0.02 * T }}
let c_in_f = v(src) * 0 + $c_in_val
write {{ raw }} v(src) v(pad) v(core) v(clk) v(b2) v(b1) v(b0) c_in_f
.endc
.end
