* Independent check: esd_in_1v8 pad leakage, written apart from benches/pad_leakage.spice.j2 (one DC sweep, the
* junction currents summed). Here: one DC operating point of 7 copies of the block, each with PAD held by a source
* of its own at one voltage, and its own VDD and VSS sources, so the block's KCL is read at its pins:
* I(PAD) + I(VDD) + I(VSS) = 0 (CORE open). Then a slow transient on one more copy: PAD ramped 0 -> VDD over 1 us
* and held; its current read at 20 us, when no capacitance still charges (gear: trapezoidal integration rings by
* nA on the held node).
* Points: 0, VDD/2, VDD (k = 0..2: the span between the rails, the leakage row's; its largest current is at an end,
* where one diode sits at 0 V and the other at VDD reverse); the ADC's input range 0.3, 0.6, 0.9 V (k = 3..5);
* VDD + 0.18 V (k = 6): forward conduction, not leakage.
.include corner.spice
.option gmin=1e-15 reltol=1e-5 method=gear
Vp0 pad0 0 0
Vd0 vdd0 0 {vdd}
Vs0 vss0 0 0
X0 pad0 core0 vdd0 vss0 esd_in_1v8
Vp1 pad1 0 {vdd/2}
Vd1 vdd1 0 {vdd}
Vs1 vss1 0 0
X1 pad1 core1 vdd1 vss1 esd_in_1v8
Vp2 pad2 0 {vdd}
Vd2 vdd2 0 {vdd}
Vs2 vss2 0 0
X2 pad2 core2 vdd2 vss2 esd_in_1v8
Vp3 pad3 0 0.3
Vd3 vdd3 0 {vdd}
Vs3 vss3 0 0
X3 pad3 core3 vdd3 vss3 esd_in_1v8
Vp4 pad4 0 0.6
Vd4 vdd4 0 {vdd}
Vs4 vss4 0 0
X4 pad4 core4 vdd4 vss4 esd_in_1v8
Vp5 pad5 0 0.9
Vd5 vdd5 0 {vdd}
Vs5 vss5 0 0
X5 pad5 core5 vdd5 vss5 esd_in_1v8
Vp6 pad6 0 {vdd+0.18}
Vd6 vdd6 0 {vdd}
Vs6 vss6 0 0
X6 pad6 core6 vdd6 vss6 esd_in_1v8
Vpt padt 0 pwl(0 0 1u {vdd} 30u {vdd})
Vdt vddt 0 {vdd}
Xt padt coret vddt 0 esd_in_1v8
.control
op
let ip0 = -i(vp0)
let ks0 = abs(i(vp0) + i(vd0) + i(vs0))
echo RESULT v_0 $&v(pad0)
echo RESULT i_pad_0 $&ip0
echo RESULT kcl_0 $&ks0
let ip1 = -i(vp1)
let ks1 = abs(i(vp1) + i(vd1) + i(vs1))
echo RESULT v_1 $&v(pad1)
echo RESULT i_pad_1 $&ip1
echo RESULT kcl_1 $&ks1
let ip2 = -i(vp2)
let ks2 = abs(i(vp2) + i(vd2) + i(vs2))
echo RESULT v_2 $&v(pad2)
echo RESULT i_pad_2 $&ip2
echo RESULT kcl_2 $&ks2
let ip3 = -i(vp3)
let ks3 = abs(i(vp3) + i(vd3) + i(vs3))
echo RESULT v_3 $&v(pad3)
echo RESULT i_pad_3 $&ip3
echo RESULT kcl_3 $&ks3
let ip4 = -i(vp4)
let ks4 = abs(i(vp4) + i(vd4) + i(vs4))
echo RESULT v_4 $&v(pad4)
echo RESULT i_pad_4 $&ip4
echo RESULT kcl_4 $&ks4
let ip5 = -i(vp5)
let ks5 = abs(i(vp5) + i(vd5) + i(vs5))
echo RESULT v_5 $&v(pad5)
echo RESULT i_pad_5 $&ip5
echo RESULT kcl_5 $&ks5
let ip6 = -i(vp6)
let ks6 = abs(i(vp6) + i(vd6) + i(vs6))
echo RESULT v_6 $&v(pad6)
echo RESULT i_pad_6 $&ip6
echo RESULT kcl_6 $&ks6
tran 10n 20.5u 0 500n
meas tran i_end find i(vpt) at=20u
let i_tran_end = -i_end
echo RESULT i_tran_end $&i_tran_end
.endc
.end
