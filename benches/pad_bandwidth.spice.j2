{% include "_header.spice.j2" %}
.include {{ design_dir }}/{{ stage_netlist }}
* Input bandwidth into a sampler's track phase: a {{ r_src_ohm }} ohm source at {{ v_bias_V }} V (AC 1 V) drives
* {% if with_protection %}PAD of {{ subckt }}; its CORE feeds{% else %}directly{% endif %} the input stage {{ stage_subckt }};
* the -3 dB frequency is read on the stage's hold node. VDD at {{ vdd_V }} V.
Vdd vdd 0 {{ vdd_V }}
Vsrc src 0 dc {{ v_bias_V }} ac 1
Rsrc src pad {{ r_src_ohm }}
{% if with_protection %}X1 pad core vdd 0 {{ subckt }}
XS core hold vdd 0 {{ stage_subckt }}
{% else %}XS pad hold vdd 0 {{ stage_subckt }}
{% endif %}.control
ac dec 100 1e5 1e10
meas ac f3db_Hz when vdb(hold)=-3.0103 fall=1
echo NAZAP f3db_Hz $&f3db_Hz
write {{ raw }} vdb(hold)
.endc
.end
