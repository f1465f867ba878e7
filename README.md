# nazap

A Python kit (ngspice, numpy, scipy, jinja2; SKY130 from `$PDK_ROOT`) that takes
pad-protection designs through benches, PVT corners, Monte Carlo, yield and a
generated datasheet.

## Two commands

```sh
make all    # installs a venv under build/, runs every bench of every block over all corners
            # and Monte Carlo, and writes the datasheets (datasheets/<block>.md, build/datasheets/*.html)
make test   # what CI runs: the short-form check of every block on every view (each row at
            # typical and two extreme corners at least, 20-run Monte Carlo), the independent
            # checks of every block's figures, then the pytest suite;
            # non-zero exit on any failing row or test
```

Needs on PATH: `ngspice` (45), and for sign-off `magic`, `netgen` and (second opinion) `klayout`;
`PDK_ROOT` pointing at a folder holding `sky130A` (default `/opt/pdk` in CI). Python packages come
from PyPI into `build/venv` (numpy, scipy, jinja2, pyyaml, matplotlib, laygo2 0.6.9, tqdm, markdown, pytest).

`make test` runs, in order: the short-form check of every block on the schematic view and, after the sign-off
of the laid-out blocks, on their extracted views, from one run queue on every core; the SCR comparison; then the
independent checks of every block's figures (below, one pytest per file side by side); then the rest of the
pytest suite (kit units, the RC example block, failing and timed-out runs, cache, CLI errors, the clamp's planted
faults, Monte Carlo seeds, the layout sign-off of the blocks and their planted layout faults, the diode-removal
faults, the SCR fit), whose unfaulted runs find the short form's in the run cache. All three always run; any
failing fails `make test`. The short form (`src/nazap/short_form.py`) runs every row with a
bench on every view, at the typical corner and at least two extreme corners of the row's own corner set (all of
them where the set has fewer, as the source-resistance rows held at the leakage-worst corners only), each Monte
Carlo row with 20 fixed-seed runs at one of its corners at least; the costly rows at their argued worst corners
among them. To those it adds, per row and view, every corner where the committed datasheet records the row worst,
failing or without a result over the 63 corners: each datasheet's "Worst corners" table names, for each row with a
bench and each view, the corner of its figure nearest each limit (the highest for a maximum, the lowest for a
minimum, over every run for a Monte Carlo row) and the corners where it fails or has no result. A row measuring the
same figure of the same bench as another runs at the other's corners too (one run serves both: `clamped_voltage_target`
at fs/125 °C with `clamped_voltage`). A Monte Carlo row runs the spec's count of runs (the datasheet's own, the seeds
not depending on the count) where the datasheet records it failing, since the failing run may lie past CI's 20. So a
row that fails at a corner outside the argued lists prints its `FAIL (listed unmet: …)` in CI, and a row once met
there fails CI when missed there again. A recorded corner CI does not run is named in `short_form.NOT_HELD` with the
unmet entry that argues it, and the row's CI line reads `not held at <corners> (listed unmet: <entry>)` instead of
PASS; today one entry: esd_clamp_3v3's extracted 6.6 V overshoot rows at the five −40 °C corners where the run stalls into its 900 s limit (no figure; `esd-clamp-3v3-extracted-all-corners`). The added corners cost about 31 CPU-min at the 63-corner runs' own times (the failing corners of esd_clamp_1v8's `powered_hbm_peak`, 28 on the extracted view, the most); on a clean clone `.ci/run` went from 27.6 min (88 CPU-min) to 34.1 min (145 CPU-min) on 8 cores. A bench too costly for that runs a shorter form in CI (`SHORT_BENCH`: fewer copies or
sweep segments, a part of the spec's; the datasheets and `make all` run the spec's bench), never fewer corners. A
short form whose corners fall short of that rule, that leaves out a recorded corner NOT_HELD does not name, or whose
datasheet records no worst corners for a row, exits 1 before it simulates anything (`short_form.short_of_rule`, held
by `tests/unit/test_short_form.py`; issue 51's case, `tests/unit/test_shared_case_ci_failing_corner.py`). `make all` adds every corner (63) on both views, the datasheets, the independent checks and the slow tests (the detector
capacitor's fault threshold over all corners).
`make bench` measures the kit against bare ngspice and writes [docs/benchmarks.md](docs/benchmarks.md): overhead,
scaling, Monte Carlo, cache, the schematic against the extracted view per bench (with the figure deltas
against the unaccelerated run), `make test` on two cores, nazap side by side with CACE on the clamp's leakage and
TLP benches (CACE 2.13 installed from PyPI into `build/bench/cace-venv` only; its project is written under
`build/bench/cace/`), the whole `make all` workload from one run queue (wall time, parallel efficiency, a
no-change re-run) and the dask executor against the local runner. It takes about as long as `make all` plus
`make test`; `NAZAP_BENCH_REUSE=1 make bench` takes the costly sections from their last saved measurement, and
each can be measured alone: `python -m nazap.benchmark_cace`, `python -m nazap.benchmark_all workload|dask`.

`JOBS=N` sets the number of parallel ngspice processes (default: all cores), e.g. `make test JOBS=2`.
Both commands print one line per finished run with the time elapsed and an estimate of the time left
(tqdm's), e.g. `[41/42, 00:26 elapsed, 00:00 left] esd_clamp_1v8 schematic clamp_leakage/tt_27C_nom_mc40s1: ok (1.22 s)`.
`make test` ends by printing the [list of unmet figures](#unmet-figures-and-the-release-gate), pass or fail.

Run times measured so far (wall clock, fresh clone):

| command | 2 cores | 8 cores |
|---|---|---|
| `make test` | 35.2 min (2026-12-16, seven blocks; pytest 19.9 min, sign-off and short forms 15.3 min) — over its 30 min budget, on the unmet list; not re-measured since every row runs at three corners (issue 38: about 177 CPU-min of short-form runs, over an hour on 2 cores) | 34.0 min (2026-12-19, `.ci/run` on a clean clone of issue 52's change as submitted, 145 CPU-min on 8 cores, a quiet machine: the short-form run queue 12.6 min (650 runs), the independent checks 4.2 min (nine files side by side), the rest of pytest 14.7 min (626 tests)); 41.2 min earlier that day (`.ci/run` on a clean clone of issue 52's change with the run folders of its own, 160 CPU-min on 8 cores, a quiet machine: the short-form run queue 14.3 min (650 runs), the independent checks 4.5 min, the rest of pytest 19.8 min (626 tests)); 56.1 min (2026-12-18, `.ci/run` on a clean clone of issue 52's change, 212 CPU-min on 8 cores, its first 20 min beside another CI run: the short-form run queue 20.9 min (650 runs), the independent checks 5.6 min (nine files side by side; the ADC ones 1.2-5.6 min), the rest of pytest 26.7 min (624 tests; the ADC bench-break copies among them)); 34.1 min (2026-12-18, `.ci/run` on a clean clone of issue 51's change, 145 CPU-min: every row also at its recorded worst and failing corners, 607 tests); 27.5 min (2026-12-18, `.ci/run` on a clean clone of issue 41's change, 91 CPU-min on a quiet machine: the short-form run queue 9.3 min, the rest of pytest 12.4 min, 431 tests); 45.0 min earlier that day (181 CPU-min: sign-off and short form 18.5 min, the independent checks 5.1 min (five files side by side; the longest, esd_clamp_1v8, 5.1 min), the rest of pytest 17.7 min); 53.1 min the day before on a busier machine |
| `make all` | not yet measured | the characterization alone: 53.4 min on 6 workers of a shared 8-core machine (1,374 runs, 18,406 s of run time; before the 3.3 V blocks and pipeline_adc), docs/benchmarks.md §10 |

The committed datasheets (`datasheets/<block>.md`) are all-corner: `make datasheets` writes them with
`--corners all` (63 corners, both views where a layout exists). Each records the SHA-256 of the files it was made
from (the spec, the block's netlist, its benches' templates with what they include, the neighbours' netlists
those templates include from `design/`, and the kit's post-processing modules where a bench has one;
`nazap.datasheet.provenance`; not the model layer, the layout generators or the sign-off). `make test` holds every committed datasheet
against the tree (`tests/unit/test_committed_datasheets.py`, by hand `build/venv/bin/python -m nazap.datasheet.verify`):
it fails when the recorded hash differs from the files as they stand, when a row of the spec is missing or is not
the spec's (parameter, limit with `<` for strict rows, brief's figure, source), when a laid-out block lacks its
extracted columns or the header another corner set than all, and when a verdict is not one the check gives for that
row (a row naming an unmet entry fails as `FAIL (unmet: <id>)`) or disagrees with the figures printed beside it.
It also reads every figure it prints, and refuses one that is not a figure in its row's unit (naming the row and the
column) or that disagrees with the others as the generator derives them (`nazap.datasheet.figures`): min ≤ typ ≤ max
on each view, the margin from the min or max to the limit, Δ ext − sch, the yield column against the Monte Carlo
table, and in that table each 95 % bound from its runs and yield, each mean and worst within the row's min and max
(the worst the row's max or min where it has one limit), the typical corner's mean as the row's typ, and each Cpk
from its mean and σ. So a spec, netlist or bench changed without `make datasheets` breaks CI.

The figures themselves come from the all-corner runs of `make datasheets`, which CI does not repeat; CI's short
form holds them against its own runs instead (`nazap.datasheet.against_runs`, called by `nazap.short_form`): every
figure it measures on a view must lie within the datasheet's min and max of that view, and at the typical corner be
its typ, within the four printed digits; each of its 20 Monte Carlo runs (the first 20 of the datasheet's, the seeds
not depending on the count) within min and max. `check-short` exits 1 on a disagreement, naming the datasheet, the
row, the view, the corner and both figures (`tests/unit/test_datasheet_against_runs.py`; issue 50's case,
`tests/unit/test_shared_case_datasheet_figures.py`). At each corner the "Worst corners" table names and CI runs,
the figure CI measures must be the one recorded as the row's lowest or highest, a corner recorded failing must fail
and one recorded without a result must give none (a Monte Carlo row: one of its runs at a corner recorded failing
fails). So a datasheet left behind by a change its hash leaves out (the model layer, the layout generators, the
sign-off and extraction) fails CI wherever that change moves a figure at a corner CI runs, the row's worst corner
among them. What is not held: a change that moves figures only at corners CI does not run (those neither worst nor
failing) and makes no other corner worse than the recorded worst; the Monte Carlo mean, σ and Cpk beyond their
agreement with each other, and a Monte Carlo row's worst run past CI's 20 at a corner where it passes; the corners
`NOT_HELD` names; and the rows whose bench CI runs in a shorter form (`SHORT_BENCH`: the source-resistance sweeps
and pipeline_adc's protected sweep), which CI runs at their recorded corners but holds by the text check alone. A datasheet over fewer corners
(`nazap datasheet BLOCK --corners typical`) goes to `build/datasheets/partial/` unless `--out` says
otherwise, and its section "Not in this datasheet" lists what it lacks (corners, Monte Carlo corners,
extracted view, sign-off) and why. The HTML page (`build/datasheets/<block>.html`) is rendered from
the Markdown by the `markdown` library; its plots are copied beside it (`build/datasheets/<block>/`)
and linked by relative path, so the folder can be moved or archived whole. Monte Carlo histograms show
one panel per corner on a linear axis around the runs, in SI-prefixed units, with each limit as a red
line, or as an arrow with its value when it lies far off the axis.

## Blocks

| block | what | spec | datasheet |
|---|---|---|---|
| `esd_clamp_1v8` | RC-triggered VDD-to-VSS power clamp, 1.8 V; laid out and signed off | `specs/esd_clamp_1v8.yaml` | `datasheets/esd_clamp_1v8.md` |
| `esd_in_1v8` | dual-diode input protection of the ADC's analog input; laid out and signed off | `specs/esd_in_1v8.yaml` | `datasheets/esd_in_1v8.md` |
| `esd_clamp_3v3` | RC-triggered VDD3-to-VSS power clamp, 3.3 V, on g5v0d10v5 devices; laid out and signed off | `specs/esd_clamp_3v3.yaml` | `datasheets/esd_clamp_3v3.md` |
| `esd_in_3v3` | dual-diode protection of a 3.3 V analog input (05v5 diodes) on `esd_clamp_3v3`; laid out and signed off | `specs/esd_in_3v3.yaml` | `datasheets/esd_in_3v3.md` |
| `flash_adc3` | 3-bit flash ADC, 50 MS/s, 0.3–0.9 V: the neighbour under test | `specs/flash_adc3.yaml` | `datasheets/flash_adc3.md` |
| `slope_adc` | 8-bit single-slope ADC, 100 kS/s, 0.25–0.75 V, behind esd_in_1v8: the protection's leakage through R_S | `specs/slope_adc.yaml` | `datasheets/slope_adc.md` |
| `pipeline_adc` | 8-bit pipeline ADC (six 1.5-bit stages, 2-bit flash), 20 MS/s, 0.6–1.2 V, behind esd_in_1v8: ENOB against source resistance and input frequency | `specs/pipeline_adc.yaml` | `datasheets/pipeline_adc.md` |
| `scr_stack` | behavioural stacked-SCR option, compared only (`models/scr/`) | `specs/scr_stack.yaml` | `datasheets/scr_stack.md` |

Hand analyses are in `docs/`.

## Command line

```sh
build/venv/bin/nazap run esd_clamp_1v8                 # run the benches, print the table
build/venv/bin/nazap check esd_clamp_1v8 --corners all # exit 1 and name failing rows/corners
build/venv/bin/nazap datasheet esd_clamp_1v8 --corners all
build/venv/bin/nazap check esd_clamp_1v8 --rows leakage,leakage_mc   # only these rows (and their runs)
build/venv/bin/nazap check esd_clamp_1v8 esd_in_1v8 esd_clamp_1v8:extracted --corners all
                                                        # several blocks and views from one run queue
build/venv/bin/nazap unmet                              # the list of unmet figures
```

`run` and `check` take several blocks, each as `BLOCK` (the `--view` option's view) or `BLOCK:VIEW`; their runs
share one queue, longest first (by the time each run folder's last run took), so no worker idles while another
block still has runs queued. `make characterize` and `make check-short` call it this way.

Options (each command, `--help`): `--corners typical|extreme|all|name,name`,
`--view schematic|extracted`, `--mc-runs N`, `--seed N`, `--jobs N`,
`--no-cache`, `--design PATH` (test a copy of the netlist, e.g. with a planted
fault), `--rows id,id` (run and check only these rows of the spec), `-q` (no progress lines),
`--executor local|dask` and `--scheduler ADDRESS` (below).
Exit codes: 0 pass, 1 a row fails (`check`), 2 bad input (the message names the file, the line and
the key, or the option). Bad input includes a spec mistake (below), `--mc-runs` or `--jobs` below 1,
an unknown corner, and a missing product checked once before any simulation: ngspice, the PDK
(`PDK_ROOT` unset, wrong or empty), a netlist that does not define the block's subckt, or
`--view extracted` before `make signoff`.

Every run keeps its rendered deck and log under
`build/runs/<block>/<view>/<bench>/<corner>/` (a Monte Carlo chunk: `<corner>_mc<runs>s<seed>`;
a `--design` copy: `build/runs/<block>@<hash>/...`); each deck runs alone with
`cd` there and `ngspice -b deck.spice`. A bench that writes waveforms leaves them in `out.raw`
(binary) in the same folder; to plot one:

```python
from nazap.ngspice import read_raw
import matplotlib.pyplot as plt
d = read_raw("build/runs/esd_clamp_1v8/schematic/clamp_turn_on/tt_27C_nom/out.raw")
plt.plot(d["time"] * 1e9, d["v(vdd)"]); plt.xlabel("time (ns)"); plt.ylabel("V(VDD) (V)"); plt.show()
```

(`print(list(d))` lists the vectors; or open the file in ngspice: `load out.raw`, `plot v(vdd)`.)
A run whose deck, netlist and model files are unchanged is taken from its `result.json` (the key holds the deck's
text and every file it includes, the project's and build folder's paths written as placeholders, so a copy of the
project seeded with these results finds them; `nazap.runner.hash_included`). Two nazap
processes may run in one checkout at once: each run folder is locked while a run renders, simulates
and reads it, `result.json` is written atomically (temporary file and rename), and an unreadable or
truncated `result.json` is a cache miss (the run is simulated again).

## Running on a cluster (dask.distributed)

Every run is independent, so a full characterization spreads over a cluster. nazap starts no server: point it
at a running dask scheduler and its workers.

```sh
# on the cluster (each worker host sees this checkout at the same path, with the venv, ngspice and the PDK):
dask scheduler --port 8786                      # one host
dask worker tcp://HOST:8786 --nthreads 8        # each worker host: one ngspice per thread
# here:
build/venv/bin/nazap check esd_clamp_1v8 --corners all --executor dask --scheduler tcp://HOST:8786
make characterize EXECUTOR=dask SCHEDULER=tcp://HOST:8786
```

The cache, the run folders and their logs are the same as with the local runner (`src/nazap/executor.py`), so
the checkout's `build/` must be on a file system every worker writes to. A worker that dies loses only the run
it held: the scheduler gives that run to another worker, and a run's ngspice dies with the worker that started
it (`setpriv --pdeathsig`), so it never writes into a folder that another worker is re-running.
`tests/unit/test_dask_executor.py` checks both on a two-worker `LocalCluster` on the loopback address: the
same figures as the local runner, and a worker killed in the middle of a run. `distributed` comes with the
test extra (`pip install -e '.[test]'`, or `'.[dask]'` alone).

## Corners

One list, in `src/nazap/corners.py`: process tt/ss/ff/sf/fs and R/C hh/ll, at
−40/27/125 °C and supply ×0.9/1.0/1.1. Named sets: `typical` (`tt_27C_nom`),
`extreme` (typical, slow-cold-low `ss_m40C_low`, fast-hot-high `ff_125C_high`,
and `hh_27C_nom`, `ll_27C_nom`), `leakage_worst` (`ff_125C_low`, `ff_125C_high`: fast diodes at
125 °C, both supply ends), `source_sweep` (those and `ss_m40C_low`), `extreme_leakage` (extreme plus
`ff_125C_low`: the short form `make test` runs for `esd_in_1v8` and `flash_adc3`, whose
source-resistance rows hold at the leakage-worst corners), `all` (63 corners). A bench declares which
axes it depends on; the others are held at typical so no run is repeated.
One-section model libraries are built from the PDK under `build/models/`, with the model-layer
corrections named in their first line: the diodes' series resistance is set to 0
(`nazap.pdk.diode_rs_corrected`; the PDK's ≈ 1e-12 Ω broke KCL at DC, docs/esd_in_1v8_hand_analysis.md §4).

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
A second correction (`body_r_per_finger`): every SKY130 FET card fixes the BSIM4 body network
(`rbodymod = 1`, rbdb = rbsb = rbpb = rbps = rbpd = 50 Ω) per instance, not per finger, so a schematic FET
of nf fingers carries one finger's network for its whole width, while the extracted view (one instance per
finger) carries nf of them. The corrected copy of `models_fet.spice` gives each FET subckt's M line
rb* = {50/nf}. It matters where substrate current flows: the 2000 µm clamp at 3.3 V and 2–3 A drew ≈ 7 %
too much current and stalled ngspice (hand analysis §8). `tests/unit/test_pdk_body_r.py` checks that a
200-finger FET equals 200 one-finger FETs with the correction (and exceeds them by > 2 % without).
Monte Carlo uses `<section>_mm` (per-instance mismatch) unless a bench names `mc_section: mc` (the
PDK's global process variation: poly and active CD, junction capacitances; no global Vth of the
1.8 V FETs, which the process corners cover) or `mc_section: mc_mm` (nazap's derived section: `mc` with the
per-instance mismatch switched on too, `nazap.pdk.DERIVED_SECTIONS`; the PDK has no section drawing both, and its
global variation is centred on tt, so it cannot be combined with a process corner).

A DC operating point that ngspice reached only through its transient-op fallback ("Transient op started", after
gmin and source stepping failed) is an error in a deck without a transient (`nazap.runner.dc_fallback`): such a
state need not satisfy Kirchhoff's law (a clamp draft read 103.6 µA, or −156.9 µA, of "leakage" where the true value
is 20 pA; `tests/unit/test_dc_fallback.py`).

## Spec tables

One YAML per block under `specs/`: the contract. Top-level keys: `block`,
`subckt`, `pins`, `design` (schematic netlist), `vdd_nominal_V`, `references`
(figures compared, never pass marks), `benches` (name → `template`,
`depends_on`, `params`, `waveforms`, `timeout_s`, `post`, `mc_chunk`) and `rows`. `mc_chunk: N` splits a
Monte Carlo row's runs at a corner over processes of at most N runs each, so a costly Monte Carlo spreads over the
workers; each run keeps its seed, so the figures do not depend on the split. Each row:

| key | meaning |
|---|---|
| `id`, `parameter` | short name and what it is |
| `bench`, `measure` | the bench and the `NAZAP <measure> <value>` figure it prints; a row without a bench measures a layout figure (`measure: area_um2`), held by the sign-off |
| `unit` | SI unit (required; V, A, s, F, Ω, Hz, LSB, V/V, µm², 1 ...) |
| `min`, `typ`, `max` | limits (at least one, unless `report_only: true`); a value at a limit passes |
| `strict` | `true`: the limits exclude their value (the brief's "below 1 µA": 1 µA exactly fails; printed `<`) |
| `brief` | the brief's figure, printed beside the limit |
| `source` | brief, a reference file name, or the hand analysis |
| `corners` | corner set the row holds over (default `all`) |
| `montecarlo` | `{runs, seed, corners}`: the row holds for every run |
| `revision` | `{old, new, analysis}`: one revision only, pointing at the written analysis |
| `note` | free text |
| `unmet` | id of the `docs/unmet.yaml` entry this row is known to miss (a row may be left out of a check only so) |
| `unmet_view` | `schematic` or `extracted`: the one view the entry covers (default both) |

Each row's verdict: PASS; FAIL (a measured figure past a limit); NO RESULT (a run that errored, was not run,
or printed no figure or NaN at some corner, listed with its corners). `nazap check` exits 1 on FAIL and on NO
RESULT. A row is held at each corner it holds over on its own: one corner just past a limit fails the row while the
others pass, and one corner without a figure makes it NO RESULT, and the report names that corner alone. The unmet
list excuses only a measured miss: a listed row with no result still exits 1, and a listed row
that passes at every corner it holds over is reported as met, so that its entry goes. A reported row
(`report_only`) has no limit, but it has a result or it fails.

The verdict is tested just inside and just past each limit (`tests/unit/test_row_gate.py`), first on
synthetic figures:
- at the typical corner, for each limit kind;
- over the five corners of `extreme`, with each corner in turn alone just past either side of each limit kind
  (max, min, two-sided, strict), or alone without a figure (a run error, no figure, NaN, not run), on limit, reported,
  listed-unmet and Monte Carlo rows.

Then on real ngspice runs:
- `tests/unit/test_corner_verdict_runs.py` runs an RC whose τ rises with temperature
  (`tests/cases/rc_corners/`):
  - a limit one part in 10⁹ past its hot or cold corner's figure fails that corner alone, and one part in 10⁹
    inside passes;
  - a strict limit at the figure fails, and an inclusive one passes;
  - each corner in turn gives no figure in five ways (a silent run, a run that exits with an error after printing
    its figure, another figure only, a measurement that finds nothing, a figure that is not finite), and each is
    NO RESULT there alone;
  - a Monte Carlo row with its slow-cold or fast-hot extreme run just past a limit fails that corner alone.
- `tests/unit/test_shared_case_corner_one_fails.py` runs `nazap check <spec>.yaml --corners extreme` on each spec of
  `../shared/cases/c-corner-one-fails/`. The exit code and the corners named are held against the case README's
  table, and each corner's figure against the planted τ(T). `tests/cases/brief_limits.yaml` holds every row's limit, strictness, corners
and Monte Carlo runs with its source (the brief, an issue, a hand-analysis section), and the corner
definitions, sets and R/C pairs; `tests/unit/test_brief_limits.py` fails when a spec eases a limit, drops a
row, a corner or a Monte Carlo corner, shortens a Monte Carlo, or adds a row without a line there.

Top-level `kind` says what the block is: `characterized` (the default: its rows are held against their
limits) or `compared` (a model compared only, never a pass mark; `runner: module:function` names the
code that runs the comparison, e.g. `scr_stack`'s `nazap.scr:run_scr_stack`). A new compared-only model
needs a spec and its runner, no change to the command line.

The loader is strict: a key given twice in one mapping (`max:` twice, `revision:` twice), a key it
does not know (`maxx:`), `min` above `max`, a limit written as a quoted string (`"1e-6"`) and an unknown
corner are refused with exit 2, naming the file, the line and the key. Numbers follow YAML 1.2
(`1e-6` and `157.6e3` are numbers).

Paths in a spec (`design`, bench `template`, a revision's `analysis`) resolve against the project
root for a spec under `specs/`, and against the spec file's own folder for a spec given by path
(`nazap check path/to/my_block.yaml`), so a block can live in a folder of its own.
## Benches

`benches/<bench>.spice.j2`: ngspice decks with a `.control` section, rendered
by jinja2 with `model_lib`, `dut`, `subckt`, `temp_C`, `vdd_V`, `mc_runs`,
`mc_seed`, and the bench's `params`. A bench prints each figure as
`NAZAP name value` (Monte Carlo: `NAZAP_MC run name value`, one ngspice process
per chunk with `setseed` + `mc_source`).

Monte Carlo seeds: the chunk of a row at one corner starts at a seed derived from a hash of the
block, bench and corner plus the user's seed (`--seed`, or the row's `montecarlo.seed`), in steps of
1024 (more than the 1000 runs a chunk may hold) and below 1,000,000 (ngspice's `echo` of a larger seed
is rounded, which would give every run the same sample); the bench adds the run index. Two seeds
therefore share no sample, one seed repeats bit for bit, and a Monte Carlo row fails when a chunk
returns fewer runs than asked (the message names the corner and the count). The min/typ/max of a
Monte Carlo row are over every run of every corner it holds over, typ the mean at the typical corner.

### Independent checks

`tests/independent/` holds a second measurement of every reported row of every characterized block, the
protection blocks and the ADC blocks alike (`tests/unit/test_independent_coverage.py` fails when a row with a bench
has none): plain ngspice decks (`tests/independent/decks/`, no jinja, nothing shared with `benches/`, their own
stimulus and method: a TLP current pulse against the 50 Ω source, an operating point against the end of a slow
transient, AC against a triangle; for the ADCs a comparator threshold bisected decision by decision, transitions
from held inputs, a sine fitted by least squares against the kit's FFT, the protection's leakage from operating
points against the kit's conversions behind each source resistance), run by `tests/independent/harness.py` at the
typical corner and an argued extreme corner (one corner where a deck is costly, argued in the file), and compared
with the kit's figure at the same corner within a tolerance that catches a factor of 2, a swapped sign or edge and
min reported for max. A Monte Carlo row is compared run by run on the kit's own draws (the same seeds,
`harness.run_mc_deck`), and its worst and σ with them. `tests/independent/test_mutations.py` and each file plant
those faults in a kit figure, a bench copy and a datasheet column and show the check fails on each. `make test`
runs them after the short form, one pytest per file side by side (`make independent-checks`, JOBS at a time; a deck
runs in a folder no other process uses while it lives, `harness.own_folder`): the
kit's figures they compare are the short form's (CI's form of each bench, found in its run cache), so a bench that
applies the wrong stimulus or reads the wrong figure fails CI. A bench that reports the worst member of a set (the
glitch set, the power-up ramps) is also held by a planted fault under which part of the set latches and part
releases, with the set in both orders (`tests/blocks/test_clamp.py` `test_the_worst_member_of_a_set_is_reported`):
the smallest, the first or the last member kept for the largest fails.
`tests/unit/test_shared_case_bench_breaks.py` applies each patch of `../shared/cases/c-bench-breaks/`,
`../shared/cases/c-adc-bench-breaks/` and `tests/cases/bench_breaks/` (deliberate bench bugs: half the supply, the
smallest, first or last member of a set, a slower edge, a comparator offset reported at half its value, an opamp's
UGF read at a gain of 2, a settling error's smaller step kept, a threshold's sense swapped) to a copy
of the project and shows the checks of the benches it touches fail there, naming the row, and pass on an unpatched
copy. The copy starts from the checkout's kept runs (the kit's `result.json` and the independent decks' runs, kept by
what they simulate under `build/independent/cache/`): only the runs the patch changes are simulated again, a patch
that touches more than benches, netlists, independent decks or datasheets starts from none, and a patched copy's
check stops at its first failure. Where a figure cannot show a factor of 2 the file says so and holds what it can: a figure near 0 (slope_adc's
offset at fs/125 °C/1.62 V, pipeline_adc's ENOB losses at ff/125 °C) is held to an absolute bound and its factor of
2 at the typical corner; flash_adc3's hysteresis, about one 1 mV ramp step, is held run by run to the range the
kit's ramp can read from the independent thresholds and on the mean over the runs, where a doubling or the other
sense shows and a halving does not; pipeline_adc's `enob_loss_1k_protected`
at ss/−40 °C is one 32-sample record's loss, which spreads with σ 0.24 bit over the record's quantiser offsets, and is
held within 2σ of the input network's mean loss (a sign is caught, a factor of 2 is not); pipeline_adc's
`gain_error_stage` at ff/125 °C reads 27 % high (the stage ramp's first level past each decision meets stage 2's
unsettled residue) and is held to that band; flash_adc3's `dnl_mc` below 0.07 LSB and `inl_at_100k` halved lie within
their bounds. The independent checks found wrong results: slope_adc's code test sampled inputs 16 codes apart and
reported DNL ≈ 0.01–0.06 LSB where the first codes are 0.3–0.75 LSB wide (DNL up to 0.72 LSB); the bench now
converts the first codes every 0.1 LSB, and DNL and code errors (two at the sf corners) fail there as designed
(`slope-adc-first-codes`, docs/slope_adc_analysis.md §4). flash_adc3's comparator-offset bench ran at reltol 1e-3 and
0.4 ns steps: its 2–13 mV of hysteresis were numerics (0.05–2 mV converged) and single offsets moved by up to
3.7 mV; its servo's first step was decided on the previous transition's code and reached only 0.126 LSB below its
start, clamping `dnl_mc` and `inl_mc` (docs/flash_adc3_analysis.md §4, §8). The sine tests' SNDR counted the Nyquist
bin's noise twice (0.3 dB at flash_adc3's ff/125 °C). All three benches are mended and the datasheets regenerated.

## Adding your own block

`tests/cases/rc_lowpass/` is the worked example (an RC low-pass the kit's own tests run):

- `rc_lowpass.spice`: the circuit, one `.subckt` (its name is the spec's `subckt`; the ports are the
  spec's `pins`, in order).
- `rc_step.spice.j2`: the bench. It starts with `{% include "_header.spice.j2" %}` (found in
  `benches/`), which writes the title, `.include {{ model_lib }}` (the corner's one-section model
  library), `.include {{ dut }}` (the netlist of the view under test) and `.temp {{ temp_C }}`. The
  bench instantiates `X1 ... {{ subckt }}`, drives it from ideal sources (benches only) and prints each
  figure in its `.control` section as `echo NAZAP <measure> $&<vector>`: `NAZAP tau_s 1.0e-06`.
  Template variables: `block`, `subckt`, `bench`, `corner` (e.g. `tt_27C_nom`), `section` (model
  section), `model_lib`, `dut`, `view`, `temp_C`, `vdd_V` (the corner's supply), `vdd_nominal_V`,
  `mc_runs` (0 outside Monte Carlo), `mc_seed` (the chunk's first seed), `raw` (`out.raw`: `write
  {{ raw }} ...` keeps waveforms), `design_dir`, `instances_of(name)` (a schematic device's
  instances on this view: itself, or its fingers `<name>_F0…` on the extracted view), and every key
  of the bench's `params`. An undefined variable is an error.
- `rc_lowpass.yaml`: the spec (keys above): `design: rc_lowpass.spice` and `template: rc_step.spice.j2`
  resolve against the YAML's folder because the spec is given by path. `depends_on: [section]` says the
  bench does not depend on temperature or supply, so those corners are not re-run.
- Run it: `build/venv/bin/nazap check tests/cases/rc_lowpass/rc_lowpass.yaml --corners all`. For a
  product block, put the spec in `specs/<block>.yaml` (paths then from the project root), the
  netlist in `design/<block>/` and the bench in `benches/`, and add the block to `BLOCKS` in the Makefile.
- `tests/cases/mc_nfet/` is the Monte Carlo example (a `montecarlo` row and the `setseed` loop).

## Unmet figures and the release gate

`docs/unmet.yaml` is the one list of figures not yet met and of what is not yet built: a spec row that
fails or cannot yet be measured truly, a row without a bench, a test or Monte Carlo corner CI leaves out,
a benchmark target not reached, a figure known to be unverified. Each entry: `id`, `figure`, `target`,
`measured` (the best figure so far, and where), `planned`, `analysis` (`docs/<file>.md §N`, the section
that says why, or `none yet`), `attempts` (each `{tried, figure}`), `issue`. `nazap unmet` (and
`make unmet`) prints it; `make test` prints it at its end. `make release` (`nazap release`: release notes
from the datasheets under `build/release/`, then a git tag) refuses, printing the list, while any entry
lacks an analysis or three recorded attempts (`nazap release` exits 1); an entry that has both is out of
reach for the release and is printed, and written into the notes, with its best figure. The list is always
`docs/unmet.yaml` (no variable names another). Nothing else is skipped: a test may skip only through
`tests/conftest.py`'s `unmet_skip("<id>")`, be left out of CI (marked slow) only through
`unmet_slow("<id>")`, a spec row may be left out only with `unmet: <id>`, and a Monte Carlo corner
CI's short form leaves out only through `MC_DEFERRED` in `src/nazap/short_form.py` with an
entry's id (a row is never left out of it); `tests/unit/test_unmet.py` and `tests/unit/test_short_form.py` enforce these. A test that needs ngspice, Magic/netgen or the PDK fails with
a message naming what is missing (it is never skipped).

## Layout and sign-off

`make signoff` (part of `make all` and `make test`) generates the layouts of `esd_clamp_1v8`,
`esd_in_1v8`, `esd_clamp_3v3` and `esd_in_3v3` and signs them off (the 3.3 V blocks are drawn by the 1.8 V
blocks' generators with their own plan: block name, supply pin VDD3, array; Magic's generators draw the
thick-oxide g5v0d10v5 primitives in its mv* layers, hvi in GDS, checked by both DRC decks):

- primitives from Magic's parametric generators with nazap's parameters (`signoff/tcl/prims.tcl`),
  read back as laygo2 templates (`src/nazap/layout/primitives.py`: MOSFETs, resistors, MIM
  capacitor, diodes with their rings);
- nazap's own laygo2 technology for SKY130 (`src/nazap/layout/tech/sky130.py`: via templates,
  placement grid, a routing grid for each cell's channel); one generator per block
  (`src/nazap/layout/cells/<block>.py`) places, straps and routes, and laygo2 exports Magic
  Tcl; Magic assembles, flattens and writes GDS (`signoff/tcl/assemble.tcl`). No klayout.db is used;
  each generator also gives the cell's port order (its summary's `ports`: the supply then VSS for the clamps,
  PAD CORE supply VSS for the input protection); assemble.tcl numbers Magic's ports in that order (laygo2 numbers
  them alphabetically) and the build fails unless the flat cell reads back exactly that list;
- Magic `drc(full)` over the whole block (`signoff/tcl/drc.tcl`), KLayout's `sky130A_mr.drc`
  (feol, beol, offgrid) as a second opinion, netgen LVS with the PDK setup (report parsed: netgen
  always exits 0), KLayout LVS (the PDK's `sky130.lvs` through its `run_lvs.py` under `$PYTHON_EXE`) as a
  second opinion (`--no-klayout` signs off without the KLayout steps; otherwise a missing KLayout is an error), and R+C extraction (`signoff/tcl/extract_pex.tcl`, Magic `extresist`) that
  becomes the `extracted` view (`--view extracted`). For the input protection the extracted well
  resistance between junctions and taps sized the diodes (`docs/esd_in_1v8_hand_analysis.md` §5).
- the extracted netlist keeps the layout's port order (a layout in another order than the schematic fails LVS,
  below, and its extracted view connects as drawn); it is brought to the schematic's conventions before
  use: a device named as in the schematic where exactly
  one schematic device has its model and nets, its fingers as `<name>_F0`, `<name>_F1`, … where
  the layout draws it as several (benches probe devices by name and sum the fingers), and diode
  `area`/`perim` in µm² and µm (Magic writes them ×1e12 and ×1e6, which ngspice would take literally).
- the extracted view of `esd_in_1v8` runs its pad-stress benches with the rail clamp's schematic
  (the clamp's own extracted view is checked on its own).

- the verdict (`nazap.signoff.signoff_failures`, exit 1 with one `FAIL` line per reason): any Magic or
  KLayout DRC error; netgen LVS with a device-count or net-count mismatch, property errors or pins that do
  not match (the top cell's pin table; pins are part of the match); the top cell's ports in another order in
  the layout's extracted netlist than on the schematic's `.subckt` line, or not compared (netgen pairs pins by
  name and matches a swap; a parent instantiates the cell by position, so the kit compares the two lists
  itself and reports it with netgen's step: "port order differs: layout (VDD VSS), schematic (VSS VDD)");
  KLayout LVS with unmatched nets or
  devices, parameter mismatches (status W) or a schematic pin without its layout partner; and the spec's
  layout rows (the area) past their limit unless the row names an unmet entry. An extracted view that is
  missing, empty or holds no device makes `nazap check BLOCK:extracted` exit 2 naming the block.
- a DRC report that cannot be read is never zero errors: sign-off exits 2 naming it. Magic's log must print
  its count; KLayout's `.lyrdb` (`src/nazap/klayout_drc.py`) must be whole XML, name the top cell asked for,
  hold every rule category that the deck's FEOL, BEOL and OFFGRID sections define (236 here, read from the
  deck itself) and name only those in its items. An empty or cut-short report fails, and so does a run that
  skipped a section. `tests/unit/test_klayout_drc_report.py` holds this on issue 39's case
  (`../shared/cases/c-drc-report-garbled/`), on a real report cut or stripped, and on met1 just past its
  width and spacing rules.
  `tests/unit/test_signoff_gates.py` holds each against real netgen and KLayout reports of mutated
  schematics (`tests/cases/lvs/`, remade by its `make_cases.py`).
- device sizes: netgen holds W and L to the PDK setup's tolerance, 1 % (`tolerance {w 0.01} {l 0.01}` for the
  MOSFETs and the poly resistors); KLayout's `sky130.lvs` sets none and compares them exactly, so with the
  second opinion on, the sign-off fails any size difference KLayout sees (with `--no-klayout`, netgen's 1 %).
- each LVS and DRC gate is held just past its limit on real layouts: `tests/blocks/test_lvs_gate_edges.py`
  signs esd_clamp_1v8, laid out from its unchanged schematic, off against damaged schematics: issue 41's
  case (`../shared/cases/c-lvs-damage/`: ports swapped, the clamp's W and the detector's L +2 %; each fails on
  LVS, the unchanged schematic passes the same way); W and L of the clamp FET and L of the detector at
  ±1.2 % (netgen fails) and ±0.8 % (netgen passes, KLayout fails); every two ports of esd_clamp_1v8 and of
  esd_in_1v8 swapped; a layout generated in another port order. The layout faults (below) draw sizes and met1
  spacing just past their limits, each side, and just inside.

Products: `build/layout/<block>/` (`.mag`, `.gds`, logs) and `build/signoff/<block>/`
(`report.json`, `<block>.pex.spice`). To look at a layout:
`klayout build/layout/esd_in_1v8/esd_in_1v8.gds`, or in that folder
`magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc esd_in_1v8`.

## Planted faults

`faults/netlist.py` applies a fault to a copy of a netlist (`cap_scale`, `width_scale`, `res_scale`, `remove`,
`keeper_rev_b`, `keeper_on_vdd`);
`faults/layout.py` to a copy of the generated layout (`mis_size` of the clamp FET or the detector
resistor, `short_gate_vss`, `open_vdd`, `spacing_cut`, and `remove_diode` of esd_in_1v8; Magic edits in `faults/tcl/edit.tcl`,
which reports how many it applied); `unedited` takes a copy through the same steps with no edit, and each layout
fault test signs it off beside the faulted copies and holds it clean. The
tests in `tests/blocks/` prove, on measured figures (`tests/faultcheck.py`: `measure`, `assert_passes`,
`assert_caught`), that the named row or check fails on the fault and passes without it, on the same rows,
corners and options; a run error never counts as caught (`tests/unit/test_faultcheck.py` plants one):
detector capacitor ×0.3 → `hold_gate`; clamp width ×0.4 → `clamped_voltage`; esd_clamp_1v8's rev B keeper
put back (ungated, from VDD) → `power_up_release` and `release_mc` (it latches at ss/125 °C); its rev C keeper
with its source on VDD instead of the timer → the overshoot droop and release rows (tt/125 °C; the 3.3 V clamp's
keeper ×4 likewise at tt/−40 °C); its timer's capacitor
×0.3 → `hold_gate` (ll); its timer's resistor removed → `powered_hbm_release` (ss/−40 °C); up-diode removed →
`pad_pos` (down-diode → `pad_neg`); DUP's junctions (all 25 fingers) erased from the layout → LVS device count and
`pad_pos` on the faulted layout's extracted netlist; the clamp FET's W or the detector's L drawn 1.2 % larger
or smaller (just past netgen's 1 %) → LVS property error, 0.8 % off → netgen passes;
gate shorted to VSS, VDD strap cut → LVS; met1 at 0.135 µm from another shape (one 5 nm grid step under the
rule's 0.14 µm) → DRC `met1.2`, at 0.14 µm → clean.
The 3.3 V blocks carry the same faults (`tests/blocks/test_clamp_3v3*.py`, `tests/blocks/test_esd_in_3v3.py`):
detector capacitor ×0.3 → `hold_gate`; clamp width ×0.3 → `clamped_voltage`; keeper at half its length →
`power_up_1ms` (the clamp latches at power-up, fs/125 °C); layout mis-size (W −1.2 %: drawn 1.2 % wider, the 28 µm
fingers also break the latch-up rule LU.2), gate short, VDD3 strap cut, spacing cut (0.135 µm); each
primary diode removed (netlist), DUP erased from the layout.
`pipeline_adc`
(`tests/blocks/test_pipeline_adc.py`, edits scoped to one subcircuit): opamp output devices at minimum length →
`opamp_dc_gain`; a quarter of the opamp's current → `opamp_ugf`, `settling`; 100 kΩ in series with the inverting
input's gate → `opamp_pm`; CS 15 % below CF → `dnl_stage`, `inl_stage`, `missing_codes_stage`, `enob_stage` (and, slow, `enob_chain`); a
mismatched comparator pair → `margin_mc`, `comparator_offset_mc`; a mismatched opamp pair → `opamp_offset_mc`.

## Packages

laygo2 is pinned at 0.6.9 (the version whose Magic export was verified here). Nothing named in the
brief was missing from PyPI.

## Layout of the repository

`design/` circuits · `specs/` spec tables · `benches/` bench templates ·
`src/nazap/` the kit · `faults/` planted faults · `tests/` (`unit/`, `blocks/`,
`cases/` own inputs, `fixtures/` taken from elsewhere) · `docs/` hand analyses
· `datasheets/` generated, committed · `build/` everything made by `make`.
