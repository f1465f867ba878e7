{% include "_header.spice.j2" %}
* the RC step, its waveform kept for a post-processing function (tests/unit/test_remeasure.py)
Vin in 0 dc 0 pwl(0 0 1n {{ vdd_V }})
X1 in out 0 {{ subckt }}
.control
tran 5n 6u 0 5n
echo NAZAP sim_done 1
write {{ raw }} v(out)
.endc
.end
