block: rc_lowpass_faulty
description: the RC case with a bench that cannot converge and one that times out
pins: [IN, OUT, GND]
subckt: rc_lowpass
design: rc_lowpass.spice
vdd_nominal_V: 1.0
benches:
  rc_step:
    template: rc_step.spice.j2
    depends_on: [section]
  rc_broken:
    template: rc_broken.spice.j2
    depends_on: [section]
  rc_slow:
    template: rc_slow.spice.j2
    depends_on: [section]
    timeout_s: 2
rows:
  - {id: tau, parameter: time constant, bench: rc_step, measure: tau_s, unit: s, max: 1.01e-6, source: hand analysis}
  - {id: float, parameter: floating node, bench: rc_broken, measure: v_float_V, unit: V, max: 1.0, source: test}
  - {id: slow, parameter: slow run, bench: rc_slow, measure: done, unit: "1", max: 2, source: test}
