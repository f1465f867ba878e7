{% include "_header.spice.j2" %}
{% set fast = accelerate | default(true) %}
{% if block != "flash_adc3" %}.include {{ design_dir }}/flash_adc3/flash_adc3.spice
{% endif %}{% if with_protection and block != "esd_in_1v8" %}.include {{ design_dir }}/esd_in_1v8/esd_in_1v8.spice
{% endif %}
* Code test of the 3-bit flash ADC: a slow ramp from {{ v_start_V }} to {{ v_stop_V }} V over
* {{ n_samples }} conversions at {{ fs_Hz }} Hz, from a source of {{ r_src_ohm }} ohm
* {% if with_protection %}through the esd_in_1v8 protection (its leakage flows in the source resistance){% else %}straight into the ADC{% endif %}.
* Codes are sampled at the end of each evaluation phase and read from the raw file.
* rshunt 1 TΩ from every node to ground (≤ 2 pA at 1.8 V): on esd_in_1v8's R+C extracted view at hh,
* 27 °C the run stopped at 2.38 µs ("Timestep too small" on a comparator nfet's internal body node);
* with rshunt (or gmin 1e-11) it finishes.
.option reltol=1e-3 method=gear rshunt=1e12
Vdd vdd 0 {{ vdd_V }}
Vrefp vrefp 0 {{ vrefp_V }}
Vrefn vrefn 0 {{ vrefn_V }}
Vclk clk 0 pulse({{ vdd_V }} 0 {{ 0.5 / fs_Hz }} 0.2n 0.2n {{ 0.5 / fs_Hz - 0.2e-9 }} {{ 1 / fs_Hz }})
Vsrc src 0 pwl(0 {{ v_start_V }} {{ (n_samples + 1) / fs_Hz }} {{ v_stop_V }})
Rsrc src pad {{ r_src_ohm }}
{% if with_protection %}XP pad core vdd 0 esd_in_1v8
{% else %}Vshort pad core 0
{% endif %}XA core vrefp vrefn clk b2 b1 b0 vdd 0 flash_adc3
.control
* step: the clock's 0.2 ns edges are breakpoints; tmax 1 ns between them (0.02/fs = 0.4 ns before: the
* codes, INL and DNL stayed within one ramp step, 25 % less CPU on the extracted view; docs/benchmarks.md)
tran {{ 0.02 / fs_Hz }} {{ (n_samples + 1) / fs_Hz }} 0 {{ "1n" if fast else 0.02 / fs_Hz }}
let i_src = (v(src) - v(pad)) / {{ r_src_ohm }}
echo NAZAP fs_Hz {{ fs_Hz }}
echo NAZAP lsb_V {{ (vrefp_V - vrefn_V) / 8 }}
write {{ raw }} v(src) v(core) v(clk) v(b2) v(b1) v(b0) i_src
.endc
.end
