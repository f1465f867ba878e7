{% include "_header.spice.j2" %}
* step and AC response of the RC low-pass
Vin in 0 dc 0 ac 1 pwl(0 0 1n {{ vdd_V }})
X1 in out 0 {{ subckt }}
.control
tran 5n 6u 0 5n
meas tran t63 when v(out)={{ 0.6321206 * vdd_V }} rise=1
let tau_s = t63 - 0.5n
echo NAZAP tau_s $&tau_s
ac dec 200 1k 100meg
meas ac f3db_Hz when vdb(out)=-3.0103 fall=1
echo NAZAP f3db_Hz $&f3db_Hz
.endc
.end
