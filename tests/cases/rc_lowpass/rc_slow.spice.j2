{% include "_header.spice.j2" %}
* a deck that runs far longer than its timeout
Vin in 0 sin(0 1 1g)
X1 in out 0 {{ subckt }}
.control
tran 1f 1m 0 1f
echo NAZAP done 1
.endc
.end
