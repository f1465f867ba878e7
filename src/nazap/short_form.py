"""The CI short form of a block's check on one view: each row at the typical corner, at least two extreme corners
and the corners where its committed datasheet records it worst, failing or without result, a short fixed-seed Monte
Carlo, the costly rows at the corners worst for them among those.

The rule (issue 38, the brief's CI check "at typical and at least two extreme corners"): every row with a bench
runs on every view the block has, at the typical corner when the row's own corner set has it and at
EXTREMES_NEEDED of its other corners (all of them when its set has fewer: the source-resistance rows' own set is
the leakage-worst corners and slow-cold, pipeline_adc's protected rows' is ss/-40 °C and ff/125 °C, slope_adc's
protected sweep's ff/125 °C alone); each Monte Carlo row runs its short Monte Carlo at one of its corners at
least, a corner it leaves out named in MC_DEFERRED with its unmet entry. `short_of_rule` holds every group
against it and `main` exits 1, before any simulation, when a row falls short: a cheaper CI is a shorter bench,
never fewer corners or none.

`main` also holds every figure it measures against the committed datasheet of the block and view
(nazap.datasheet.against_runs, issue 50): within its min and max, its typ at the typical corner, each within the
printed digits; a row whose bench runs here in a shorter form (SHORT_BENCH) is left out. A datasheet left behind by
a change its sources' hash does not cover (the model layer, the layout, the extraction) then fails CI, naming the
row, wherever that change moves a figure at a corner CI runs.

A block's rows run at its BASE corner set (`extreme` unless listed); a row listed in COSTLY for the block and
view runs at its listed corners instead. The complement is computed from the spec, so a row added later runs at
the base set unless someone lists it here with an argument. `make all` runs every row at every corner of its
own set and the full Monte Carlo.

To those corners CI adds, per row and view (`ci_corners`, issue 51), every corner the committed datasheet records as
the row's worst, failing or without result over the 63 corners (its 'Worst corners' table,
nazap.datasheet.worst_corners: the corner of the figure nearest each limit), and the corners of every row measuring
the same figure of the same bench (one run serves them). So a row that fails at a corner outside the lists below
prints its FAIL in CI (naming its unmet entry), and a row once met there fails CI when missed there again; and
`against_runs` holds the figure CI measures at each recorded corner to the one recorded, so a record that no longer
holds fails CI too. A recorded corner CI does not run is named in NOT_HELD with the unmet entry that argues it, and
the row's CI line names it instead of PASS; `short_of_rule` refuses a short form that leaves out any other, and a
datasheet that records no worst corners for a row.

Why each entry (figures from the all-corner runs, docs/benchmarks.md §8, and CI-run times on 8 cores):
- esd_in_1v8 and flash_adc3 run at `extreme_leakage` (extreme plus ff/125 °C/low supply): the
  leakage-worst corner is where the protection's leakage costs the ADC most (issue 15).
- esd_clamp_3v3 (both views) and esd_in_3v3: the rows whose worst corner lies outside their base set run
  there as well: over the 63 corners the clamp's clamped voltage, quasi-static voltage and turn-on time are
  worst at fs/125 °C (the weakest g5v0d10v5 nfet, hot) and its leakage at sf/125 °C/3.63 V
  (docs/esd_clamp_3v3_hand_analysis.md §6); the protection's pad and CORE voltages follow the clamp's
  (fs/125 °C). One extra corner for four cheap benches.
- esd_clamp_3v3, extracted view: the overshoot, trigger-threshold and power-up rows (≈ 50-70 CPU s per
  overshoot or bisecting run there, 200 clamp fingers as BSIM4 instances and ≈ 3400 parasitic resistors) run at
  typical, ss/-40 °C/2.97 V and ff/125 °C/3.63 V: the slow-cold corner is where the 6.6 V overshoot's current
  peaks and the trigger voltage is lowest, the hot one where the release current (the leakage) is largest.
  The 6.6 V overshoot stalls at five other -40 °C corners on this view (docs/unmet.yaml
  esd-clamp-3v3-extracted-all-corners); ss/-40 °C/2.97 V is not among them.
- esd_in_1v8, extracted view, the four ADC code-test rows (adc_code_test_protected: ~170 CPU s per
  corner). Over the five extreme corners, extracted and schematic: code errors and missing codes are 0
  everywhere; INL is worst at ff_125C_high by more than one ramp step (0.23-0.24 LSB against
  0.14-0.17 LSB: the protection's leakage, largest hot, flows in the source resistance); DNL stays within
  0.075-0.158 LSB at every corner, a spread of one ramp step (0.083 LSB), highest at ll_27C_nom. So they
  run at typical, ff_125C_high and ll_27C_nom.
- The source-resistance sweeps (esd_in_1v8 and flash_adc3: ~120-260 CPU s per corner on the schematic,
  ~560 s extracted; CI's form of the bench, SHORT_BENCH below, ~100 and ~200 s): the figure they measure is
  the protection's leakage through the source resistance (the plain RC lag is removed in the bench), and the
  leakage is largest at 125 °C on fast diodes, three to four decades above -40 °C. Their own set has no typical corner; of its three, CI runs the two
  leakage-worst (ff/125 °C at 1.98 V, the worse in every sweep, and at 1.62 V: INL at 30 kΩ / 100 kΩ,
  esd_in_1v8 extracted 0.168 / 0.114 LSB against 0.163 / 0.058, schematic 0.209 / 0.122 against
  0.170 / 0.042; flash_adc3 0.198 LSB at 100 kΩ against 0.112); `make all` adds slow-cold.
- The schematic code tests (flash_adc3's code_errors, missing_codes, dnl, inl and esd_in_1v8's *_protected;
  ~50 CPU s per corner) and flash_adc3's sine test (enob, sndr; ~35 s per corner): over the extreme
  corners code errors and missing codes are 0 everywhere; INL is worst at ff_125C_high (0.165 LSB against
  0.075-0.090), DNL at ss_m40C_low (0.090 LSB against 0.075 elsewhere, one ramp step), ENOB lowest at
  ff_125C_high (2.86 bits against 2.94-3.00). So they run at typical, ff_125C_high and ss_m40C_low.
- esd_clamp_1v8, extracted view: the power-up sweep (~30 CPU s per corner extracted) holds two rows, the
  longest ramp that still fires the clamp (limit 5 µs) and the current it draws then (4 A): over the extreme
  corners, extracted, both are largest at ff_125C_high (2.17 µs and 0.83 A against 1.01-1.78 µs and
  0.63-0.75 A at the other four; schematic alike). The two trigger-threshold rows (amplitude and edge at which
  the stiff-rail overshoot fires the clamp: 50-90 CPU s per corner extracted) are reported, not held to a
  limit. All four run at typical, ss/-40 °C/1.62 V and ff/125 °C/1.98 V.
- esd_clamp_1v8's release rows (rev C, issue 20; docs/esd_clamp_1v8_hand_analysis.md §14), both views: the
  release figures (power-up ramps, glitches, HBM and the turn-on pulse on a powered rail) are the clamp's leakage
  once it lets go, largest at ff/125 °C/1.98 V (in the extreme set); a hold that outlives its cause shows where
  rev B latched, ss and fs at 125 °C and 1.98 V (the keeper against the slow hot nfet), so they run there too;
  the fired clamp's current (rows *_current, ≤ 4 A) peaks cold at high supply (3.22 A at ff, 3.18 A at sf,
  −40 °C, 1.98 V; ff is not in the extreme set's cold corner, sf_m40C_high is added). Their Monte Carlo rows run at
  their own corners (ss and fs, 125 °C, 1.98 V; the global one at tt, 125 °C, 1.98 V) with CI's 20 runs. On the
  extracted view each corner of these rows costs ~170 CPU s, so they run at typical, ss/125 °C/1.98 V and
  ff/125 °C/1.98 V; the release Monte Carlo (~19 CPU s a run there, 370 CPU s a corner) at fs/125 °C/1.98 V, of
  the mismatch row's two corners the one whose released clamp leaks most (20 runs: 211-222 nA there against
  97-98 nA at ss/125 °C extracted, 192-207 against 93-95 nA on the schematic), and the global row at its own,
  tt/125 °C/1.98 V; ss/125 °C on the extracted view is left to `make all` (MC_DEFERRED).
- flash_adc3's INL/DNL Monte Carlo (servo transitions, ~13 CPU s per run): the 20-run worst values were
  0.441 LSB (tt), 0.277 (ss/-40 °C) and 0.359 (ff/125 °C) for INL and 0.408 / 0.308 / 0.328 for DNL,
  so the typical corner is the one nearest the ½ LSB limit; CI runs it there, `make all` at all three.
- pipeline_adc (docs/pipeline_adc_analysis.md §6). Its cheap rows (opamp AC, settling) run at `extreme`. The
  stage bench (~40-130 CPU s per corner) and the whole-chain sine test (~200-300 CPU s per corner) run at
  typical, ss/-40 °C/1.62 V and ff/125 °C/1.98 V: over the extreme corners the ENOB is lowest at ss (the
  bottom-plate transmission gates' input-dependent lag), the DNL, INL and gain error largest at ff (lowest
  opamp gain at 125 °C); hh and ll lie between. The offset Monte Carlo (~2-4 CPU s per run) runs at the
  typical corner, where the 20-run margin was smallest (36.5 mV against 37.3 at ss and 39.0 at ff over 40
  runs; σ of the threshold 13.2-13.9 mV at all three). The protected sweep (seven stage copies, five behind
  the extracted esd_in_1v8, in one run of ~42 CPU min; CI's form with five copies, SHORT_BENCH below, ~21 min)
  runs at both corners of its own set, ss/-40 °C/1.62 V and ff/125 °C/1.98 V; on a cold cache its runs start
  in the first wave (runner.expected_s ranks by the bench's timeout).
"""
from __future__ import annotations

