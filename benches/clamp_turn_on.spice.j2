{% include "_header.spice.j2" %}
{% set fast = accelerate | default(true) %}
* The reference's turn-on test: 0 -> {{ v_pulse_V }} V, {{ width_s }} s wide, {{ rise_s }} s rise,
* from a {{ r_gen_ohm }} ohm generator onto VDD, VSS grounded, block unpowered.
* Extracted view: the KLU sparse solver (the 200 clamp fingers and ~2,000 parasitic R make the matrix
* large and sparse; the same figures, half the time: docs/benchmarks.md). Step: the pulse's corners are
* breakpoints, where ngspice takes its finest steps; tmax 1 ns elsewhere (0.1 ns over the whole 600 ns
* made 6,000 points for a flat top). Figures moved < 0.1 % against tmax 0.1 ns (docs/benchmarks.md).
.option reltol=1e-4 method=gear{% if fast and view == "extracted" %} klu{% endif %}
Vgen gen 0 pulse(0 {{ v_pulse_V }} 0 {{ rise_s }} {{ rise_s }} {{ width_s }} 10u)
Rgen gen vdd {{ r_gen_ohm }}
X1 vdd 0 {{ subckt }}
.control
tran 0.1n {{ width_s + 200e-9 }} 0 {{ "1n" if fast else "0.1n" }}
meas tran v_peak_V max v(vdd) from=0 to={{ width_s }}
* plateau: VDD in the middle of the pulse
meas tran v_plateau_V avg v(vdd) from={{ 0.5 * width_s }} to={{ 0.75 * width_s }}
* fully clamped: the last moment before mid-pulse that VDD leaves the band of 5 % around its plateau,
* interpolated between time points (the last time point outside the band read the step, not the circuit:
* it fell by up to one step)
let band_excess = abs(v(vdd) - v_plateau_V) - 0.05 * v_plateau_V
meas tran t_on_s when band_excess=0 cross=last from=0 to={{ 0.5 * width_s }}
* hold: from 50 ns to the end of the pulse's flat top (rise + width), the highest VDD and the lowest
* gate/VDD ratio (a clamp that releases early and re-triggers shows here as spikes on VDD and dips of
* the gate; such spikes appeared at ≈ 403 ns, ll/−40 °C, in esd_in_1v8's pad-stress bench)
let ratio = v(x1.gate) / max(v(vdd), 1e-3)
meas tran v_end_V max v(vdd) from=50n to={{ rise_s + width_s - 1e-9 }}
meas tran gate_ratio min ratio from=50n to={{ rise_s + width_s - 1e-9 }}
echo NAZAP t_on_s $&t_on_s
echo NAZAP v_peak_V $&v_peak_V
echo NAZAP v_plateau_V $&v_plateau_V
echo NAZAP v_end_V $&v_end_V
echo NAZAP gate_ratio $&gate_ratio
write {{ raw }} v(vdd) v(x1.gate) v(x1.ndet)
.endc
.end
