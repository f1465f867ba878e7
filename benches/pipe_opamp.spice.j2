{% include "_header.spice.j2" %}
* Open-loop AC of pipeline_adc's opamp (pa_opamp, with the converter's bias pa_bias from {{ ibias_A }} A):
* both inputs at VCM = {{ vcm_V }} V, the output held at its operating point by a DC servo (1 GOhm to INM,
* 1 F from INM to the AC source: open above 1 mHz); the AC drives INM, the input the MDAC's feedback uses
* (the INP path adds the mirror's pole-zero doublet, which the loop does not see); loaded by {{ c_load_F }} F (the MDAC's effective load in the amplify
* phase: next stage's CS + CF, the comparators, CF in series with CS + parasitics; docs/pipeline_adc_analysis.md §3).
*   a0_dB     gain at 10 Hz;  ugf_Hz  unity-gain frequency;  pm_deg  phase margin
*   i_opamp_A supply current of the opamp and its bias share (VDD of the opamp alone)
.option reltol=1e-4
Vdd vdd 0 {{ vdd_V }}
Vdda vdda 0 {{ vdd_V }}
Ib ib 0 {{ ibias_A }}
XB ib vbn vbp2 vbn2 vdd 0 pa_bias
Vcm inp 0 {{ vcm_V }}
Vac acin 0 0 ac 1
XO inp inm out vbn ib vbp2 vbn2 vdda 0 pa_opamp
Rdc out inm 1G
Cdc inm acin 1
Cl out 0 {{ c_load_F }}
.control
op
let i_opamp_A = -i(vdda)
let v_out_V = v(out)
echo NAZAP i_opamp_A $&i_opamp_A
echo NAZAP vout_op_V $&v_out_V
ac dec 40 1 1e10
let g = db(v(out))
let ph = 180 / pi * cph(-v(out))
meas ac a0_dB find g at=10
meas ac ugf_Hz when g=0
meas ac ph_u find ph at=ugf_Hz
let pm_deg = 180 + ph_u
echo NAZAP a0_dB $&a0_dB
echo NAZAP ugf_Hz $&ugf_Hz
echo NAZAP pm_deg $&pm_deg
.endc
.end
