* Independent check: esd_clamp_1v8 turn-on rows (turn_on_time, turn_on_peak, hold_voltage, hold_gate).
* The kit drives VDD from an 8 V pulse behind 50 ohm. This deck drives it with a CURRENT pulse: the generator's
* Norton equivalent, 8 V / 50 ohm = 160 mA (0 -> 160 mA in 6 ns, flat to 406 ns, back to 0 at 412 ns) with its
* 50 ohm across VDD-VSS. The block is unpowered (all nodes at 0 V at t = 0: a transient from zero initial
* conditions, no DC solution with the clamp biased). The test reads the figures from the waveforms (turn_on.raw).
* Integration: trapezoidal (the kit: gear), a finer start step, reltol 1e-4.
.include corner.spice
.option reltol=1e-4 klu
Ign 0 vdd pwl(0 0 6n 0.16 406n 0.16 412n 0)
Rn vdd 0 50
X1 vdd 0 esd_clamp_1v8
.control
tran 0.02n 600n 0 1n uic
write turn_on.raw v(vdd) v(x1.gate)
let npts = length(time)
echo "RESULT points $&npts"
.endc
.end
