{% include "_header.spice.j2" %}
{% set T = 1.0 / fs_Hz %}
* The whole converter at transistor level (six stages, the flash, bias and ladder): a coherent sine of
* amplitude {{ amp_V }} V about VCM = {{ vcm_V }} V, {{ n_cycles }} cycles in {{ n_samples }} samples at {{ fs_Hz }} Hz ({{ fs_Hz * n_cycles / n_samples }} Hz),
* after {{ n_settle }} periods; {{ n_samples + n_settle + 4 }} periods in all (the last sample's flash decision comes
* 3.5 periods after it is taken). The decisions are aligned and corrected in nazap.post.pipe_chain
* (SNDR, ENOB, code errors against the best-fit sine, power from the supply and reference currents).
.option reltol={{ reltol }} method=gear
Vdd vdd 0 {{ vdd_V }}
Vrefp vrefp 0 {{ vcm_V + vr_V }}
Vrefn vrefn 0 {{ vcm_V - vr_V }}
Vcm vcm 0 {{ vcm_V }}
Ib ib 0 {{ ibias_A }}
{% include "_pipe_clocks.spice.j2" %}
Vsrc src 0 sin({{ vcm_V }} {{ amp_V }} {{ fs_Hz * n_cycles / n_samples }} 0 0 0)
XA src vrefp vrefn vcm ib p1 p1b p1e p1eb p2 p2b p2e p2eb dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 dp5 dn5 dp6 dn6 t1 t2 t3 vdd 0 {{ subckt }}
.control
tran {{ 0.02 * T }} {{ (n_samples + n_settle + 4) * T }} 0 {{ t_max_s }}
let p_sup = -i(vdd) * {{ vdd_V }} - i(vrefp) * {{ vcm_V + vr_V }} - i(vrefn) * {{ vcm_V - vr_V }} - i(vcm) * {{ vcm_V }}
meas tran power_W avg p_sup from={{ n_settle * T }} to={{ (n_samples + n_settle) * T }}
let i_sup = -i(vdd)
meas tran i_vdd_A avg i_sup from={{ n_settle * T }} to={{ (n_samples + n_settle) * T }}
echo NAZAP power_W $&power_W
echo NAZAP i_vdd_A $&i_vdd_A
write {{ raw }} v(src) v(p1) v(p2) v(dp1) v(dn1) v(dp2) v(dn2) v(dp3) v(dn3) v(dp4) v(dn4) v(dp5) v(dn5) v(dp6) v(dn6) v(t1) v(t2) v(t3) v(xa.r1) v(xa.r6)
.endc
.end
