"""The CI short form of a block's check on one view: a small corner set, a short Monte Carlo, and the
costly rows held at the corners that are worst for them (argued below, never dropped).

Every row of the spec runs. A block's rows run at its BASE corner set (`extreme` unless listed); a row
listed in COSTLY for the block and view runs at its listed corners instead. The complement is computed
from the spec, so a row added later runs at the base set unless someone lists it here with an argument.
`make all` runs every row at every corner of its own set and the full Monte Carlo.

Why each entry (figures from the all-corner runs and docs/benchmarks.md §8):
- esd_in_1v8 and flash_adc3 run at `extreme_leakage` (extreme plus ff/125 °C/low supply): the
  leakage-worst corner is where the protection's leakage costs the ADC most (issue 15).
- esd_in_1v8, extracted view, the four ADC code-test rows (adc_code_test_protected: ~150-300 CPU s per
  corner). Over the five extreme corners, extracted and schematic: code errors and missing codes are 0
  everywhere; INL is worst at ff_125C_high by more than one ramp step (0.23-0.24 LSB against
  0.14-0.17 LSB: the protection's leakage, largest hot, flows in the source resistance); DNL stays within
  0.075-0.158 LSB at every corner, a spread of one ramp step (0.083 LSB), highest at ll_27C_nom. So they
  run at ff_125C_high and ll_27C_nom.
- The source-resistance sweeps (esd_in_1v8 and flash_adc3: ~100 CPU s per corner on the schematic,
  ~480 s extracted): the figure they measure is the protection's leakage through the source resistance
  (the plain RC lag is removed in the bench), and the leakage is largest at 125 °C on fast diodes, three
  to four decades above -40 °C. So CI runs them at the two leakage-worst corners (ff/125 °C at 1.62 V
  and 1.98 V); `make all` adds slow-cold.
- flash_adc3's INL/DNL Monte Carlo (servo transitions, ~16 CPU s per run): the 20-run worst values were
  0.441 LSB (tt), 0.277 (ss/-40 °C) and 0.359 (ff/125 °C) for INL and 0.408 / 0.308 / 0.328 for DNL,
  so the typical corner is the one nearest the ½ LSB limit; CI runs it there, `make all` at all three.
- pipeline_adc (docs/pipeline_adc_analysis.md §6). Its cheap rows (opamp AC, settling) run at `extreme`. The
  stage bench (~40-70 CPU s per corner) runs at ss/-40 °C/1.62 V and ff/125 °C/1.98 V: over the extreme
  corners its ENOB is lowest at ss (the bottom-plate transmission gates' input-dependent lag), its DNL, INL and
  gain error largest at ff (lowest opamp gain at 125 °C); tt, hh and ll lie between. The whole-chain sine test
  (~200-300 CPU s per corner) runs at ss/-40 °C/1.62 V, its lowest-ENOB corner; `make all` adds the other
  four. The offset Monte Carlo (~2 CPU s per run) runs at the typical corner, where the 20-run margin was
  smallest (36.5 mV against 37.3 at ss and 39.0 at ff over 40 runs; σ of the threshold 13.2-13.9 mV at all
  three). The protected sweep (seven stage copies, five behind the extracted esd_in_1v8) runs at
  ss/-40 °C/1.62 V, where the sampling network is slowest and the source-resistance limit lowest; `make all`
  adds ff/125 °C/1.98 V. Measured on two cores from a cold cache: the whole pipeline_adc short form 1349 s,
  of which this sweep 1270 s (over the CI budget: docs/unmet.yaml `pipeline-adc-ci-budget`).
"""
from __future__ import annotations

import argparse
import sys

from .blocks import load_block
from .cli import main as nazap_main

BASE: dict[str, str] = {"esd_in_1v8": "extreme_leakage", "flash_adc3": "extreme_leakage"}

_CODE_TEST_EXT = {row: "ff_125C_high,ll_27C_nom"
                  for row in ("code_errors_protected", "missing_codes_protected", "dnl_protected", "inl_protected")}
_SWEEP_PROTECTED = {row: "leakage_worst"
                    for row in ("r_src_max_protected", "inl_at_30k_protected", "inl_at_100k_protected")}
_SWEEP_BARE = {row: "leakage_worst" for row in ("r_src_max", "inl_at_30k", "inl_at_100k")}
_SERVO_MC = {row: "typical" for row in ("inl_mc", "dnl_mc")}

_PIPE_STAGE = {row: "ss_m40C_low,ff_125C_high"
               for row in ("enob_stage", "dnl_stage", "inl_stage", "missing_codes_stage", "gain_error_stage",
                           "dac_step_error_stage", "residue_offset_stage")}
_PIPE_CHAIN = {row: "ss_m40C_low" for row in ("enob_chain", "code_errors_chain", "power")}
_PIPE_MC = {row: "typical" for row in ("margin_mc", "comparator_offset_mc", "opamp_offset_mc")}
_PIPE_PROTECTED = {row: "ss_m40C_low" for row in ("r_src_max_protected", "enob_protected_rsrc", "fin_max_protected",
                                                    "enob_loss_1k_protected", "enob_loss_3k_protected")}

COSTLY: dict[tuple[str, str], dict[str, str]] = {
    ("pipeline_adc", "schematic"): {**_PIPE_STAGE, **_PIPE_CHAIN, **_PIPE_MC, **_PIPE_PROTECTED},
    ("esd_in_1v8", "extracted"): {**_CODE_TEST_EXT, **_SWEEP_PROTECTED},
    ("esd_in_1v8", "schematic"): dict(_SWEEP_PROTECTED),
    ("flash_adc3", "schematic"): {**_SWEEP_BARE, **_SERVO_MC},
}


def groups(block: str, view: str) -> list[tuple[str, list[str] | None]]:
    """(corners, rows) invocations covering every row with a bench: the costly rows at their corners,
    all the others at the block's base set (rows None: the whole spec)."""
    base = BASE.get(block, "extreme")
    costly = COSTLY.get((block, view), {})
    if not costly:
        return [(base, None)]
    spec = load_block(block)
    ids = [r.id for r in spec.rows if r.bench is not None]
    unknown = sorted(set(costly) - set(ids))
    if unknown:
        raise SystemExit(f"nazap.short_form: {block} has no row(s) {', '.join(unknown)} (update COSTLY)")
    out = [(base, [r for r in ids if r not in costly])]
    by_corners: dict[str, list[str]] = {}
    for row, corners in costly.items():
        by_corners.setdefault(corners, []).append(row)
    out += [(c, rows) for c, rows in by_corners.items()]
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="nazap.short_form", description=__doc__.splitlines()[0])
    ap.add_argument("block")
    ap.add_argument("--view", default="schematic", choices=["schematic", "extracted"])
    ap.add_argument("--mc-runs", default="20")
    ap.add_argument("-j", "--jobs", default=None)
    ap.add_argument("-q", "--quiet", action="store_true")
    args = ap.parse_args(argv)
    status = 0
    for corners, rows in groups(args.block, args.view):
        cmd = ["check", args.block, "--view", args.view, "--corners", corners, "--mc-runs", args.mc_runs]
        cmd += ["--rows", ",".join(rows)] if rows else []
        cmd += ["-j", args.jobs] if args.jobs else []
        cmd += ["-q"] if args.quiet else []
        status = max(status, nazap_main(cmd))
    return status


if __name__ == "__main__":
    sys.exit(main())
