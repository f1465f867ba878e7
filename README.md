# nazap

A Python kit (ngspice, numpy, scipy, jinja2; SKY130 from `$PDK_ROOT`) that takes
pad-protection designs through benches, PVT corners, Monte Carlo, yield and a
generated datasheet.

## Two commands

```sh
make all    # installs a venv under build/, runs every bench of every block over all corners
            # and Monte Carlo, and writes the datasheets (datasheets/<block>.md, build/datasheets/*.html)
make test   # what CI runs: the pytest suite, then the short-form check of every block
            # (typical and the extreme corners, 20-run Monte Carlo); non-zero exit on any failing row
```

Needs on PATH: `ngspice` (45), and for sign-off `magic`, `netgen` and (second opinion) `klayout`;
`PDK_ROOT` pointing at a folder holding `sky130A` (default `/opt/pdk` in CI). Python packages come
from PyPI into `build/venv` (numpy, scipy, jinja2, pyyaml, matplotlib, laygo2 0.6.9, pytest).

`make test` runs, in order: the pytest suite (kit units, the RC example block, failing and
timed-out runs, cache, CLI errors, the clamp's planted faults, Monte Carlo seeds, the layout
sign-off of both blocks and their planted layout faults, the diode-removal faults, the SCR fit), then the short-form
check of every block (typical and extreme corners, 20-run Monte Carlo) on the schematic view, the
sign-off of the two laid-out blocks and the short form again on their extracted views, then the SCR
comparison. `make all` adds every corner (63) on both views, the datasheets and the slow tests (the detector
capacitor's fault threshold over all corners).
`make bench` measures the kit against bare ngspice and writes [docs/benchmarks.md](docs/benchmarks.md).

## Blocks

| block | what | spec | datasheet |
|---|---|---|---|
| `esd_clamp_1v8` | RC-triggered VDD-to-VSS power clamp, 1.8 V; laid out and signed off | `specs/esd_clamp_1v8.yaml` | `datasheets/esd_clamp_1v8.md` |
| `esd_in_1v8` | dual-diode input protection of the ADC's analog input; laid out and signed off | `specs/esd_in_1v8.yaml` | `datasheets/esd_in_1v8.md` |
| `flash_adc3` | 3-bit flash ADC, 50 MS/s, 0.3–0.9 V: the neighbour under test | `specs/flash_adc3.yaml` | `datasheets/flash_adc3.md` |
| `scr_stack` | behavioural stacked-SCR option, compared only (`models/scr/`) | `specs/scr_stack.yaml` | `datasheets/scr_stack.md` |

Hand analyses are in `docs/`.

## Command line

```sh
build/venv/bin/nazap run esd_clamp_1v8                 # run the benches, print the table
build/venv/bin/nazap check esd_clamp_1v8 --corners all # exit 1 and name failing rows/corners
build/venv/bin/nazap datasheet esd_clamp_1v8 --corners all
```

Options (each command, `--help`): `--corners typical|extreme|all|name,name`,
`--view schematic|extracted`, `--mc-runs N`, `--seed N`, `--jobs N`,
`--no-cache`, `--design PATH` (test a copy of the netlist, e.g. with a planted
fault), `-q`. Exit codes: 0 pass, 1 a row fails (`check`), 2 bad input (the
message names the file and the key).

Every run keeps its rendered deck and log under
`build/runs/<block>/<view>/<bench>/<corner>/`; each deck runs alone with
`cd` there and `ngspice -b deck.spice`. A run whose deck, netlist and model file
are unchanged is taken from its `result.json`.

## Corners

One list, in `src/nazap/corners.py`: process tt/ss/ff/sf/fs and R/C hh/ll, at
−40/27/125 °C and supply ×0.9/1.0/1.1. Named sets: `typical` (`tt_27C_nom`),
`extreme` (typical, slow-cold-low `ss_m40C_low`, fast-hot-high `ff_125C_high`,
and `hh_27C_nom`, `ll_27C_nom`), `all` (63 corners). A bench declares which
axes it depends on; the others are held at typical so no run is repeated.
One-section model libraries are built from the PDK under `build/models/`.

The model layer corrects one simulator artefact there (`src/nazap/pdk.py`, `tc_correct`): ngspice turns a
resistor whose `r={...}` depends on node voltages into a behavioural source and drops its model card's
`tc1`/`tc2`. In SKY130 this is the body of `res_xhigh_po` (tc1 = −1.47e-3 − 5e-7·rs ≈ −2.47e-3/K,
tc2 = 2.7e-6/K², tnom 25 °C): uncorrected, its resistance is flat over temperature. The corner libraries
include a corrected copy of `models_resistors.spice` whose xhigh_po body is multiplied by
1 + tc1·(T − tnom) + tc2·(T − tnom)² (voltage coefficient kept); `res_high_po` and `res_generic_po`
(bodies without node voltages) keep their TC in ngspice and are left alone. The first line of every
corner library names the correction (and a hash of the corrected file), so cached results made
without it are re-made. `tests/unit/test_pdk_tc.py` checks an isolated resistor at −40/27/125 °C
against the hand calculation (within 1 %) and that the PDK file as it stands misses it.
Monte Carlo uses `<section>_mm` (per-instance mismatch) unless a bench names `mc_section: mc` (the
PDK's global process variation: poly and active CD, junction capacitances; no global Vth of the
1.8 V FETs, which the process corners cover).

## Spec tables

One YAML per block under `specs/`: the contract. Top-level keys: `block`,
`subckt`, `pins`, `design` (schematic netlist), `vdd_nominal_V`, `references`
(figures compared, never pass marks), `benches` (name → `template`,
`depends_on`, `params`, `waveforms`, `timeout_s`) and `rows`. Each row:

| key | meaning |
|---|---|
| `id`, `parameter` | short name and what it is |
| `bench`, `measure` | the bench and the `NAZAP <measure> <value>` figure it prints |
| `unit` | SI unit (required; V, A, s, F, Ω, Hz, LSB, V/V, µm², 1 ...) |
| `min`, `typ`, `max` | limits (at least one, unless `report_only: true`) |
| `brief` | the brief's figure, printed beside the limit |
| `source` | brief, a reference file name, or the hand analysis |
| `corners` | corner set the row holds over (default `all`) |
| `montecarlo` | `{runs, seed, corners}`: the row holds for every run |
| `revision` | `{old, new, analysis}`: one revision only, pointing at the written analysis |

## Benches

`benches/<bench>.spice.j2`: ngspice decks with a `.control` section, rendered
by jinja2 with `model_lib`, `dut`, `subckt`, `temp_C`, `vdd_V`, `mc_runs`,
`mc_seed`, and the bench's `params`. A bench prints each figure as
`NAZAP name value` (Monte Carlo: `NAZAP_MC run name value`, one ngspice process
per chunk with `setseed` + `mc_source`).

## Layout and sign-off

`make signoff` (part of `make all` and `make test`) generates the layouts of `esd_clamp_1v8` and
`esd_in_1v8` and signs them off:

- primitives from Magic's parametric generators with nazap's parameters (`signoff/tcl/prims.tcl`),
  read back as laygo2 templates (`src/nazap/layout/primitives.py`: MOSFETs, resistors, MIM
  capacitor, diodes with their rings);
- nazap's own laygo2 technology for SKY130 (`src/nazap/layout/tech/sky130.py`: via templates,
  placement grid, a routing grid for each cell's channel); one generator per block
  (`src/nazap/layout/cells/<block>.py`) places, straps and routes, and laygo2 exports Magic
  Tcl; Magic assembles, flattens and writes GDS (`signoff/tcl/assemble.tcl`). No klayout.db is used;
- Magic `drc(full)` over the whole block (`signoff/tcl/drc.tcl`), KLayout's `sky130A_mr.drc`
  (feol, beol, offgrid) as a second opinion, netgen LVS with the PDK setup (report parsed: netgen
  always exits 0), and R+C extraction (`signoff/tcl/extract_pex.tcl`, Magic `extresist`) that
  becomes the `extracted` view (`--view extracted`). For the input protection the extracted well
  resistance between junctions and taps sized the diodes (`docs/esd_in_1v8_hand_analysis.md` §5).
- the extracted netlist is brought to the schematic's conventions before use: ports in the
  schematic's order (Magic sorts them by name), a device named as in the schematic where exactly
  one schematic device has its model and nets, its fingers as `<name>_F0`, `<name>_F1`, … where
  the layout draws it as several (benches probe devices by name and sum the fingers), and diode
  `area`/`perim` in µm² and µm (Magic writes them ×1e12 and ×1e6, which ngspice would take literally).
- the extracted view of `esd_in_1v8` runs its pad-stress benches with the rail clamp's schematic
  (the clamp's own extracted view is checked on its own).

Products: `build/layout/<block>/` (`.mag`, `.gds`, logs) and `build/signoff/<block>/`
(`report.json`, `<block>.pex.spice`). To look at a layout:
`klayout build/layout/esd_in_1v8/esd_in_1v8.gds`, or in that folder
`magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc esd_in_1v8`.

## Planted faults

`faults/netlist.py` applies a fault to a copy of a netlist (`cap_scale`, `width_scale`, `remove`);
`faults/layout.py` to a copy of the generated layout (`mis_size` of the clamp FET or the detector
resistor, `short_gate_vss`, `open_vdd`, `spacing_cut`, and `remove_diode` of esd_in_1v8; Magic edits in `faults/tcl/edit.tcl`). The
tests in `tests/blocks/` prove that the named row or check fails on the fault and passes without it:
detector capacitor ×0.3 → `hold_gate`; clamp width ×0.4 → `clamped_voltage`; up-diode removed →
`pad_pos` (down-diode → `pad_neg`); DUP's junctions (all 25 fingers) erased from the layout → LVS device count and
`pad_pos` on the faulted layout's extracted netlist; mis-sized FET or resistor → LVS property error;
gate shorted to VSS, VDD strap cut → LVS; met1 at 0.1 µm → DRC `met1.2`.

## Packages

laygo2 is pinned at 0.6.9 (the version whose Magic export was verified here). Nothing named in the
brief was missing from PyPI.

## Layout of the repository

`design/` circuits · `specs/` spec tables · `benches/` bench templates ·
`src/nazap/` the kit · `faults/` planted faults · `tests/` (`unit/`, `blocks/`,
`cases/` own inputs, `fixtures/` taken from elsewhere) · `docs/` hand analyses
· `datasheets/` generated, committed · `build/` everything made by `make`.
