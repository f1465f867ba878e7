{% include "_header.spice.j2" %}
{% if block != "flash_adc3" %}.include {{ design_dir }}/flash_adc3/flash_adc3.spice
{% endif %}{% if with_protection and block != "esd_in_1v8" %}.include {{ design_dir }}/esd_in_1v8/esd_in_1v8.spice
{% endif %}
* Input bandwidth: source ({{ r_src_ohm }} ohm) -> {% if with_protection %}esd_in_1v8 -> {% endif %}ADC input, ADC in reset (CLK high),
* input biased mid-range; -3 dB frequency of V(ADC input) / V(source).
Vdd vdd 0 {{ vdd_V }}
Vrefp vrefp 0 {{ vrefp_V }}
Vrefn vrefn 0 {{ vrefn_V }}
Vclk clk 0 {{ vdd_V }}
Vsrc src 0 dc {{ 0.5 * (vrefp_V + vrefn_V) }} ac 1
Rsrc src pad {{ r_src_ohm }}
{% if with_protection %}XP pad core vdd 0 esd_in_1v8
{% else %}Vshort pad core 0
{% endif %}XA core vrefp vrefn clk b2 b1 b0 vdd 0 flash_adc3
.control
ac dec 50 1meg 20g
meas ac f3db_Hz when vdb(core)=-3.0103 fall=1
echo NAZAP f3db_Hz $&f3db_Hz
write {{ raw }} vdb(core)
.endc
.end
