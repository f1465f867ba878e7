* Independent check: slope_adc behind esd_in_1v8, the source-resistance rows (r_src_max_protected,
* r_src_half_lsb_protected, err_100k_protected, err_1M_protected and the _ext pair). Not the kit's bench
* (benches/slope_rsrc.spice.j2: a transient conversion per source resistance and level, counts compared with
* R_S = 1 ohm's): here the leakage that R_S carries is read from DC operating points. Eleven copies of
* (DC source at 0.25 .. 0.75 V by 50 mV -> esd_in_1v8 PAD, CORE -> slope_adc VIN), each ADC with its own 1 uA
* bias and RST high (the state the conversion starts from); the source holds the pad, its current is the
* protection's and the ADC input's leakage at that level. esd_in_1v8's netlist (schematic or extracted view) is
* included by tests/independent/test_slope_adc.py through corner.spice. gmin 1e-15 (the default 1e-12 adds
* ~1.5 pA per reverse-biased junction), no rshunt. Each copy prints RESULT v_pad_<k> and i_pad_<k> (A, into
* the pad); the error in LSB, the interpolation to the rows' levels and the resistances are worked out in Python.
.include corner.spice
.option gmin=1e-15 reltol=1e-6 abstol=1e-16 klu
Vdd vdd 0 {vdd}
Vrefn vrefn 0 0.25
Vrst rst 0 {vdd}
Vs0 p0 0 0.25
XP0 p0 c0 vdd 0 esd_in_1v8
Ib0 ib0 0 1u
XA0 c0 vrefn ib0 rst cmp0 vdd 0 slope_adc
Vs1 p1 0 0.30
XP1 p1 c1 vdd 0 esd_in_1v8
Ib1 ib1 0 1u
XA1 c1 vrefn ib1 rst cmp1 vdd 0 slope_adc
Vs2 p2 0 0.35
XP2 p2 c2 vdd 0 esd_in_1v8
Ib2 ib2 0 1u
XA2 c2 vrefn ib2 rst cmp2 vdd 0 slope_adc
Vs3 p3 0 0.40
XP3 p3 c3 vdd 0 esd_in_1v8
Ib3 ib3 0 1u
XA3 c3 vrefn ib3 rst cmp3 vdd 0 slope_adc
Vs4 p4 0 0.45
XP4 p4 c4 vdd 0 esd_in_1v8
Ib4 ib4 0 1u
XA4 c4 vrefn ib4 rst cmp4 vdd 0 slope_adc
Vs5 p5 0 0.50
XP5 p5 c5 vdd 0 esd_in_1v8
Ib5 ib5 0 1u
XA5 c5 vrefn ib5 rst cmp5 vdd 0 slope_adc
Vs6 p6 0 0.55
XP6 p6 c6 vdd 0 esd_in_1v8
Ib6 ib6 0 1u
XA6 c6 vrefn ib6 rst cmp6 vdd 0 slope_adc
Vs7 p7 0 0.60
XP7 p7 c7 vdd 0 esd_in_1v8
Ib7 ib7 0 1u
XA7 c7 vrefn ib7 rst cmp7 vdd 0 slope_adc
Vs8 p8 0 0.65
XP8 p8 c8 vdd 0 esd_in_1v8
Ib8 ib8 0 1u
XA8 c8 vrefn ib8 rst cmp8 vdd 0 slope_adc
Vs9 p9 0 0.70
XP9 p9 c9 vdd 0 esd_in_1v8
Ib9 ib9 0 1u
XA9 c9 vrefn ib9 rst cmp9 vdd 0 slope_adc
Vs10 p10 0 0.75
XP10 p10 c10 vdd 0 esd_in_1v8
Ib10 ib10 0 1u
XA10 c10 vrefn ib10 rst cmp10 vdd 0 slope_adc
.control
op
let ip = -i(vs0)
let vp = v(p0)
echo RESULT v_pad_0 $&vp
echo RESULT i_pad_0 $&ip
let ip = -i(vs1)
let vp = v(p1)
echo RESULT v_pad_1 $&vp
echo RESULT i_pad_1 $&ip
let ip = -i(vs2)
let vp = v(p2)
echo RESULT v_pad_2 $&vp
echo RESULT i_pad_2 $&ip
let ip = -i(vs3)
let vp = v(p3)
echo RESULT v_pad_3 $&vp
echo RESULT i_pad_3 $&ip
let ip = -i(vs4)
let vp = v(p4)
echo RESULT v_pad_4 $&vp
echo RESULT i_pad_4 $&ip
let ip = -i(vs5)
let vp = v(p5)
echo RESULT v_pad_5 $&vp
echo RESULT i_pad_5 $&ip
let ip = -i(vs6)
let vp = v(p6)
echo RESULT v_pad_6 $&vp
echo RESULT i_pad_6 $&ip
let ip = -i(vs7)
let vp = v(p7)
echo RESULT v_pad_7 $&vp
echo RESULT i_pad_7 $&ip
let ip = -i(vs8)
let vp = v(p8)
echo RESULT v_pad_8 $&vp
echo RESULT i_pad_8 $&ip
let ip = -i(vs9)
let vp = v(p9)
echo RESULT v_pad_9 $&vp
echo RESULT i_pad_9 $&ip
let ip = -i(vs10)
let vp = v(p10)
echo RESULT v_pad_10 $&vp
echo RESULT i_pad_10 $&ip
.endc
.end
