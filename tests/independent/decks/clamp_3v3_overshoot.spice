* Independent check: esd_clamp_3v3 overshoot_<5v5|6v6>_current, _droop and _release. The test appends
* `.param vos=<overshoot, V>` (5.5 or 6.6) to corner.spice.
* The row's own conditions (stiff rail: 0.1 ohm source, 1 nF decoupling; 2 ns edges, 100 ns flat) on a rail
* powered at the corner's supply; written here with its own timing: the overshoot starts at 0.5 us (the kit:
* 1 us), and the clamp's current is read by an ammeter in the VSS lead (the kit: in the VDD3 lead, after the
* decoupling), so that the current the block returns to ground is what is measured.
*   i_on     highest VSS-lead current from the start of the overshoot to the end of its falling edge, at the
*            simulator's time points
*   release  mean VSS-lead current over the 100 ns that end 10 us after the overshoot's falling edge
*   droop    supply minus the mean VDD3 over the same 100 ns
* Time step: at most 5 ns over the flat stretches (the kit: 2 ns), the edges resolved by the source's corners.
* Gear integration: the trapezoidal rule rings on the capacitance between VDD3 and VSS (+-57 uA alternating
* from step to step after the event, ss/-40 C), far above the nA release current.
.include corner.spice
.param t0 = 0.5u
Vsup sup 0 pwl(0 {vdd} {t0} {vdd} {t0 + 2n} {vos} {t0 + 102n} {vos} {t0 + 104n} {vdd})
Rsrc sup rail 0.1
Cdec rail 0 1n
X1 rail vss esd_clamp_3v3
Vret vss 0 0
.option reltol=1e-4 gmin=1e-15 method=gear klu
.control
tran 0.1n 10.7u 0 5n
let during = (time ge 0.5u) * (time le 0.604u)
let i_on = vecmax(i(vret) * during)
meas tran i_after avg i(vret) from=10.504u to=10.604u
let gap = v(sup) - v(rail)
meas tran droop avg gap from=10.504u to=10.604u
echo "RESULT i_on_A $&i_on"
echo "RESULT i_after_A $&i_after"
echo "RESULT droop_V $&droop"
.endc
.end
