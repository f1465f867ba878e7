{% include "_header.spice.j2" %}
{% if with_protection %}.include {{ neighbour_netlist("esd_in_1v8", esd_view) }}
{% endif %}
* Source resistance against code error of the single-slope ADC{% if with_protection %} behind esd_in_1v8 ({{ esd_view }} view){% endif %}:
* one copy of (DC source -> R_S -> {% if with_protection %}protection PAD, CORE -> {% endif %}ADC input) per source resistance and input level,
* all in one transient of one conversion (RST high for {{ t_reset_s }} s, then the ramp). The operating point
* before the conversion holds every input at its DC value: the protection's leakage flows through R_S
* for the whole conversion (the held-input converter has no sample-and-hold to isolate it).
* The first resistance is the reference; a code error is a conversion whose count moves by 0.5 LSB
* or more from the reference's at the same input (an input at a code centre then changes code).
* rshunt as in adc_code_test (R+C extracted views at hot corners).
.option reltol=1e-4 method=gear rshunt=1e12{% if with_protection and esd_view == "extracted" %} klu{% endif %}
Vdd vdd 0 {{ vdd_V }}
Vrefn vrefn 0 {{ v_lo_V }}
Vrst rst 0 pwl(0 {{ vdd_V }} {{ t_reset_s }} {{ vdd_V }} {{ t_reset_s + 1e-9 }} 0)
{% for v in levels_V %}{% set j = loop.index0 %}Vs{{ j }} src{{ j }} 0 {{ v }}
{% for r in r_src_ohm %}{% set i = loop.index0 %}R{{ i }}_{{ j }} src{{ j }} pad{{ i }}_{{ j }} {{ r }}
{% if with_protection %}XP{{ i }}_{{ j }} pad{{ i }}_{{ j }} in{{ i }}_{{ j }} vdd 0 esd_in_1v8
{% else %}Vsh{{ i }}_{{ j }} pad{{ i }}_{{ j }} in{{ i }}_{{ j }} 0
{% endif %}Ib{{ i }}_{{ j }} ib{{ i }}_{{ j }} 0 {{ ibias_A }}
XA{{ i }}_{{ j }} in{{ i }}_{{ j }} vrefn ib{{ i }}_{{ j }} rst cmp{{ i }}_{{ j }} vdd 0 {{ subckt }}
{% endfor %}{% endfor %}
.control
* the diodes' series resistance is corrected in the model layer (nazap.pdk.diode_rs_corrected)
tran 10n {{ t_stop_s }} 0 {{ t_step_s }}
write {{ raw }} v(rst){% for v in levels_V %}{% set j = loop.index0 %}{% for r in r_src_ohm %} v(cmp{{ loop.index0 }}_{{ j }}) v(in{{ loop.index0 }}_{{ j }}){% endfor %}{% endfor %}
.endc
.end
