"""Defects 2-4 of issue 12: Monte Carlo run count checked, independent seeds, honest min/typ/max."""
import numpy as np
import pytest

from nazap.bench import canonical_corner
from nazap.blocks import load_block
from nazap.check import RowResult, evaluate, report
from nazap.corners import corner_set
from nazap.runner import Job, JobResult, RunSet
from nazap.session import characterize
from nazap.spec import Row
from tests.conftest import CASES, needs_ngspice, needs_pdk

MC = CASES / "mc_nfet" / "mc_nfet.yaml"


def _mc_runset(spec, values_by_corner, asked):
    row = spec.row("id_mc")
    runs = RunSet(spec, "schematic")
    for name, vals in values_by_corner.items():
        c = canonical_corner(spec.benches[row.bench], corner_set(name)[0])
        job = Job(row.bench, c, asked, 1)
        runs.results[job.label] = JobResult(job, True, {}, {row.measure: list(vals)}, None, 0.1, False)
    return row, runs


# --- 2: a Monte Carlo chunk that returned fewer runs than asked fails, naming corner and count
def test_missing_monte_carlo_runs_fail_the_row():
    spec = load_block(str(MC))
    row, runs = _mc_runset(spec, {"tt_27C_nom": [1e-8] * 39}, asked=40)
    rr = next(r for r in evaluate(spec, runs, corner_set("typical")) if r.row.id == row.id)
    assert not rr.passed
    assert any("tt_27C_nom" in e and "39 of 40" in e for e in rr.errors), rr.errors
    row, runs = _mc_runset(spec, {"tt_27C_nom": [1e-8] * 40}, asked=40)
    assert next(r for r in evaluate(spec, runs, corner_set("typical")) if r.row.id == row.id).passed


# --- 3: seeds
def test_chunk_seeds_of_two_user_seeds_share_no_run_seed():
    from nazap.bench import SEED_MAX, chunk_seed
    for block, bench, corner in (("esd_clamp_1v8", "clamp_leakage", "tt_27C_nom"), ("b", "x", "ff_125C_high")):
        a = {chunk_seed(7, block, bench, corner) + k for k in range(1000)}
        b = {chunk_seed(8, block, bench, corner) + k for k in range(1000)}
        assert not a & b
        assert max(a | b) <= SEED_MAX and min(a | b) >= 1
    assert chunk_seed(7, "b", "x", "tt_27C_nom") == chunk_seed(7, "b", "x", "tt_27C_nom")
    # seed 7 is no longer runs 7.. of seed 1
    assert chunk_seed(7, "b", "x", "tt_27C_nom") - chunk_seed(1, "b", "x", "tt_27C_nom") not in range(-999, 1000)


@needs_ngspice
@needs_pdk
def test_two_seeds_share_no_sample_and_one_seed_repeats_bit_identically():
    spec = load_block(str(MC))

    def draw(seed):
        _, res = characterize(spec, "typical", mc_seed=seed, mc_runs=20, quiet=True, use_cache=False, tag="@seeds")
        return res[0].mc_values["tt_27C_nom"]

    s7, s8, s7_again = draw(7), draw(8), draw(7)
    assert len(s7) == len(s8) == 20
    assert len(set(s7)) == 20  # the draws vary
    assert not set(s7) & set(s8)
    assert s7 == s7_again


# --- 4: min / typ / max of a Monte Carlo row over every run of every corner, typ at typical
def test_monte_carlo_row_columns_come_from_every_run():
    spec = load_block(str(MC))
    tt = [668.9e-12, 647.7e-12, 655.0e-12, 668.0e-12]  # the case: tt minimum below the mean
    ff = [120e-9, 113e-9, 150e-9, 131e-9]
    row = Row(id="id_mc", parameter="p", unit="A", bench="mc_nfet_id", measure="i_d_A", source="s", brief="b",
              max=1e-6, montecarlo={"runs": 4, "corners": ["tt_27C_nom", "ff_125C_high"]})
    spec.rows = [row]
    _, runs = _mc_runset(spec, {"tt_27C_nom": tt, "ff_125C_high": ff}, asked=4)
    rr = evaluate(spec, runs, corner_set("tt_27C_nom,ff_125C_high"))[0]
    lo, typ, hi = rr.span()
    raw = np.array(tt + ff)
    assert lo == pytest.approx(raw.min()) and hi == pytest.approx(raw.max())
    assert typ == pytest.approx(np.mean(tt))
    assert lo <= typ <= hi
    line = next(ln for ln in report(spec, [rr], "schematic").splitlines() if ln.startswith("id_mc"))
    assert "647.7 pA" in line and "150 nA" in line and "659.9 pA" in line
    # margin to the limit from the worst run
    assert rr.margin() == pytest.approx(1e-6 - 150e-9)


def test_monte_carlo_typ_is_blank_without_the_typical_corner():
    r = Row(id="r", parameter="p", unit="A", bench="b", measure="m", source="s", brief="b", max=1.0)
    rr = RowResult(r, mc_values={"ff_125C_high": [1.0, 2.0, 3.0]})
    lo, typ, hi = rr.span()
    assert (lo, hi) == (1.0, 3.0) and typ != typ


# a bench may split a row's runs over several processes (mc_chunk): the runs, their seeds and so the row's
# figures do not depend on the split
@needs_ngspice
@needs_pdk
def test_chunked_monte_carlo_draws_the_same_samples(tmp_path):
    spec = load_block(str(MC))
    _, whole = characterize(spec, "typical", mc_runs=10, quiet=True, use_cache=False, tag="@whole")
    split = tmp_path / "mc_split.yaml"
    split.write_text(MC.read_text().replace("    depends_on: [section]\n", "    depends_on: [section]\n    mc_chunk: 3\n"))
    for f in ("mc_nfet.spice", "mc_nfet_id.spice.j2"):
        (tmp_path / f).write_text((MC.parent / f).read_text())
    spec3 = load_block(str(split))
    runs3, split_rows = characterize(spec3, "typical", mc_runs=10, quiet=True, use_cache=False, tag="@split")
    assert sorted(r.job.mc_runs for r in runs3.results.values() if r.job.corner.name == "tt_27C_nom") == [1, 3, 3, 3]
    a = next(r for r in whole if r.row.id == "id_mc").mc_values["tt_27C_nom"]
    b = next(r for r in split_rows if r.row.id == "id_mc").mc_values["tt_27C_nom"]
    assert len(a) == 10 and a == b


def test_a_failed_chunk_fails_the_row():
    spec = load_block(str(MC))
    row = spec.row("id_mc")
    runs = RunSet(spec, "schematic")
    c = canonical_corner(spec.benches[row.bench], corner_set("typical")[0])
    for first, ok in ((0, True), (5, False)):
        job = Job(row.bench, c, 5, 1, first)
        runs.results[job.label] = JobResult(job, ok, {}, {row.measure: [1e-8] * (5 if ok else 0)}, None, 0.1,
                                            False, "" if ok else "ngspice exit code 1")
    rr = next(r for r in evaluate(spec, runs, corner_set("typical")) if r.row.id == row.id)
    assert not rr.passed and any("ngspice exit code 1" in e for e in rr.errors)