import argparse
import functools
import sys
from pathlib import Path

from . import pdk
from .blocks import load_block, spec_path
from .check import check_exit, report
from .errors import NazapError
from .corners import corner_set
from .datasheet.against_runs import committed_disagreements
from .datasheet.worst_corners import WorstCorners, recorded as recorded_worst_corners
from .session import Target, characterize_many, parse_target
from .spec import row_corners

BASE: dict[str, str] = {"esd_in_1v8": "extreme_leakage", "flash_adc3": "extreme_leakage",
                        "esd_in_3v3": "extreme_leakage"}

# the rule every row's corners in CI are held to (issue 38; the brief's CI check): the typical corner, when the
# row's own corner set has it, and at least this many of its other (extreme) corners, all of them when it has fewer
EXTREMES_NEEDED = 2

_TYP_SLOW_FAST = "tt_27C_nom,ss_m40C_low,ff_125C_high"
_CODE_TEST_EXT = {row: "tt_27C_nom,ff_125C_high,ll_27C_nom"
                  for row in ("code_errors_protected", "missing_codes_protected", "dnl_protected", "inl_protected")}
# the source-resistance sweeps' own set (`source_sweep`) has no typical corner: its two leakage-worst corners
_SWEEP_CORNERS = "ff_125C_low,ff_125C_high"
_SWEEP_PROTECTED = {row: _SWEEP_CORNERS
                    for row in ("r_src_max_protected", "inl_at_30k_protected", "inl_at_100k_protected")}
