* Independent check: pipeline_adc's opamp (pa_opamp with the converter's bias pa_bias, 10 uA sunk from IBIAS), written
* apart from benches/pipe_opamp.spice.j2 (open loop: the output held at its operating point by a 1 GOhm / 1 F servo,
* the AC source on INM through the 1 F, `meas` at 10 Hz, at 0 dB and of the phase there). Here the loop is closed
* (INM driven from the output, INP at VCM = 0.9 V: the output sits at VCM plus the offset, as in the kit's servo) and
* broken for the measurement by a series voltage injection (Middlebrook) between an ideal unity buffer of the output
* (E1: the opamp output sees the 0.6 pF load alone, the row's load, not INM's gate as well) and INM:
*   loop gain T = -V(fb) / V(inm), from an AC sweep written to loop_ac.txt (read in Python: |T| at 10 Hz, the
*   0 dB crossing interpolated in log f, the unwrapped phase there; PM = 180 + phase(T) at the crossing);
*   DC gain from a DC sweep of the injection (+-1 mV, written to loop_dc.txt): A0 = -dV(out) / dV(inm) (in closed
*   loop V(inm) moves by the injection / (1 + A)).
.include corner.spice
.option reltol=1e-5
Vdd vdd 0 {vdd}
Ib ib 0 10u
XB ib vbn vbp2 vbn2 vdd 0 pa_bias
Vcm vcm 0 0.9
XO vcm inm out vbn ib vbp2 vbn2 vdd 0 pa_opamp
Cl out 0 0.6p
E1 fb 0 out 0 1
Vinj inm fb dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let v_out_op = v(out)
echo "RESULT v_out_op_V $&v_out_op"
dc Vinj -1m 1m 1m
wrdata loop_dc.txt v(out) v(inm)
ac dec 50 1 10g
let t_re = real(-v(fb) / v(inm))
let t_im = imag(-v(fb) / v(inm))
wrdata loop_ac.txt t_re t_im
.endc
.end
