{% include "_header.spice.j2" %}
{% set fast = accelerate | default(true) %}{% set reltol = 1e-4 %}{% set rail = rail_clamp | default("esd_clamp_1v8") %}
.include {{ design_dir }}/{{ rail }}/{{ rail }}.spice
* Pad stress: a {{ i_tlp_A }} A, {{ width_s }} s TLP-like current ({{ polarity }}) into PAD, VSS grounded,
* VDD floating on the rail clamp {{ rail }}; the ADC's input ({{ c_core_F }} F) on CORE.
* vntol 10 µV (default 1 µV): at 125 °C the junction diodes' internal nodes kept ngspice at ~60 Newton
* iterations per 3 ps step (> 300 s per run); with 10 µV the figures move by < 0.1 mV (measured, tt 125 °C)
.option reltol={{ reltol }} method=gear vntol=1e-5
{% set sign = 1 if polarity == "positive" else -1 %}{% set ext = "max" if polarity == "positive" else "min" %}
{% set tstep = 0.1e-9 %}{% set tmax = 1e-9 if fast else 0.1e-9 %}{% set t_end = width_s + rise_s %}{% set t_stop = t_end + 3e-9 %}{% set plateau_from = rise_s + 0.1 * width_s %}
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
* step: the pulse's corners are breakpoints, tmax {{ tmax }} s elsewhere (a 0.1 ns maximum over the whole pulse made
* 4,000 points on a flat top). No KLU here: with the diodes' internal nodes it took tiny steps on the extracted view
* (measured, ff 125 °C), Sparse 1.3 did not.
* Figures (issue 22 §2.2): the peak over the pulse (on the schematic at the typical corner a turn-on overshoot
* ~0.3 ns in, as the pad and the floating rail charge before the rail clamp conducts) and the clamped plateau
* (the extreme over {{ plateau_from }} … {{ t_end }} s, the flat top once the turn-on has passed).
* Step convergence: the transient runs twice, the second time with every step halved: print step and maximum
* step halved ({{ tstep }} -> {{ tstep / 2 }} s, {{ tmax }} -> {{ tmax / 2 }} s) where the maximum step sets it (the flat top),
* and reltol / 8 where the local truncation error sets it (the turn-on overshoot, where the steps are a few ps
* whatever the maximum step: gear-2's error grows as h^3, so reltol / 8 halves those steps). Each figure is the
* finer run's; *_step_pct is its change |fine - coarse| / |fine| in % (docs/esd_in_1v8_hand_analysis.md §9); meas
* keeps 7 significant digits, so a change under ~1e-4 % reads 0.
{% for k in [1, 2] %}{% set ts = tstep / k %}{% set tm = tmax / k %}
{% if k == 2 %}option reltol={{ reltol / 8 }}
{% endif %}tran {{ ts }} {{ t_stop }} 0 {{ tm }}
meas tran pad_pk_{{ k }} {{ ext }} v(pad) from=0 to={{ t_end }}
meas tran core_pk_{{ k }} {{ ext }} v(core) from=0 to={{ t_end }}
meas tran pad_pl_{{ k }} {{ ext }} v(pad) from={{ plateau_from }} to={{ t_end }}
meas tran core_pl_{{ k }} {{ ext }} v(core) from={{ plateau_from }} to={{ t_end }}
meas tran vdd_pk_{{ k }} max v(vdd) from=0 to={{ t_end }}
echo NAZAP v_pad_V_run{{ k }} $&pad_pk_{{ k }}
echo NAZAP v_pad_plateau_V_run{{ k }} $&pad_pl_{{ k }}
echo NAZAP v_core_V_run{{ k }} $&core_pk_{{ k }}
echo NAZAP v_core_plateau_V_run{{ k }} $&core_pl_{{ k }}
{% if k == 1 %}set coarse = $curplot
{% endif %}{% endfor %}
* the changes, computed on the full-precision vectors (the coarse run's in its own plot)
let v_pad_step_pct = 100 * abs(pad_pk_2 - {$coarse}.pad_pk_1) / abs(pad_pk_2)
let v_pad_plateau_step_pct = 100 * abs(pad_pl_2 - {$coarse}.pad_pl_1) / abs(pad_pl_2)
let v_core_step_pct = 100 * abs(core_pk_2 - {$coarse}.core_pk_1) / abs(core_pk_2)
let v_core_plateau_step_pct = 100 * abs(core_pl_2 - {$coarse}.core_pl_1) / abs(core_pl_2)
echo NAZAP v_pad_V $&pad_pk_2
echo NAZAP v_pad_plateau_V $&pad_pl_2
echo NAZAP v_core_V $&core_pk_2
echo NAZAP v_core_plateau_V $&core_pl_2
echo NAZAP v_vdd_V $&vdd_pk_2
echo NAZAP v_pad_step_pct $&v_pad_step_pct
echo NAZAP v_pad_plateau_step_pct $&v_pad_plateau_step_pct
echo NAZAP v_core_step_pct $&v_core_step_pct
echo NAZAP v_core_plateau_step_pct $&v_core_plateau_step_pct
write {{ raw }} v(pad) v(core) v(vdd)
.endc
.end