_SWEEP_BARE = {row: _SWEEP_CORNERS for row in ("r_src_max", "inl_at_30k", "inl_at_100k")}
_CODE_TEST_SCH = {row: _TYP_SLOW_FAST for row in ("code_errors", "missing_codes", "dnl", "inl")}
_CODE_TEST_PROT_SCH = {f"{row}_protected": corners for row, corners in _CODE_TEST_SCH.items()}
_SINE = {row: _TYP_SLOW_FAST for row in ("enob", "sndr")}
_SERVO_MC = {row: "typical" for row in ("inl_mc", "dnl_mc")}

_CLAMP_EXT = {row: _TYP_SLOW_FAST for row in ("power_up_fire_ramp", "power_up_fire_current", "overshoot_trigger_V",
                                              "overshoot_trigger_edge")}
# esd_clamp_1v8 rev C release rows (issue 20): the extreme set, the corners where rev B latched, and the cold
# high-supply corner where the fired clamp's current peaks
_RELEASE_ROWS = ("power_up_release", "power_up_release_ramp", "glitch_fire_current", "glitch_release",
                 "glitch_release_worst_V", "powered_hbm_current", "powered_hbm_release", "powered_hbm_peak",
                 "powered_pulse_current", "powered_pulse_release")
_CLAMP_RELEASE = {**{row: "tt_27C_nom,ss_m40C_low,ff_125C_high,hh_27C_nom,ll_27C_nom,ss_125C_high,fs_125C_high,"
                          "sf_m40C_high" for row in _RELEASE_ROWS},
                  "release_mc": "ss_125C_high,fs_125C_high", "release_mc_global": "tt_125C_high"}
# on the extracted view the same rows cost ~160 CPU s per corner (glitch set 50 s, ramp sweep 40 s, HBM 60 s, pulse
# 10 s): they run at typical, ss/125 °C/1.98 V (where a hold that outlives its cause shows) and ff/125 °C/1.98 V
# (the leakage floor every release figure sits on, the worst release figure on both views); the mismatch release
# Monte Carlo at fs/125 °C/1.98 V (module docstring), the global one at its own corner
_CLAMP_RELEASE_EXT = {**{row: "tt_27C_nom,ss_125C_high,ff_125C_high" for row in _RELEASE_ROWS},
                      "release_mc": "fs_125C_high", "release_mc_global": "tt_125C_high"}
