{% include "_header.spice.j2" %}
{% set fast = accelerate | default(true) %}
* Release after a power-up that fires the clamp: VDD ramped 0 -> {{ vdd_V }} V in {{ ramp_s }} s (faster than the
* detector's tau, so the clamp fires: rows power_up_fire_*), then held {{ t_after_s }} s. The detector charges to
* VDD within a few tau; the clamp must then be off. A clamp whose keeper out-pulls the first inverter's nfet once
* the detector is at VDD stays latched on, drawing amperes from the supply for good (hand analysis section 9).
.option reltol=1e-4 method=gear{% if fast and view == "extracted" %} klu{% endif %}
Vsup vdd 0 pwl(0 0 {{ ramp_s }} {{ vdd_V }})
X1 vdd 0 {{ subckt }}
.control
* the ramp's corner is a breakpoint; tmax 20 ns bounds the flat {{ t_after_s }} s
tran {{ ramp_s / 100 }} {{ ramp_s + t_after_s }} 0 20n
let i_sup = -i(vsup)
meas tran i_fire_A max i_sup
meas tran i_after_A find i_sup at={{ ramp_s + t_after_s - 1e-9 }}
echo NAZAP i_fire_A $&i_fire_A
echo NAZAP i_after_A $&i_after_A
write {{ raw }} v(vdd) v(x1.gate) i_sup
.endc
.end
