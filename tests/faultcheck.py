"""Fault tests on both sides, on measured figures: the faulted design's row is past its limit with a finite figure
at a named corner and no run error; the unfaulted design, on the same rows, corners and options, passes each row
with finite figures. A run error, a missing figure or an unmet-listed row never stands in for either side.

    clean = measure(BLOCK, rows, corners)                       # the design as committed
    faulty = measure(BLOCK, rows, corners, design=faulted_copy)  # the same rows, corners, options
    assert_passes(clean, rows)
    assert_caught(faulty, "hold_gate", "ll_27C_nom")
"""
from __future__ import annotations

import math
from pathlib import Path

from nazap import short_form
from nazap.blocks import load_block
from nazap.check import RowResult
from nazap.session import Target, characterize_many, design_tag


def measure(block: str, rows: list[str] | str, corners: str, design: Path | None = None, view: str = "schematic",
            mc_runs: int | None = None, jobs: int = 2, use_cache: bool = True,
            ci_form: bool = False) -> dict[str, RowResult]:
    """Run `rows` of `block` at `corners` on the committed design, or on `design` (a faulted copy, run in folders
    of its own keyed by its content); return {row id: RowResult} with each corner's figure in the row's unit.
    ci_form: the benches CI runs in a shorter form (short_form.SHORT_BENCH) run in that form, so that the
    committed design's runs are the short form's own (cached by check-short)."""
    spec = load_block(block)
    rows = rows.split(",") if isinstance(rows, str) else list(rows)
    dut, tag = None, ""
    if design is not None:
        dut = Path(design).resolve()
        tag = design_tag(dut)
    targets = (short_form.ci_targets(spec, view, corners, rows, tag, dut) if ci_form
               else [Target(spec, view, corners, tuple(rows), tag, dut)])
    done = characterize_many(targets, mc_runs, None, jobs, use_cache, True, what=f"{block} {view}")
    return {rr.row.id: rr for _, _, results in done for rr in results if rr.row.id in rows}


def _figures(rr: RowResult, corner: str | None = None) -> list[float]:
    """The row's figures (one per corner, or every Monte Carlo run), at one corner or at all."""
    if rr.mc_values:
        return [v for c, vs in rr.mc_values.items() if corner in (None, c) for v in vs]
    return [v for c, v in rr.values.items() if corner in (None, c)]


def assert_measured(rr: RowResult, corner: str | None = None) -> list[float]:
    """The row ran without error and gave a finite figure at `corner` (every corner when None); its figures."""
    assert not rr.errors, f"{rr.row.id}: run error, no measurement: {rr.errors}"
    figures = _figures(rr, corner)
    assert figures, f"{rr.row.id}: no figure" + (f" at {corner}" if corner else "")
    assert all(math.isfinite(v) for v in figures), f"{rr.row.id}: figures not finite: {figures}"
    return figures


def assert_passes(results: dict[str, RowResult], rows: list[str] | str) -> None:
    """Every named row measured (finite figures, no error) and within its limits at every corner it ran at: a PASS
    of its own, not an exit code that an unmet-listed row cannot change."""
    for row in (rows.split(",") if isinstance(rows, str) else rows):
        rr = results[row]
        assert_measured(rr)
        assert rr.passed and not rr.failures, f"{row}: fails without the fault: {rr.failures} {rr.values}"


def assert_caught(results: dict[str, RowResult], row: str, corner: str) -> float:
    """The row measured at `corner` (finite, no run error) and past its limit there; returns the figure (for a
    Monte Carlo row, the worst run)."""
    rr = results[row]
    figures = assert_measured(rr, corner)
    past = [v for v in figures if not rr.row.passes(v)]
    assert past, f"{row} at {corner}: every figure within {rr.row.limit_text()}: {figures}"
    return past[0] if len(past) == 1 else max(past, key=lambda v: abs(v))