# the global-variation leakage Monte Carlo at both its corners (27 °C and 125 °C at the high supply): a DC
# operating point per run, seconds for CI's 20 runs
_LEAK_MC_GLOBAL = {"leakage_mc_global": "tt_27C_nom,tt_125C_high"}
_EXTREME = "tt_27C_nom,ss_m40C_low,ff_125C_high,hh_27C_nom,ll_27C_nom"
_EXTREME_LEAK = _EXTREME + ",ff_125C_low"
_CLAMP_3V3 = {**{row: _EXTREME + ",fs_125C_nom" for row in ("clamped_voltage", "tlp_voltage", "turn_on_time")},
              "leakage": _EXTREME + ",sf_125C_high"}
# esd_clamp_3v3's extracted overshoot, trigger-threshold and power-up rows (≈ 8 CPU min per corner there): typical,
# slow-cold-low and fast-hot-high
_CLAMP_3V3_EXT = {row: _TYP_SLOW_FAST for row in (
    "overshoot_5v5_current", "overshoot_5v5_droop", "overshoot_5v5_release", "overshoot_trigger_V",
    "overshoot_trigger_edge", "overshoot_6v6_current", "overshoot_6v6_droop", "overshoot_6v6_release",
    "power_up_10us", "power_up_fire_ramp", "power_up_fire_current", "power_up_1ms")}
# the positive pad-stress bench's rows (peak, plateau and their time-step checks, issue 22 §2.2): one bench run per corner
_IN_3V3 = {row: _EXTREME_LEAK + ",fs_125C_nom" for row in ("pad_pos", "core_pos", "pad_pos_plateau", "pad_pos_step",
                                                             "pad_pos_plateau_step", "core_pos_step")}

_PIPE_STAGE = {row: _TYP_SLOW_FAST
               for row in ("enob_stage", "dnl_stage", "inl_stage", "missing_codes_stage", "gain_error_stage",
                           "dac_step_error_stage", "residue_offset_stage")}
_PIPE_CHAIN = {row: _TYP_SLOW_FAST for row in ("enob_chain", "code_errors_chain", "power")}
_PIPE_MC = {row: "typical" for row in ("margin_mc", "comparator_offset_mc", "opamp_offset_mc")}
# the protected sweep's own set is ss/-40 °C/1.62 V and ff/125 °C/1.98 V (no typical): both
_PIPE_PROTECTED = {row: "ss_m40C_low,ff_125C_high" for row in (
    "r_src_max_protected", "enob_protected_rsrc", "fin_max_protected", "enob_loss_1k_protected",
    "enob_loss_3k_protected")}

COSTLY: dict[tuple[str, str], dict[str, str]] = {
    ("esd_clamp_1v8", "schematic"): {**_CLAMP_RELEASE, **_LEAK_MC_GLOBAL},
    ("esd_clamp_1v8", "extracted"): {**_CLAMP_EXT, **_CLAMP_RELEASE_EXT, **_LEAK_MC_GLOBAL},
    ("pipeline_adc", "schematic"): {**_PIPE_STAGE, **_PIPE_CHAIN, **_PIPE_MC, **_PIPE_PROTECTED},
    ("esd_in_1v8", "extracted"): {**_CODE_TEST_EXT, **_SWEEP_PROTECTED},
    ("esd_in_1v8", "schematic"): {**_SWEEP_PROTECTED, **_CODE_TEST_PROT_SCH},
    ("flash_adc3", "schematic"): {**_SWEEP_BARE, **_SERVO_MC, **_CODE_TEST_SCH, **_SINE},
    ("esd_clamp_3v3", "schematic"): {**_CLAMP_3V3, **_LEAK_MC_GLOBAL},
    ("esd_clamp_3v3", "extracted"): {**_CLAMP_3V3, **_LEAK_MC_GLOBAL, **_CLAMP_3V3_EXT},
    ("esd_in_3v3", "schematic"): dict(_IN_3V3),
    ("esd_in_3v3", "extracted"): dict(_IN_3V3),
}

