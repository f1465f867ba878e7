block: rc_lowpass
subckt: rc_lowpass
description: first-order RC low-pass used to test the kit (not a product block)
pins: [IN, OUT, GND]
design: rc_lowpass.spice
vdd_nominal_V: 1.0
benches:
  rc_step:
    template: rc_step.spice.j2
    depends_on: [section]
rows:
  - id: tau
    parameter: time constant
    bench: rc_step
    measure: tau_s
    unit: s
    min: 0.99e-6
    max: 1.01e-6
    brief: "1 µs"
    source: hand analysis (R·C)
  - id: f3db
    parameter: -3 dB frequency
    bench: rc_step
    measure: f3db_Hz
    unit: Hz
    min: 157.6e3
    max: 160.7e3
    brief: "159.2 kHz"
    source: hand analysis 1/(2πRC)
