block: rc_lowpass_long
subckt: rc_lowpass
description: the RC case on a fine time step (runs of a few seconds), for the executor tests
pins: [IN, OUT, GND]
design: rc_lowpass.spice
vdd_nominal_V: 1.0
benches:
  rc_long:
    template: rc_long.spice.j2
    depends_on: [section]
    timeout_s: 120
rows:
  - {id: tau, parameter: time constant, bench: rc_long, measure: tau_s, unit: s, min: 0.99e-6, max: 1.01e-6, source: hand analysis (R·C)}