# shorter forms of costly benches (fewer points or cases, never fewer corners), each over the spec's parameters:
# {(block, view): {bench: {param: value}}}; their runs go to their own folders (tag SHORT_TAG), apart from
# `make all`'s. pipe_protected (about 40 min a run on a loaded 8-core machine with its seven copies, five behind
# the extracted esd_in_1v8): CI drops the 300 Ω and 10 kΩ copies (half the run time). The sweep then reads
# r_src_max from 1 kΩ and 3 kΩ (0 when 1 kΩ already loses more than 0.5 bit: stricter than the 300 Ω limit,
# never looser, the loss growing with R_S), fin_max and the two loss rows from the same copies as `make all`, and
# the reported lowest protected ENOB over its own copies.
# The source-resistance sweeps (flash_adc3 bare, esd_in_1v8 protected on both views): CI drops the last segment,
# 300 kΩ with 320 of the sweep's 672 conversions (about half the run). r_src_max is then read up to 100 kΩ (the
# limit is 3 kΩ: the verdict needs the 100 Ω and 10 kΩ segments, kept), INL at 30 kΩ and 100 kΩ from the same
# segments as `make all`.
SHORT_TAG = "@ci"
_SWEEP_SHORT = {"n_samples": [64, 64, 64, 160], "r_list_ohm": [100.0, 10000.0, 30000.0, 100000.0]}
SHORT_BENCH: dict[tuple[str, str], dict[str, dict]] = {
    ("pipeline_adc", "schematic"): {"pipe_protected": {"cases": [
        {"r_ohm": 0, "esd": False}, {"r_ohm": 1000, "esd": True}, {"r_ohm": 3000, "esd": True},
        {"r_ohm": 0, "esd": False, "m": 5}, {"r_ohm": 1000, "esd": True, "m": 5}]}},
    ("flash_adc3", "schematic"): {"adc_source_sweep": dict(_SWEEP_SHORT)},
    ("esd_in_1v8", "schematic"): {"adc_source_sweep_protected": dict(_SWEEP_SHORT)},
    ("esd_in_1v8", "extracted"): {"adc_source_sweep_protected": dict(_SWEEP_SHORT)},
}

# Monte Carlo corners a view's CI short form leaves to `make all` (the row runs in CI at its other corners), each
# row with the docs/unmet.yaml entry recording the omission and its argument
MC_DEFERRED: dict[tuple[str, str], dict[str, str]] = {
    ("flash_adc3", "schematic"): {row: "ci-monte-carlo-corners" for row in _SERVO_MC},
    ("pipeline_adc", "schematic"): {row: "ci-monte-carlo-corners" for row in _PIPE_MC},
    ("esd_clamp_1v8", "extracted"): {"release_mc": "ci-monte-carlo-corners"},
}


# corners the committed datasheet records as a row's worst, failing or without result on a view ('Worst corners') that
# CI's short form does not run there: {(block, view): {row: (corners, the docs/unmet.yaml entry recording the omission
# and its argument)}}. CI's line for such a row names them and the entry instead of printing PASS.
# esd_clamp_3v3, extracted: the 6.6 V overshoot stalls at five -40 °C corners (ngspice runs into the bench's 900 s
# limit at the overshoot's falling edge; no figure, 75 CPU-min of CI for five NO RESULTs), recorded as its three rows'
# no-result corners; the row runs at ss/-40 °C/2.97 V, the slow-cold corner that finishes, and at its other corners.
_STALLS_6V6 = ("ff_m40C_high", "sf_m40C_low", "sf_m40C_nom", "sf_m40C_high", "ll_m40C_high")
NOT_HELD: dict[tuple[str, str], dict[str, tuple[tuple[str, ...], str]]] = {
    ("esd_clamp_3v3", "extracted"): {row: (_STALLS_6V6, "esd-clamp-3v3-extracted-all-corners") for row in (
        "overshoot_6v6_current", "overshoot_6v6_droop", "overshoot_6v6_release")},
}


def _spec(block: str):
    """The block's spec, parsed once while its file stands unchanged (the checks below ask for it some thirty times
    a view)."""
    p = spec_path(block)
    return _parsed(block, str(p.resolve()), p.stat().st_mtime_ns)


@functools.lru_cache(maxsize=64)
def _parsed(block: str, path: str, mtime_ns: int):
    return load_block(block)


def recorded(block: str, view: str, sheets: Path | None = None) -> tuple[dict[str, WorstCorners], list[str]]:
    """The worst, failing and no-result corners of each row on the view, as the datasheet `sheets`/<block>.md (the
    committed one by default) records them, and a line for each row it records none for."""
    md = (sheets or pdk.ROOT / "datasheets") / f"{block}.md"
    if not md.is_file():
        return {}, [f"{md}: no datasheet recording the rows' worst corners"]
    got, bad = recorded_worst_corners(_spec(block), view, md.read_text())
    return got, [f"{md.name}: {line}" for line in bad]


def not_held(block: str, view: str) -> dict[str, tuple[tuple[str, ...], str]]:
    """{row id: (corners, unmet entry)} of the recorded corners CI's short form of the view leaves out (NOT_HELD)."""
    return NOT_HELD.get((block, view), {})


