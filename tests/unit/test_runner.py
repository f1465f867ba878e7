"""The runner on the kit's own RC case: hand-calculated figures, failures kept apart, cache, timeout."""
import math

import pytest

from nazap.blocks import load_block
from nazap.check import evaluate
from nazap.corners import corner_set
from nazap.runner import plan, run_jobs
from nazap.session import characterize
from tests.conftest import CASES, needs_ngspice, needs_pdk

pytestmark = [needs_ngspice, needs_pdk]


def test_rc_case_matches_hand_calculation():
    spec = load_block(str(CASES / "rc_lowpass" / "rc_lowpass.yaml"))
    _, results = characterize(spec, "typical", quiet=True, use_cache=False)
    by = {r.row.id: r for r in results}
    tau = by["tau"].values["tt_27C_nom"]
    f3 = by["f3db"].values["tt_27C_nom"]
    assert tau == pytest.approx(1e-6, rel=0.01)
    assert f3 == pytest.approx(1 / (2 * math.pi * 1e-6), rel=0.01)
    assert all(r.passed for r in results)


def test_failed_runs_mark_only_their_rows():
    spec = load_block(str(CASES / "rc_lowpass" / "rc_lowpass_faulty.yaml"))
    chosen = corner_set("typical")
    runs = run_jobs(spec, "schematic", plan(spec, chosen), n_jobs=3, use_cache=False, quiet=True)
    res = {r.row.id: r for r in evaluate(spec, runs, chosen)}
    assert res["tau"].passed
    assert not res["float"].passed and res["float"].errors
    assert not res["slow"].passed and "timeout" in res["slow"].errors[0]
    broken = next(r for r in runs.results.values() if r.job.bench == "rc_broken")
    assert "deck:" in broken.error and "log tail" in broken.error


def test_cache_skips_finished_work_and_sees_changes(tmp_path, monkeypatch):
    spec = load_block(str(CASES / "rc_lowpass" / "rc_lowpass.yaml"))
    jobs = plan(spec, corner_set("typical"))
    first = run_jobs(spec, "schematic", jobs, quiet=True, tag="@cache")
    second = run_jobs(spec, "schematic", jobs, quiet=True, tag="@cache")
    assert all(r.cached for r in second.results.values())
    assert [r.scalars for r in first.results.values()] == [r.scalars for r in second.results.values()]
    changed = tmp_path / "rc.spice"
    changed.write_text(spec.design.read_text().replace("100p", "200p"))
    third = run_jobs(spec, "schematic", jobs, quiet=True, tag="@cache", dut=changed)
    r = next(iter(third.results.values()))
    assert not r.cached and r.scalars["tau_s"] == pytest.approx(2e-6, rel=0.01)


def test_cache_sees_changes_in_included_netlists(tmp_path):
    """A deck that includes a neighbour's netlist is re-run when that netlist changes."""
    from nazap.runner import _key
    from nazap.bench import Deck

    inc = tmp_path / "neighbour.spice"
    inc.write_text("* v1\n")
    dut = tmp_path / "dut.spice"
    dut.write_text("* dut\n")
    deck = Deck(f".include {inc}\n.include {dut}\n", {"dut": str(dut), "model_lib": str(dut)})
    k1 = _key(deck)
    inc.write_text("* v2\n")
    assert _key(deck) != k1


def test_a_figure_printed_before_a_run_aborted_is_an_error_not_a_pass(tmp_path):
    """ngspice may echo a measured figure and then abort the transient ('Timestep too small'): the
    row must not pass on that truncated figure."""
    from nazap.bench import canonical_corner
    from nazap.runner import Job, JobResult, RunSet

    spec = load_block(str(CASES / "rc_lowpass" / "rc_lowpass.yaml"))
    chosen = corner_set("typical")
    row = next(r for r in spec.rows if r.id == "tau")
    job = Job(row.bench, canonical_corner(spec.benches[row.bench], chosen[0]))
    runs = RunSet(spec, "schematic")
    good = JobResult(job, True, {row.measure: 1e-6}, {}, tmp_path / "deck.spice", 0.1, False)
    runs.results[job.label] = good
    assert next(r for r in evaluate(spec, runs, chosen) if r.row.id == "tau").passed
    runs.results[job.label] = JobResult(job, False, {row.measure: 1e-6}, {}, tmp_path / "deck.spice", 0.1,
                                        False, "non-convergence (simulation(s) aborted)")
    rr = next(r for r in evaluate(spec, runs, chosen) if r.row.id == "tau")
    assert not rr.passed and "non-convergence" in rr.errors[0] and not rr.values
