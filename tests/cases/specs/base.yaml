block: base_case
pins: [IN, OUT, GND]
design: rc_lowpass/rc_lowpass.spice
benches:
  rc_step:
    template: rc_lowpass/rc_step.spice.j2
rows:
  - id: tau
    parameter: time constant
    bench: rc_step
    measure: tau_s
    unit: s
    max: 1.0e-6
    source: test
