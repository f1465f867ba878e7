{% include "_header.spice.j2" %}
{% if block != "flash_adc3" %}.include {{ design_dir }}/flash_adc3/flash_adc3.spice
{% endif %}{% if with_protection and block != "esd_in_1v8" %}.include {{ design_dir }}/esd_in_1v8/esd_in_1v8.spice
{% endif %}
{% set vmid = 0.5 * (vrefp_V + vrefn_V) %}
* Input bandwidth: source ({{ r_src_ohm }} ohm) -> {% if with_protection %}esd_in_1v8 -> {% endif %}ADC input, ADC in reset (CLK high),
* input biased mid-range; -3 dB frequency of V(ADC input) / V(source).
* Split (at 1 MHz, where each branch is a capacitance): the ADC's input capacitance (current in
* Vsense){% if with_protection %}, and on two more copies of the protection, the PAD-side capacitance with CORE held
* (C_pad), the CORE-side capacitance with PAD held (C_core), and R_S (1 / Re Y with CORE held){% endif %}.
* Elmore time constant tau = R_src*C_pad + (R_src + R_S)*(C_core + C_adc); each term's share of tau
* says what the bandwidth is spent on.
Vdd vdd 0 {{ vdd_V }}
Vrefp vrefp 0 {{ vrefp_V }}
Vrefn vrefn 0 {{ vrefn_V }}
Vclk clk 0 {{ vdd_V }}
Vsrc src 0 dc {{ vmid }} ac 1
Rsrc src pad {{ r_src_ohm }}
{% if with_protection %}XP pad core vdd 0 esd_in_1v8
XP2 pad2 core2 vdd 0 esd_in_1v8
Vp2 pad2 0 dc {{ vmid }} ac 1
Vc2 core2 0 dc {{ vmid }}
XP3 pad3 core3 vdd 0 esd_in_1v8
Vp3 pad3 0 dc {{ vmid }}
Vc3 core3 0 dc {{ vmid }} ac 1
{% else %}Vshort pad core 0
{% endif %}Vsense core adc 0
XA adc vrefp vrefn clk b2 b1 b0 vdd 0 flash_adc3
.control
ac dec 50 1meg 20g
meas ac f3db_Hz when vdb(core)=-3.0103 fall=1
let w0 = 2 * pi * 1e6
let yadc = i(vsense) / v(core)
let cadc = abs(imag(yadc)) / w0
meas ac c_adc_F find cadc at=1e6
{% if with_protection %}let cpad = abs(imag(i(vp2))) / w0
let gs = abs(real(i(vp2)))
let ccore = abs(imag(i(vc3))) / w0
meas ac c_pad_F find cpad at=1e6
meas ac g_s find gs at=1e6
meas ac c_core_F find ccore at=1e6
let r_s_ohm = 1 / g_s
let tau_pad = {{ r_src_ohm }} * c_pad_F
let tau_core = ({{ r_src_ohm }} + r_s_ohm) * c_core_F
let tau_adc = {{ r_src_ohm }} * c_adc_F
let tau_rs = r_s_ohm * c_adc_F
{% else %}let tau_pad = 0
let tau_core = 0
let tau_adc = {{ r_src_ohm }} * c_adc_F
let tau_rs = 0
{% endif %}let tau = tau_pad + tau_core + tau_adc + tau_rs
let f_elmore_Hz = 1 / (2 * pi * tau)
let elmore_error_pct = 100 * (f_elmore_Hz / f3db_Hz - 1)
let share_c_pad_pct = 100 * tau_pad / tau
let share_c_core_pct = 100 * tau_core / tau
let share_r_s_pct = 100 * tau_rs / tau
let share_c_adc_pct = 100 * tau_adc / tau
let share_protection_pct = 100 - share_c_adc_pct
echo NAZAP f3db_Hz $&f3db_Hz
echo NAZAP c_adc_F $&c_adc_F
{% if with_protection %}echo NAZAP c_pad_F $&c_pad_F
echo NAZAP c_core_F $&c_core_F
echo NAZAP r_s_ohm $&r_s_ohm
{% endif %}echo NAZAP f_elmore_Hz $&f_elmore_Hz
echo NAZAP elmore_error_pct $&elmore_error_pct
echo NAZAP share_c_pad_pct $&share_c_pad_pct
echo NAZAP share_c_core_pct $&share_c_core_pct
echo NAZAP share_r_s_pct $&share_r_s_pct
echo NAZAP share_c_adc_pct $&share_c_adc_pct
echo NAZAP share_protection_pct $&share_protection_pct
write {{ raw }} vdb(core)
.endc
.end
