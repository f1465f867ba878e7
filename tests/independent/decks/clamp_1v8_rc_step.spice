* Independent check: esd_clamp_1v8 detector and timer time constants from their STEP RESPONSE (the kit reads them
* from the -3 dB frequency of an AC analysis). VDD sits at the corner's supply (clamp off, every node settled by
* the DC solution), then steps up by 20 mV in 1 ns at 1 us: far too small to trip the first inverter (its pfet
* sees |Vgs| <= 20 mV), so the chain stays off and ndet, ntim follow VDD through their RC as single poles,
*   v(t) = v0 + dv * (1 - exp(-(t - t0) / tau)).
* The test reads tau from the waveforms (step.raw): the 63.2 % crossing, and the log-slope between the 30 % and
* 80 % crossings (the two agree only for a single pole).
.include corner.spice
.option reltol=1e-4 abstol=1e-14 vntol=1e-8 klu
Vsup vdd 0 pwl(0 {vdd} 1u {vdd} 1.001u {vdd + 0.02})
X1 vdd 0 esd_clamp_1v8
.control
tran 5n 12u 0 50n
write step.raw v(vdd) v(x1.ndet) v(x1.ntim) v(x1.gate)
let npts = length(time)
echo "RESULT points $&npts"
.endc
.end
