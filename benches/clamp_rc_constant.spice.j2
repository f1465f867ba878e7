{% include "_header.spice.j2" %}
{% set fast = accelerate | default(true) %}
* RC constant of the detector (and of the keeper's timer, where there is one), measured in situ and small-signal: VDD biased at {{ vdd_V }} V
* (clamp off), an AC source on VDD, tau = 1 / (2 pi f_-3dB) of the detector node.
* (A large VDD step would trigger the clamp and its current would droop the detector's supply
* through the extracted metal: a bench artifact, not the detector's RC.)
{% if fast and view == "extracted" %}.option klu
{% endif %}Vdd vdd 0 dc {{ vdd_V }} ac 1
X1 vdd 0 {{ subckt }}
.control
ac dec 200 1k 100meg
meas ac f3db when vdb(x1.ndet)=-3.0103 fall=1
let tau_s = 1 / (2 * 3.14159265 * f3db)
echo NAZAP tau_s $&tau_s
{% if timer | default(false) %}
* the keeper's timer (rev C): the same measurement on its node ntim
meas ac f3db_tim when vdb(x1.ntim)=-3.0103 fall=1
let tau_tim_s = 1 / (2 * 3.14159265 * f3db_tim)
echo NAZAP tau_tim_s $&tau_tim_s
{% endif %}
.endc
.end