def _not_held_corners(block: str, view: str, row_id: str) -> set[str]:
    return set(not_held(block, view).get(row_id, ((), ""))[0])


def ci_corners(block: str, view: str, sheets: Path | None = None) -> dict[str, list[str]]:
    """{row id: the corner names CI's short form of the view runs it at}, for every row with a bench: its block's
    BASE set or its COSTLY corners; the corners the datasheet records as its worst, failing or without result on the
    view, less NOT_HELD's; and the corners of every row measuring the same figure of the same bench (their runs are
    one). Corners added to a set follow it in the 'all' set's order."""
    spec = _spec(block)
    base = BASE.get(block, "extreme")
    costly = COSTLY.get((block, view), {})
    ids = [r.id for r in spec.rows if r.bench is not None]
    unknown = sorted(set(costly) - set(ids))
    if unknown:
        raise SystemExit(f"nazap.short_form: {block} has no row(s) {', '.join(unknown)} (update COSTLY)")
    worst, _ = recorded(block, view, sheets)
    declared = {i: [c.name for c in corner_set(costly.get(i, base))] for i in ids}
    same_figure: dict[tuple, set[str]] = {}
    for r in spec.rows:
        if r.bench is not None:
            recorded_here = worst[r.id].corners() - _not_held_corners(block, view, r.id) if r.id in worst else set()
            same_figure.setdefault((r.bench, r.measure, bool(r.montecarlo)), set()).update(declared[r.id],
                                                                                              recorded_here)
    order = {c.name: k for k, c in enumerate(corner_set("all"))}
    full = _full_monte_carlo(block, view, worst)
    out = {}
    for r in spec.rows:
        if r.bench is None:
            continue
        added = same_figure[(r.bench, r.measure, bool(r.montecarlo))] - set(declared[r.id])
        out[r.id] = [c for c in declared[r.id] + sorted(added, key=order.get) if c not in full.get(r.id, ())]
    return out


def full_monte_carlo(block: str, view: str, sheets: Path | None = None) -> dict[str, list[str]]:
    """{Monte Carlo row id: the corners where the datasheet records it failing on the view, less NOT_HELD's}: CI runs
    the spec's count of runs there (the datasheet's own runs, the seeds not depending on the count), since the run
    that fails it may lie past the short Monte Carlo's 20 (flash_adc3's inl_mc fails in its 36th run of 40)."""
    return _full_monte_carlo(block, view, recorded(block, view, sheets)[0])


def _full_monte_carlo(block: str, view: str, worst: dict[str, WorstCorners]) -> dict[str, list[str]]:
    out = {}
    for r in _spec(block).rows:
        if r.bench is not None and r.montecarlo and r.id in worst:
            fails = [c for c in worst[r.id].fails if c not in _not_held_corners(block, view, r.id)]
            if fails:
                out[r.id] = fails
    return out


def full_monte_carlo_groups(block: str, view: str, sheets: Path | None = None) -> list[tuple[str, list[str]]]:
    """(corners, rows) invocations of the Monte Carlo rows at their recorded failing corners (`full_monte_carlo`),
    run with the spec's count of runs."""
    by_corners: dict[str, list[str]] = {}
    for row, corners in full_monte_carlo(block, view, sheets).items():
        by_corners.setdefault(",".join(corners), []).append(row)
    return list(by_corners.items())


def left_out(block: str, view: str, sheets: Path | None = None) -> list[tuple[str, str]]:
    """(row, corner) pairs of the block's Monte Carlo rows that CI's short form of the view does not run: each
    row's Monte Carlo corners less those its groups reach."""
    spec = _spec(block)
    every = corner_set("all")
    reached = held(block, view, montecarlo=True, sheets=sheets)
    out = []
    for r in spec.rows:
        if r.montecarlo and r.bench is not None:
            own = [c.name for c in row_corners(r, every, True)]
            out += [(r.id, c) for c in own if c not in reached.get(r.id, set())]
    return out


def held(block: str, view: str, montecarlo: bool = False, sheets: Path | None = None) -> dict[str, set[str]]:
    """{row id: names of the corners CI's short form of the view measures it at} for the rows with a bench (the
    Monte Carlo rows and their Monte Carlo corners when montecarlo, else the other rows); a row no group runs maps
    to an empty set."""
    spec = _spec(block)
    out: dict[str, set[str]] = {r.id: set() for r in spec.rows
                                if r.bench is not None and bool(r.montecarlo) == montecarlo}
    for corners, rows in groups(block, view, sheets) + full_monte_carlo_groups(block, view, sheets):
        for r in spec.rows:
            if r.id in out and (rows is None or r.id in rows):
                out[r.id].update(c.name for c in row_corners(r, corner_set(corners), montecarlo))
    return out


