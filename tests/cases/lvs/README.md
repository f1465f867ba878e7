# LVS fixtures: real netgen and KLayout reports of esd_in_1v8

Made by `build/venv/bin/python tests/cases/lvs/make_cases.py` (after a sign-off of esd_in_1v8: it compares
build/layout/esd_in_1v8/esd_in_1v8.lvs.spice with netgen, and the block's GDS with KLayout's sky130.lvs,
against each `<case>.spice`). Read by tests/unit/test_signoff_gates.py. Each case has three files:
`<case>.spice` (the schematic compared), `netgen_<case>.out` (netgen 1.5's whole report) and
`klayout_<case>.lvsdb` (KLayout 0.30's .lvsdb cut to the top circuit's pins, nets and device parameters
and the whole cross-reference; `trim_lvsdb` in make_cases.py).

- `match`: the committed schematic, design/esd_in_1v8/esd_in_1v8.spice; both tools match.
- `device`: XD2UP removed; netgen: device count 5 vs 4; KLayout: a layout device without partner.
- `nets`: CORE merged into PAD on every device (CORE left a pin of nothing); netgen: net count 4 vs 3; KLayout: 8 nets unmatched.
- `property`: XRS l=16 -> l=20; netgen: property error (delta 22 %); KLayout: device status W (match with warning), L 16 vs 20.
- `pin_added`: a pin EN added to the .subckt line; netgen: "(no matching pin)"; KLayout: a schematic pin without layout partner (status 1: KLayout alone would pass it).
- `pin_renamed`: CORE renamed CORE_IN; netgen: pin **Mismatch**; KLayout: CORE paired with CORE_IN (status 1: KLayout pairs pins by topology, not name).
