* Independent check: esd_clamp_3v3 rc_constant from the detector's step response, in situ.
* The kit reads tau from the -3 dB frequency of v(ndet) in an AC analysis (benches/clamp_rc_constant.spice.j2);
* here: the block powered at the corner's supply (clamp off), a small step of 20 mV on VDD3 at 0.2 us (1 ns
* edge; far too small to trip the first inverter), and tau from the exponential settling of v(ndet) towards the
* new rail: the remaining error falls from e^-1 to e^-3 of the step in 2 tau. Two levels rather than the 63 %
* time alone: the first inverter's gate capacitance to VDD3 couples an instant ~2 % of the step onto ndet, which
* would read a 63 % time ~2 % short; the slope between two levels sees only the pole. Time domain, no AC: a wrong
* f-to-tau conversion (2 pi) or a node other than the detector's shows here.
.include corner.spice
.param vstep = 20m
Vdd vdd 0 pwl(0 {vdd} 0.2u {vdd} 0.201u {vdd + vstep})
X1 vdd 0 esd_clamp_3v3
.option reltol=1e-5 abstol=1e-15 vntol=1e-8 klu
.control
tran 5n 3.6u 0 10n
* the settled detector node just before the step; at DC ndet sits at VDD3 (no DC current through R), so the
* final value is v0 + 20 mV
meas tran v0 find v(x1.ndet) at=0.19u
let lvl1 = v0 + (1 - exp(-1)) * 20m
let lvl3 = v0 + (1 - exp(-3)) * 20m
meas tran t1 when v(x1.ndet)=lvl1 rise=1 from=0.2u
meas tran t3 when v(x1.ndet)=lvl3 rise=1 from=0.2u
let tau = (t3 - t1) / 2
echo "RESULT tau_step_s $&tau"
.endc
.end