def short_of_rule(block: str, view: str, sheets: Path | None = None) -> list[str]:
    """The rows CI's short form of the view holds at fewer corners than the rule asks (the typical corner when the
    row's own set has it, and EXTREMES_NEEDED of its other corners, all of them when it has fewer; a Monte Carlo
    row at one of its Monte Carlo corners at least; every corner the datasheet records as its worst, failing or
    without result on the view, unless NOT_HELD names it with an entry of docs/unmet.yaml), each as a line naming
    the row, its corners and the shortfall. A datasheet that records no worst corners for a row, and a NOT_HELD
    corner the datasheet no longer records, are named too."""
    spec = _spec(block)
    typical = corner_set("typical")[0].name
    every = corner_set("all")
    corner_rows = held(block, view, sheets=sheets)
    mc_rows = held(block, view, montecarlo=True, sheets=sheets)
    out = _recorded_short(block, view, sheets, {**corner_rows, **mc_rows})
    for row_id, got in corner_rows.items():
        own = [c.name for c in row_corners(spec.row(row_id), every)]
        need_typical = typical in own
        need_extremes = min(EXTREMES_NEEDED, len([c for c in own if c != typical]))
        extremes = sorted(got - {typical})
        if (need_typical and typical not in got) or len(extremes) < need_extremes:
            want = ("the typical corner and " if need_typical else "") + f"{need_extremes} extreme corner(s)"
            out.append(f"{block}, {view} view: {row_id} held at {','.join(sorted(got)) or 'no corner'}; "
                       f"the rule asks {want} of its own set")
    for row_id, got in mc_rows.items():
        if not got:
            out.append(f"{block}, {view} view: Monte Carlo row {row_id} held at no corner; the rule asks its short "
                       f"Monte Carlo at one of its corners at least")
    return out


def _recorded_short(block: str, view: str, sheets: Path | None, got: dict[str, set[str]]) -> list[str]:
    """Lines for the recorded worst corners CI's short form does not hold (`got`: {row id: the corners it holds the
    row at}): a row the datasheet records none for, a recorded corner neither run nor in NOT_HELD, a NOT_HELD corner
    no longer recorded or naming no unmet entry."""
    from .unmet import load_unmet
    worst, out = recorded(block, view, sheets)
    skipped = not_held(block, view)
    entries = {e.id for e in load_unmet()}
    for row_id, w in worst.items():
        corners = _not_held_corners(block, view, row_id)
        missed = sorted(w.corners() - got.get(row_id, set()) - corners)
        if missed:
            out.append(f"{block}, {view} view: {row_id} held at {','.join(sorted(got.get(row_id, ()))) or 'no corner'}"
                       f", not at {','.join(missed)}, where the datasheet records it worst, failing or without result")
        stale = sorted(corners - w.corners())
        if stale:
            out.append(f"{block}, {view} view: {row_id}: NOT_HELD names {','.join(stale)}, which the datasheet no "
                       f"longer records as worst, failing or without result (remove it)")
    for row_id, (corners, entry) in skipped.items():
        if entry not in entries:
            out.append(f"{block}, {view} view: {row_id}: NOT_HELD's entry {entry} is not in docs/unmet.yaml")
    return out


def groups(block: str, view: str, sheets: Path | None = None) -> list[tuple[str, list[str] | None]]:
    """(corners, rows) invocations covering every row with a bench, one per corner list (`ci_corners`): a row at
    its block's base set or its COSTLY corners, named as such, with the corners added to it listed after them
    (rows None: the whole spec at the base set)."""
    base = BASE.get(block, "extreme")
    costly = COSTLY.get((block, view), {})
    lists = ci_corners(block, view, sheets)
    by_corners: dict[str, list[str]] = {}
    for row, corners in lists.items():
        if not corners:  # a Monte Carlo row whose every corner runs in full (full_monte_carlo_groups)
            continue
        declared = costly.get(row, base)
        key = declared if corners == [c.name for c in corner_set(declared)] else ",".join(corners)
        by_corners.setdefault(key, []).append(row)
    if list(by_corners) == [base]:
        return [(base, None)]
    return list(by_corners.items())


