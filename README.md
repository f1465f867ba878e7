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

Needs on PATH: `ngspice` (45), and for sign-off `magic` and `netgen`; `PDK_ROOT`
pointing at a folder holding `sky130A` (default `/opt/pdk` in CI). `make bench`
measures the kit's speed (see `docs/benchmarks.md` once written).

## Blocks

| block | what | spec | datasheet |
|---|---|---|---|
| `esd_clamp_1v8` | RC-triggered VDD-to-VSS power clamp, 1.8 V | `specs/esd_clamp_1v8.yaml` | `datasheets/esd_clamp_1v8.md` |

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

## Planted faults

`faults/netlist.py` applies a fault to a copy of a netlist (`cap_scale`,
`width_scale`, `remove`); the tests in `tests/blocks/` prove that the named row
fails on the fault and passes without it.

## Layout of the repository

`design/` circuits · `specs/` spec tables · `benches/` bench templates ·
`src/nazap/` the kit · `faults/` planted faults · `tests/` (`unit/`, `blocks/`,
`cases/` own inputs, `fixtures/` taken from elsewhere) · `docs/` hand analyses
· `datasheets/` generated, committed · `build/` everything made by `make`.
