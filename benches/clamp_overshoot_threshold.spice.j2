{% include "_header.spice.j2" %}
{% set fast = accelerate | default(true) %}
* Trigger threshold of the clamp on a powered rail (stiff supply: {{ r_src_ohm }} ohm, {{ c_decap_F }} F on-chip
* decoupling, as benches/clamp_overshoot.spice.j2). Bisected inside ngspice, {{ n_steps }} halvings:
{% if sweep == "amplitude" %}
*   the lowest overshoot voltage (edges {{ edge_s }} s, flat {{ width_s }} s) that triggers the clamp
{% else %}
*   the slowest edge (log scale, {{ edge_min_s }}..{{ edge_max_s }} s) of a {{ v_overshoot_V }} V overshoot that triggers it
{% endif %}
* "triggers": the clamp current exceeds {{ i_trigger_A }} A while the overshoot lasts (off, it sinks < 2 mA).
.option reltol={{ reltol_extracted if (reltol_extracted is defined and view == "extracted") else "1e-4" }} gmin=1e-15 method=gear{% if fast and view == "extracted" %} klu{% endif %}
* time step: the source's corners are breakpoints that the step control resolves; tmax bounds only the flat
* stretches (5 ns, or a tenth of a slow edge), against the reference 0.5 ns (docs/benchmarks.md); a spec may set
* tmax_s, and reltol_extracted for the extracted view (esd_clamp_3v3: its hand analysis section 7)
* no rshunt (see clamp_overshoot.spice.j2: the stalls came from the unscaled FET body network, fixed in the model layer)
.param vos = {{ v_overshoot_V }}
.param te = {{ edge_s }}
Vsup sup 0 pwl(0 {{ vdd_V }} 1u {{ vdd_V }} {1u + te} {vos} {1u + te + {{ width_s }}} {vos} {1u + 2 * te + {{ width_s }}} {{ vdd_V }})
Rsrc sup vdd {{ r_src_ohm }}
Cdec vdd 0 {{ c_decap_F }}
Vamm vdd vcl 0
X1 vcl 0 {{ subckt }}
.control
{% if sweep == "amplitude" %}
let lo = {{ vdd_V }}
let hi = {{ v_max_V }}
let x = hi
{% else %}
let lo = ln({{ edge_min_s }})
let hi = ln({{ edge_max_s }})
let x = exp(lo)
{% endif %}
* first the end that must trigger, then halve
let k = -1
let found = 0
while k < {{ n_steps }}
{% if sweep == "amplitude" %}
  alterparam vos = $&x
{% else %}
  alterparam te = $&x
{% endif %}
  reset
{% if sweep == "amplitude" %}
  tran 0.05n {{ 1.0e-6 + 2 * edge_s + width_s + 20e-9 }} 0 {{ tmax_s if tmax_s is defined else ("5n" if fast else "0.5n") }}
{% else %}
  let tstop = 1u + 2 * x + {{ width_s }} + 20n
  let tmax = x / 10 + {{ tmax_s if tmax_s is defined else ("5n" if fast else "0.5n") }}
  tran 0.05n $&tstop 0 $&tmax
{% endif %}
  let ipc = vecmax(i(vamm))
  set ipv = "$&ipc"
  set tp = $curplot
  setplot const
  destroy $tp
  let trig = $ipv gt {{ i_trigger_A }}
  if k < 0
    let found = trig
  else
{% if sweep == "amplitude" %}
    if trig
      let hi = x
    else
      let lo = x
    end
{% else %}
    if trig
      let lo = ln(x)
    else
      let hi = ln(x)
    end
{% endif %}
  end
  let k = k + 1
{% if sweep == "amplitude" %}
  let x = (lo + hi) / 2
{% else %}
  let x = exp((lo + hi) / 2)
{% endif %}
end
{% if sweep == "amplitude" %}
* no trigger even at {{ v_max_V }} V: reported as the range end, marked
let v_trigger_V = found ? hi : {{ v_max_V }}
echo NAZAP v_trigger_V $&v_trigger_V
echo NAZAP triggered_at_range_end $&found
{% else %}
let t_edge_trigger_s = found ? exp(lo) : 0
echo NAZAP t_edge_trigger_s $&t_edge_trigger_s
echo NAZAP triggered_at_range_end $&found
{% endif %}
.endc
.end
