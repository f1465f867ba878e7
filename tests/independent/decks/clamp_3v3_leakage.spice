* Independent check: esd_clamp_3v3 leakage and leakage_target, the current the block draws at the corner's
* supply (2.97, 3.3 or 3.63 V), two ways:
*   i_leak_op_A    a DC operating point (the kit's method too), read by an ammeter in the VSS lead (the kit:
*                  -i(Vdd) in the VDD3 lead)
*   i_leak_tran_A  the end of a slow transient: VDD3 ramped from 0 in 20 us (twice the promised 10 us, five
*                  times the longest ramp that fires the clamp at any corner), held 20 us (over 20 detector time
*                  constants), the VSS-lead current averaged over the last 5 us. It lands in the state a real
*                  power-up leaves; an operating point that found another state of the bistable detector chain
*                  (the latched one) would differ from it by amperes.
* gmin 1e-15 as in the kit: the default 1e-12 S per junction adds pA per node, the size of the cold figure.
.include corner.spice
Vsup rail 0 dc {vdd} pwl(0 0 20u {vdd})
X1 rail vss esd_clamp_3v3
Vret vss 0 0
.option gmin=1e-15 reltol=1e-4 method=gear klu
.control
op
let i_op = i(vret)
echo "RESULT i_leak_op_A $&i_op"
tran 0.1u 40u 0 2u
meas tran i_end avg i(vret) from=35u to=40u
echo "RESULT i_leak_tran_A $&i_end"
.endc
.end
