* Independent check: esd_clamp_1v8 clamped_voltage and tlp_voltage at 1.33 A.
* The kit forces an ideal current pulse (0 -> 1.33 A in 6 ns, 400 ns flat) into VDD beside 1 pF of pad capacitance.
* This deck uses a VOLTAGE pulse behind 500 ohm instead (a current-source TLP: a charged line behind a series
* resistor), charged to 1.33 A * 500 ohm + 2.4 V (2.4 V: a round guess of the clamp's voltage, not the kit's figure),
* same timing (6 ns edges, 400 ns flat from 6 ns), the same 1 pF on VDD. The current into VDD is then
* 1.33 A + (2.4 V - V(VDD)) / 500 ohm: within 0.3 mA of the kit's on the plateau, but during the first nanosecond,
* while the pad charges to its ~0.25 ns spike (the generator then at only a few volts), up to ~10 % less: the
* schematic's spike reads ~2 % lower than the kit's (the extracted peak is the end of the rise: 1.33 A from both).
* The test reads the figures from the waveforms (tlp.raw) and checks the plateau current itself.
.include corner.spice
.option reltol=1e-4 klu
Vgen gen 0 pulse(0 667.4 0 6n 6n 400n 1)
Rgen gen vdd 500
Cpad vdd 0 1p
X1 vdd 0 esd_clamp_1v8
.control
tran 0.02n 500n 0 1n uic
write tlp.raw v(vdd) v(gen) v(x1.gate)
let npts = length(time)
echo "RESULT points $&npts"
.endc
.end
