block: rc_corners
subckt: rc_tc
description: an RC low-pass whose time constant differs between corners, used to test the verdict of a row held over several corners (not a product block)
pins: [IN, OUT, GND]
design: rc_tc.spice
vdd_nominal_V: 1.0
benches:
  rc_tc_step:
    template: rc_tc_step.spice.j2
    params: {no_figure_at: "", no_figure: ""}
rows:
  - id: tau
    parameter: time constant
    bench: rc_tc_step
    measure: tau_s
    unit: s
    min: 0.5e-6
    max: 2.0e-6
    source: hand analysis, R(T)·C (rc_tc.spice)
    corners: extreme
