{% include "_header.spice.j2" %}
* step response of the RC; tau from the 63.2 % crossing (the 1 ns input ramp's half subtracted).
* no_figure_at names a corner whose run gives no figure tau_s, in the way no_figure names: silent (prints
* nothing), exit (prints it, then ngspice exits with code 3), other (prints another figure only), meas (the
* measurement finds no crossing: ngspice echoes the name without a value) or inf (the figure is the log of zero:
* ngspice prints -INF, read as NaN)
Vin in 0 dc 0 pwl(0 0 1n {{ vdd_V }})
X1 in out 0 {{ subckt }}
.control
{% set broken = no_figure if corner == no_figure_at else "" %}
{% if broken == "silent" %}
quit
{% endif %}
tran 2n 8u 0 2n
meas tran t63 when v(out)={{ (2.0 if broken == "meas" else 0.6321206) * vdd_V }} rise=1
{% if broken == "inf" %}
let tau_s = ln(0 * t63)
{% else %}
let tau_s = t63 - 0.5n
{% endif %}
{% if broken == "other" %}
echo NAZAP t63_s $&t63
{% else %}
echo NAZAP tau_s $&tau_s
{% endif %}
{% if broken == "exit" %}
quit 3
{% endif %}
.endc
.end