def short_benches(spec, view: str) -> dict[str, dict]:
    """{bench: CI's parameters for it} of the block's view (SHORT_BENCH), each checked against the spec's bench."""
    short = SHORT_BENCH.get((spec.block, view), {})
    for bench, params in short.items():
        if bench not in spec.benches or set(params) - set(spec.benches[bench].params):
            raise SystemExit(f"nazap.short_form: {spec.block} has no bench {bench} with parameters "
                             f"{', '.join(sorted(params))} (update SHORT_BENCH)")
    return short


def ci_targets(spec, view: str, corners: str, rows: list[str] | None = None, tag: str = "",
               dut=None) -> list[Target]:
    """The rows (all with a bench when None) at a corner set as CI runs them: one target for the rows whose bench
    runs as the spec has it, and one, under tag + SHORT_TAG, for those whose bench CI runs in its shorter form."""
    short = short_benches(spec, view)
    ids = list(rows) if rows is not None else [r.id for r in spec.rows if r.bench is not None]
    cut = [r for r in ids if spec.row(r).bench in short]
    if not cut:
        return [Target(spec, view, corners, tuple(rows) if rows else None, tag, dut)]
    rest = [r for r in ids if r not in cut]
    return ([Target(spec, view, corners, tuple(rest), tag, dut)] if rest else []) + \
        [Target(spec, view, corners, tuple(cut), tag + SHORT_TAG, dut, short)]


def targets(names: list[str], default_view: str = "schematic", sheets: Path | None = None) -> list[Target]:
    """The short form of each `block[:view]` as characterization targets (one per corner group; the rows of a
    bench with a shorter form in SHORT_BENCH a target of their own, under SHORT_TAG; the Monte Carlo rows at their
    recorded failing corners one with the spec's count of runs); `sheets`: the folder of the datasheets recording
    the rows' worst corners (the committed one by default)."""
    out = []
    for text in names:
        block, view = parse_target(text, default_view)
        spec = _spec(block)
        for corners, rows in groups(block, view, sheets):
            out += ci_targets(spec, view, corners, rows)
        out += [Target(spec, view, corners, tuple(rows), full_monte_carlo=True)
                for corners, rows in full_monte_carlo_groups(block, view, sheets)]
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="nazap.short_form", description=__doc__.splitlines()[0])
    ap.add_argument("block", nargs="+", metavar="BLOCK[:VIEW]",
                    help="blocks (each with an optional :schematic or :extracted); all share one run queue")
    ap.add_argument("--view", default="schematic", choices=["schematic", "extracted"])
    ap.add_argument("--mc-runs", type=int, default=20)
    ap.add_argument("-j", "--jobs", type=int, default=None)
    ap.add_argument("-q", "--quiet", action="store_true")
    ap.add_argument("--datasheets", type=Path, default=None, metavar="DIR",
                    help="the folder of the datasheets every figure is held against (default: the committed "
                         "datasheets/)")
    args = ap.parse_args(argv)
    sheets = args.datasheets or pdk.ROOT / "datasheets"
    try:
        queue = targets(args.block, args.view, sheets)
        short = [line for block, view in dict.fromkeys((t.spec.block, t.view) for t in queue)
                 for line in short_of_rule(block, view, sheets)]
        if short:  # a short form that holds a row at fewer corners than the rule is a failure, not a quicker pass
            print("nazap.short_form: corners short of the rule (typical and two extreme corners per row, and "
                  "where the datasheet records it worst, failing or without result):\n  "
                  + "\n  ".join(short), file=sys.stderr)
            return 1
        status = 0
        for t, _, results in characterize_many(queue, args.mc_runs, None, args.jobs, True, args.quiet):
            print(f"short form: {t.spec.block}, {t.view} view, corners {t.corners}"
                  + (f", rows {','.join(t.rows)}" if t.rows else "")
                  + "".join(f"; bench {b} shortened: {p}" for b, p in (t.bench_params or {}).items())
                  + ("; the spec's Monte Carlo runs (the datasheet records a failing run here)"
                     if t.full_monte_carlo else ""))
            print(report(t.spec, results, t.view, not_held(t.spec.block, t.view)))
            # every figure measured here at the corners CI runs must lie within the committed datasheet's columns
            # (its typ at the typical corner): a datasheet whose figures no longer hold fails CI, naming the row
            apart = committed_disagreements(t.spec, t.view, results, sheets, (t.bench_params or {}).keys())
            if apart:
                print("  the datasheet disagrees with these runs (`make datasheets`):\n    "
                      + "\n    ".join(apart))
            print()
            status = max(status, check_exit(t.spec, results, t.view), 1 if apart else 0)
    except NazapError as e:
        print(f"nazap.short_form: error: {e}", file=sys.stderr)
        return 2
    return status


if __name__ == "__main__":
    sys.exit(main())
