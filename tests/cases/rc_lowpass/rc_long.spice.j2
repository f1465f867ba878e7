{% include "_header.spice.j2" %}
* the RC step of rc_step.spice.j2 on a 4 ps time step: a run of a few seconds, long enough to lose a
* worker in the middle of it (tests/unit/test_dask_executor.py)
Vin in 0 dc 0 pwl(0 0 1n {{ vdd_V }})
X1 in out 0 {{ subckt }}
.control
tran 4p 6u 0 4p
meas tran t63 when v(out)={{ 0.6321206 * vdd_V }} rise=1
let tau_s = t63 - 0.5n
echo NAZAP tau_s $&tau_s
.endc
.end
