{% include "_header.spice.j2" %}
* Power-up ramp sweep: VDD ramped 0 -> {{ vdd_V }} V in tr. First a fast ramp ({{ ramp_fast_s }} s, faster than the
* domain promises: the clamp fires) gives the peak current the clamp draws while it fires; then the longest ramp
* that still fires it (peak supply current > {{ i_fire_A }} A) is bisected on a log scale between
* {{ ramp_min_s }} and {{ ramp_max_s }} s, {{ n_steps }} halvings.
.option reltol=1e-4 method=gear{% if klu_extracted | default(false) and view == "extracted" %} klu{% endif %}
.param tr = {{ ramp_fast_s }}
Vsup vdd 0 pwl(0 0 {tr} {{ vdd_V }})
X1 vdd 0 {{ subckt }}
.control
let lo = ln({{ ramp_min_s }})
let hi = ln({{ ramp_max_s }})
let x = {{ ramp_fast_s }}
let k = -2
let found = 0
while k < {{ n_steps }}
  alterparam tr = $&x
  reset
  let tstop = 1.5 * x
  let tmax = x / 500
  tran $&tmax $&tstop 0 $&tmax
  let ipc = vecmax(-i(vsup))
  set ipv = "$&ipc"
  set tp = $curplot
  setplot const
  destroy $tp
  let ip = $ipv
  if k = -2
    let i_fire_A = ip
  end
  if k = -1
    let found = ip gt {{ i_fire_A }}
  end
  if k > -1
    if ip gt {{ i_fire_A }}
      let lo = ln(x)
    else
      let hi = ln(x)
    end
  end
  let k = k + 1
  if k = -1
    let x = {{ ramp_min_s }}
  else
    let x = exp((lo + hi) / 2)
  end
end
* ramp_min_s must fire (found = 1); otherwise the boundary is below the range and reported as 0
let t_ramp_fire_s = found ? exp(lo) : 0
echo NAZAP i_fire_A $&i_fire_A
echo NAZAP t_ramp_fire_s $&t_ramp_fire_s
echo NAZAP fired_at_range_start $&found
.endc
.end
