* Independent check: esd_clamp_1v8 leakage at VDD from a DC operating point (the kit reads it from its own
* bench after a slow power-up); the supply current into VDD, sign as the kit reports it (current into the clamp).
.include corner.spice
Vdd vdd 0 {vdd}
X1 vdd 0 esd_clamp_1v8
.control
op
let i_into_clamp = -i(vdd)
echo "RESULT i_leak_A $&i_into_clamp"
.endc
.end
