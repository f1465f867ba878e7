{% include "_header.spice.j2" %}
{% set fast = accelerate | default(true) %}{% set rail = rail_clamp | default("esd_clamp_1v8") %}
.include {{ design_dir }}/{{ rail }}/{{ rail }}.spice
* Pad stress: a {{ i_tlp_A }} A, {{ width_s }} s TLP-like current ({{ polarity }}) into PAD, VSS grounded,
* VDD floating on the rail clamp {{ rail }}; the ADC's input ({{ c_core_F }} F) on CORE.
* vntol 10 µV (default 1 µV): at 125 °C the junction diodes' internal nodes kept ngspice at ~60 Newton
* iterations per 3 ps step (> 300 s per run); with 10 µV the figures move by < 0.1 mV (measured, tt 125 °C)
.option reltol=1e-4 method=gear vntol=1e-5
{% set sign = 1 if polarity == "positive" else -1 %}
Itlp 0 pad pwl(0 0 {{ rise_s }} {{ sign * i_tlp_A }} {{ width_s + rise_s }} {{ sign * i_tlp_A }} {{ width_s + 2 * rise_s }} 0)
Cpad pad 0 {{ c_pad_F }}
X1 pad core vdd 0 {{ subckt }}
XRAIL vdd 0 {{ rail }}
Ccore core 0 {{ c_core_F }}
.control
* stop 3 ns into the fall: every figure is measured during the pulse, and once the current has gone
* the floating rail (no supply, no decoupling) discharges through the clamp as it releases, where
* ngspice's step falls to femtoseconds (> 300 s per run) or stops ("Timestep too small" at 412–413 ns,
* extracted ll and sf at −40 °C) for no figure.
* step: the pulse's corners are breakpoints, tmax 1 ns elsewhere (0.1 ns over the whole pulse: 4,000
* points on a flat top); figures moved < 0.03 % (docs/benchmarks.md). No KLU here: with the diodes'
* internal nodes it took tiny steps on the extracted view (measured, ff 125 °C), Sparse 1.3 did not.
tran 0.1n {{ width_s + rise_s + 3e-9 }} 0 {{ "1n" if fast else "0.1n" }}
{% if polarity == "positive" %}
meas tran v_pad_V max v(pad) from=0 to={{ width_s + rise_s }}
meas tran v_core_V max v(core) from=0 to={{ width_s + rise_s }}
{% else %}
meas tran v_pad_V min v(pad) from=0 to={{ width_s + rise_s }}
meas tran v_core_V min v(core) from=0 to={{ width_s + rise_s }}
{% endif %}
meas tran v_vdd_V max v(vdd) from=0 to={{ width_s + rise_s }}
echo NAZAP v_pad_V $&v_pad_V
echo NAZAP v_core_V $&v_core_V
echo NAZAP v_vdd_V $&v_vdd_V
write {{ raw }} v(pad) v(core) v(vdd)
.endc
.end
