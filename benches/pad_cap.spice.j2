{% include "_header.spice.j2" %}
* Protection capacitance at PAD, biased at {{ v_bias_V }} V (VDD = {{ vdd_V }} V, CORE open), at 1 MHz.
Vdd vdd 0 {{ vdd_V }}
Vpad pad 0 dc {{ v_bias_V }} ac 1
X1 pad core vdd 0 {{ subckt }}
.control
ac lin 1 1meg 1meg
let c_pad_F = abs(imag(i(vpad))) / (2 * 3.14159265 * 1e6)
print c_pad_F
echo NAZAP c_pad_F $&c_pad_F
.endc
.end
