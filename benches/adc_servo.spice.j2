{% include "_header.spice.j2" %}
{% if block != "flash_adc3" %}.include {{ design_dir }}/flash_adc3/flash_adc3.spice
{% endif %}
{% set T = 1.0 / fs_Hz %}{% set lsb = (vrefp_V - vrefn_V) / 8 %}
{% set steps = [0.0] %}{% for m in range(periods_per_transition - 1) %}{% set _ = steps.append([step0_LSB * step_ratio ** m, step_final_LSB] | max) %}{% endfor %}
* Transition levels of the 3-bit flash ADC by the servo-loop method (IEEE Std 1241, transition
* levels): for k = 1..7 in turn the input starts at the ideal level VREFN + k*LSB (carried on from the
* previous transition's correction) and moves once per clock period, during the reset phase, by
* +step when the last code was below k and -step otherwise. The first period of each transition holds the input
* (its step 0): its decision, at the new starting level, sets the first step's sense (a first step decided on the
* previous transition's last code, always below k, went up and left the servo 0.126 LSB of reach below its start,
* which the independent check found as a clamped DNL, issue 52). The step then decays from {{ step0_LSB }} LSB by
* x{{ step_ratio }} per period to {{ step_final_LSB }} LSB (the input resolution, <= 1/64 LSB) and stays there;
* the transition is the mean input at the last {{ n_average }} decisions of its {{ periods_per_transition }} periods.
* Reach: the sum of the steps, {{ '%.3f' | format(steps | sum) }} LSB per transition either way from the previous one's correction.
* Step per period: {% for s in steps %}{{ '%.4f' | format(s) }} {% endfor %}LSB.
* {{ fs_Hz }} Hz, source {{ r_src_ohm }} ohm; ideal servo elements in the bench only.
.option reltol=1e-3 method=gear rshunt=1e12
.param tper={{ T }}
Vdd vdd 0 {{ vdd_V }}
Vrefp vrefp 0 {{ vrefp_V }}
Vrefn vrefn 0 {{ vrefn_V }}
Vclk clk 0 pulse({{ vdd_V }} 0 {{ 0.5 * T }} 0.2n 0.2n {{ 0.5 * T - 0.2e-9 }} {{ T }})
* the servo moves the input in a window early in the reset phase; it settles before the decision
Vwin win 0 pulse(0 1 0.5n 0.1n 0.1n {{ 0.3 * T }} {{ T }})
* target transition k and its ideal level, per period; the step size per period
{% set ns = namespace(k=[], lev=[], d=[]) %}
{% for j in range(7) %}{% for m in range(periods_per_transition) %}{% set n = 1 + j * periods_per_transition + m %}
{% set _ = ns.k.append((n, j + 1)) %}{% set _ = ns.lev.append((n, vrefn_V + (j + 1) * lsb)) %}{% set _ = ns.d.append((n, steps[m] * lsb)) %}
{% endfor %}{% endfor %}
{% macro staircase(name, pts, first) %}V{{ name }} {{ name }} 0 pwl(0 {{ first }}{% for n, v in pts %} {{ n * T }} {{ pts[loop.index0 - 1][1] if loop.index0 else first }} {{ n * T + 0.2e-9 }} {{ v }}{% endfor %})
{% endmacro %}
{{ staircase("tk", ns.k, 1) }}{{ staircase("lev", ns.lev, vrefn_V + lsb) }}{{ staircase("dstep", ns.d, 0) }}
Bcode code 0 V = 4*u(v(b2)-{{ 0.5 * vdd_V }}) + 2*u(v(b1)-{{ 0.5 * vdd_V }}) + u(v(b0)-{{ 0.5 * vdd_V }})
* servo integrator: 1 F, charged by +-step over the window's {{ 0.3 * T }} s
Bint 0 e I = v(dstep) / {{ 0.3 * T + 0.1e-9 }} * (2*u(v(tk) - v(code) - 0.5) - 1) * v(win)
Ce e 0 1
Re e 0 1e15
Bsrc src 0 V = v(lev) + v(e)
Rsrc src pad {{ r_src_ohm }}
Vshort pad core 0
XA core vrefp vrefn clk b2 b1 b0 vdd 0 flash_adc3
.control
{% set t_end = (1 + 7 * periods_per_transition) * T + 0.5 * T %}
{% macro measure() %}
  tran {{ tstep_s }} {{ t_end }} 0 {{ tstep_s }}
{% for j in range(7) %}{% set n_last = 1 + (j + 1) * periods_per_transition %}
{% for a in range(n_average) %}  meas tran v{{ j }}_{{ a }} find v(src) at={{ (n_last - 1 - a + 0.5) * T }}
{% endfor %}  let tr{{ j }} = ({% for a in range(n_average) %}v{{ j }}_{{ a }}{{ " + " if not loop.last }}{% endfor %}) / {{ n_average }}
  let inl{{ j }} = (tr{{ j }} - {{ vrefn_V + (j + 1) * lsb }}) / {{ lsb }}
{% endfor %}
  let inl_max_LSB = 0
  let dnl_max_LSB = 0
{% for j in range(7) %}  if abs(inl{{ j }}) > inl_max_LSB
    let inl_max_LSB = abs(inl{{ j }})
  end
{% if j %}  let dnl{{ j }} = (tr{{ j }} - tr{{ j - 1 }}) / {{ lsb }} - 1
  if abs(dnl{{ j }}) > dnl_max_LSB
    let dnl_max_LSB = abs(dnl{{ j }})
  end
{% endif %}{% endfor %}
{% endmacro %}
{% if mc_runs %}
let run = 0
let seed = {{ mc_seed }}
while run < {{ mc_runs }}
  setseed $&seed
  mc_source
{{ measure() }}
  echo NAZAP_MC $&run inl_max_LSB $&inl_max_LSB
  echo NAZAP_MC $&run dnl_max_LSB $&dnl_max_LSB
  let run = run + 1
  let seed = seed + 1
end
{% else %}
{{ measure() }}
{% for j in range(7) %}echo NAZAP inl{{ j + 1 }}_LSB $&inl{{ j }}
{% endfor %}echo NAZAP inl_max_LSB $&inl_max_LSB
echo NAZAP dnl_max_LSB $&dnl_max_LSB
echo NAZAP step_final_LSB {{ step_final_LSB }}
write {{ raw }} v(src) v(core) v(code) v(tk) v(e) v(clk)
{% endif %}
.endc
.end
