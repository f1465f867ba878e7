block: mc_nfet
subckt: mc_nfet
description: one small nfet under per-instance mismatch, used to test the kit's Monte Carlo (not a product block)
pins: [D, G, S]
design: mc_nfet.spice
vdd_nominal_V: 0.9
benches:
  mc_nfet_id:
    template: mc_nfet_id.spice.j2
    depends_on: [section]
rows:
  - id: id_mc
    parameter: drain current at VGS = 0.5 V, Monte Carlo
    bench: mc_nfet_id
    measure: i_d_A
    unit: A
    max: 1.0e-3
    source: test
    montecarlo: {runs: 20, seed: 1, corners: [tt_27C_nom, ff_125C_high]}
