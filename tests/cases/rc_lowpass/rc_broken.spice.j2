{% include "_header.spice.j2" %}
* a deck that cannot be solved: two voltage sources in parallel (singular matrix)
V1 float 0 1
V2 float 0 2
X1 float out 0 {{ subckt }}
.control
op
let v_float = v(float)
echo NAZAP v_float_V $&v_float
.endc
.end
