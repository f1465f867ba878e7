* Independent check: esd_clamp_1v8 leakage at VDD, two ways, the supply current read in an ammeter on the block's
* VSS pin (the kit: the current of its VDD source, from a DC operating point guided by a nodeset to the clamp-off
* state). gmin 1e-15 (the default 1e-12 adds ~1.8 pA per junction at 1.8 V, a few % of a 0.7 nA figure).
*   i_leak_op_A:   a DC operating point with no nodeset (rev C has one DC state: once the timer node is at VDD
*                  the keeper has no supply);
*   i_leak_tran_A: the end of a slow transient: VDD ramped 0 -> supply in 20 us, held, read at 400 us (150 timer
*                  time constants after the ramp).
.include corner.spice
.option reltol=1e-4 gmin=1e-15 method=gear klu
Vdc sup1 0 {vdd}
* DC value 0 (the operating point sees VDD at the supply); the transient follows the ramp from 0 V
Vramp vdd sup1 dc 0 pwl(0 {-vdd} 20u 0)
X1 vdd vssp esd_clamp_1v8
Vss vssp 0 0
.control
op
let i_op = i(vss)
echo "RESULT i_leak_op_A $&i_op"
tran 0.1u 400u 0 10u
let i_tr = i(vss)[length(time) - 1]
let v_end = v(vdd)[length(time) - 1]
let v_start = v(vdd)[0]
echo "RESULT v_start_V $&v_start"
echo "RESULT i_leak_tran_A $&i_tr"
echo "RESULT v_end_V $&v_end"
.endc
.end
