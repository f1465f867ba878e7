"""The row checker held just inside and just past each limit (synthetic figures, no simulation): plain max, plain
min, both sides of a two-sided row, a value exactly at an inclusive and at a strict ("below") limit, a Monte Carlo
row with a single run past its limit, a reported row whose run errored, NaN and a missing figure; then a row over the
five corners of `extreme` with each corner in turn alone just past (or just inside) each side of each limit kind,
or alone without a figure (run error, no figure, NaN, not run), the verdict and the corners the report names.
The same verdict on real runs: tests/unit/test_corner_verdict_runs.py and issue 42's case
(tests/unit/test_shared_case_corner_one_fails.py)."""
import math

import pytest

from nazap.bench import canonical_corner
from nazap.check import check_exit, evaluate, report
from nazap.corners import CORNER_SETS, FAST_HOT_HIGH, SLOW_COLD_LOW, TYPICAL
from nazap.runner import Job, JobResult, RunSet
from nazap.spec import load_spec
from nazap.yield_ import yield_stats
from tests.conftest import named_corners

EPS = 1e-9  # relative step just inside / just past a limit


def _spec(write_spec, spec_text, limits: str, extra: str = ""):
    text = spec_text.replace("    max: 1.0e-6\n", limits) + extra
    return load_spec(write_spec(text))


def _add(rs, corner, value=None, ok=True, mc=None, error=""):
    """Add to rs one result of bench rc_step at corner: a figure tau_s (absent when value is None), or a Monte Carlo
    list of figures; returns rs."""
    job = Job("rc_step", canonical_corner(rs.spec.benches["rc_step"], corner), mc_runs=len(mc) if mc else 0)
    scalars = {} if value is None else {"tau_s": value}
    rs.results[job.label] = JobResult(job, ok, scalars, {"tau_s": mc} if mc else {}, deck=None, elapsed_s=0.0,
                                      cached=False, error=error)
    return rs


def _runs(spec, value=None, ok=True, mc=None, error=""):
    """A RunSet holding one result of bench rc_step at the typical corner (see _add)."""
    return _add(RunSet(spec, "schematic"), TYPICAL, value, ok, mc, error)


def _verdict(spec, runs) -> int:
    return check_exit(spec, evaluate(spec, runs, (TYPICAL,)))


LIMITS = {
    "max": ("    max: 1.0e-6\n", [(1e-6 * (1 - EPS), 0), (1e-6, 0), (1e-6 * (1 + EPS), 1)]),
    "min": ("    min: 1.0e-6\n", [(1e-6 * (1 + EPS), 0), (1e-6, 0), (1e-6 * (1 - EPS), 1)]),
    "two-sided low": ("    min: 1.0e-6\n    max: 2.0e-6\n", [(1e-6 * (1 + EPS), 0), (1e-6 * (1 - EPS), 1)]),
    "two-sided high": ("    min: 1.0e-6\n    max: 2.0e-6\n", [(2e-6 * (1 - EPS), 0), (2e-6 * (1 + EPS), 1)]),
    # the brief's "below 1 µA": exactly at the limit fails
    "strict max": ("    max: 1.0e-6\n    strict: true\n", [(1e-6 * (1 - EPS), 0), (1e-6, 1), (1e-6 * (1 + EPS), 1)]),
    "strict min": ("    min: 1.0e-6\n    strict: true\n", [(1e-6 * (1 + EPS), 0), (1e-6, 1)]),
}


@pytest.mark.parametrize("kind", LIMITS)
def test_each_side_of_each_limit(write_spec, spec_text, kind):
    limits, cases = LIMITS[kind]
    spec = _spec(write_spec, spec_text, limits)
    for value, code in cases:
        assert _verdict(spec, _runs(spec, value)) == code, (kind, value)


def test_strict_row_prints_below(write_spec, spec_text):
    spec = _spec(write_spec, spec_text, "    max: 1.0e-6\n    strict: true\n")
    assert spec.row("tau").limit_text() == "< 1 µs"
    assert _spec(write_spec, spec_text, "    max: 1.0e-6\n").row("tau").limit_text() == "≤ 1 µs"


def test_strict_must_be_a_boolean(write_spec, spec_text):
    from nazap.errors import NazapError
    with pytest.raises(NazapError, match="strict"):
        _spec(write_spec, spec_text, "    max: 1.0e-6\n    strict: yes please\n")


@pytest.mark.parametrize("strict", [False, True])
def test_monte_carlo_row_with_one_run_past_the_limit_fails(write_spec, spec_text, strict):
    extra = "    montecarlo: {runs: 20, seed: 1}\n"
    spec = _spec(write_spec, spec_text, "    max: 1.0e-6\n" + ("    strict: true\n" if strict else ""), extra)
    inside = [0.5e-6] * 19 + [1e-6 * (1 - EPS)]
    assert _verdict(spec, _runs(spec, mc=inside)) == 0
    assert _verdict(spec, _runs(spec, mc=[0.5e-6] * 19 + [1e-6 * (1 + EPS)])) == 1
    at_limit = _verdict(spec, _runs(spec, mc=[0.5e-6] * 19 + [1e-6]))
    assert at_limit == (1 if strict else 0)
    assert yield_stats([1e-6], None, 1e-6, strict=True).passed == 0
    assert yield_stats([1e-6], None, 1e-6).passed == 1


def test_monte_carlo_row_that_lost_a_run_fails(write_spec, spec_text):
    spec = _spec(write_spec, spec_text, "    max: 1.0e-6\n", "    montecarlo: {runs: 20, seed: 1}\n")
    runs = _runs(spec, mc=[0.5e-6] * 20)
    res = next(iter(runs.results.values()))
    res.mc["tau_s"] = [0.5e-6] * 19  # the chunk asked for 20 runs and returned 19
    assert _verdict(spec, runs) == 1


def test_nan_and_a_missing_figure_fail(write_spec, spec_text):
    spec = _spec(write_spec, spec_text, "    max: 1.0e-6\n")
    assert _verdict(spec, _runs(spec, math.nan)) == 1
    assert _verdict(spec, _runs(spec, None)) == 1  # the run printed no tau_s
    assert _verdict(spec, RunSet(spec, "schematic")) == 1  # not run at all
    assert _verdict(spec, _runs(spec, 0.5e-6)) == 0


def test_a_reported_row_whose_run_errored_reaches_the_exit_code(write_spec, spec_text):
    spec = _spec(write_spec, spec_text, "    report_only: true\n")
    assert _verdict(spec, _runs(spec, 123.0)) == 0  # any figure is reported
    assert _verdict(spec, _runs(spec, 0.5e-6, ok=False, error="ngspice: timestep too small")) == 1
    assert _verdict(spec, _runs(spec, None)) == 1  # no figure printed
    assert _verdict(spec, _runs(spec, math.nan)) == 1  # the measurement failed
    results = evaluate(spec, _runs(spec, 0.5e-6, ok=False, error="ngspice: timestep too small"), (TYPICAL,))
    assert "timestep too small" in results[0].errors[0]


def test_a_failed_run_fails_a_limit_row_even_with_a_figure(write_spec, spec_text):
    spec = _spec(write_spec, spec_text, "    max: 1.0e-6\n")
    assert _verdict(spec, _runs(spec, 0.5e-6, ok=False, error="aborted")) == 1


def test_an_unmet_entry_scoped_to_one_view_spares_that_view_only(write_spec, spec_text, monkeypatch, tmp_path):
    import nazap.unmet
    listed = tmp_path / "unmet.yaml"
    listed.write_text("- {id: x, figure: f, target: t, measured: m, planned: p, analysis: none yet, attempts: []}\n")
    monkeypatch.setattr(nazap.unmet, "unmet_path", lambda: listed)
    spec = _spec(write_spec, spec_text, "    max: 1.0e-6\n    unmet: x\n    unmet_view: extracted\n")
    past = _runs(spec, 1e-6 * (1 + EPS))
    assert check_exit(spec, evaluate(spec, past, (TYPICAL,)), "extracted") == 0
    assert check_exit(spec, evaluate(spec, past, (TYPICAL,)), "schematic") == 1
    both = _spec(write_spec, spec_text, "    max: 1.0e-6\n    unmet: x\n")
    assert check_exit(both, evaluate(both, _runs(both, 2e-6), (TYPICAL,)), "schematic") == 0


AREA_ROW = ("  - id: area\n    parameter: area\n    measure: area_um2\n    unit: µm²\n    max: 15000\n"
            "    source: test\n")


@pytest.mark.parametrize("area,fails", [(14999.0, False), (15000.0, False), (15001.0, True), (None, True)])
def test_the_sign_off_holds_a_layout_row(write_spec, spec_text, area, fails):
    """The area row (a layout figure, no bench) is held by the sign-off: just past its limit fails."""
    from nazap.signoff import layout_row_failures
    spec = load_spec(write_spec(spec_text + AREA_ROW))
    failures, listed = layout_row_failures(spec, {"area_um2": area})
    assert bool(failures) == fails and not listed


def test_a_layout_row_listed_unmet_is_printed_but_spares_the_sign_off(write_spec, spec_text):
    from nazap.signoff import layout_row_failures
    spec = load_spec(write_spec(spec_text + AREA_ROW + "    unmet: x\n"))
    failures, listed = layout_row_failures(spec, {"area_um2": 15781.0})
    assert not failures and listed and "listed unmet: x" in listed[0]


def test_a_bench_less_row_measures_only_a_layout_figure(write_spec, spec_text):
    from nazap.errors import NazapError
    with pytest.raises(NazapError, match="layout figure"):
        load_spec(write_spec(spec_text + AREA_ROW.replace("area_um2", "tau_s")))
    with pytest.raises(NazapError, match="needs a bench or a layout measure"):
        load_spec(write_spec(spec_text + AREA_ROW.replace("    measure: area_um2\n", "")))


@pytest.mark.parametrize("side", ["low", "high"])
def test_two_sided_monte_carlo_row_with_one_run_past_either_limit_fails(write_spec, spec_text, side):
    spec = _spec(write_spec, spec_text, "    min: -1.0e-6\n    max: 1.0e-6\n", "    montecarlo: {runs: 20, seed: 1}\n")
    edge = -1e-6 if side == "low" else 1e-6
    runs = [0.0] * 19
    assert _verdict(spec, _runs(spec, mc=runs + [edge * (1 - EPS)])) == 0
    assert _verdict(spec, _runs(spec, mc=runs + [edge * (1 + EPS)])) == 1
    assert _verdict(spec, _runs(spec, mc=runs + [math.nan])) == 1  # a run that gave no figure


def _listed(monkeypatch, tmp_path):
    import nazap.unmet
    listed = tmp_path / "unmet.yaml"
    listed.write_text("- {id: x, figure: f, target: t, measured: m, planned: p, analysis: none yet, attempts: []}\n")
    monkeypatch.setattr(nazap.unmet, "unmet_path", lambda: listed)


def test_the_unmet_list_excuses_only_a_measured_miss(write_spec, spec_text, monkeypatch, tmp_path):
    """A listed row past its limit on a measured figure spares the exit code; the same row with a run error, NaN
    or no figure is "no result" and does not."""
    _listed(monkeypatch, tmp_path)
    spec = _spec(write_spec, spec_text, "    max: 1.0e-6\n    unmet: x\n")
    assert _verdict(spec, _runs(spec, 2e-6)) == 0
    for runs in (_runs(spec, 0.5e-6, ok=False, error="ngspice crashed"), _runs(spec, math.nan), _runs(spec, None)):
        results = evaluate(spec, runs, (TYPICAL,))
        assert check_exit(spec, results) == 1
        text = report(spec, results, "schematic")
        assert "NO RESULT" in text and "no result at: tt_27C_nom" in text and "listed unmet" not in text


def test_a_listed_row_that_passes_everywhere_is_reported_as_met(write_spec, spec_text, monkeypatch, tmp_path):
    _listed(monkeypatch, tmp_path)
    spec = _spec(write_spec, spec_text, "    max: 1.0e-6\n    unmet: x\n", "    corners: typical\n")
    results = evaluate(spec, _runs(spec, 0.5e-6), (TYPICAL,))
    assert check_exit(spec, results) == 0
    assert "now met" in report(spec, results, "schematic") and "tau (x)" in report(spec, results, "schematic")
    # run at a subset of its corners only (a short form): no claim that the entry can go
    wide = _spec(write_spec, spec_text, "    max: 1.0e-6\n    unmet: x\n")
    assert "now met" not in report(wide, evaluate(wide, _runs(wide, 0.5e-6), (TYPICAL,)), "schematic")


# ---- a row held over several corners: one corner just past a limit, or without a figure, while the others pass
EXTREME = CORNER_SETS["extreme"]
NOT_RUN = object()  # the corner's run is missing from the run set


def _runs_over(spec, figures: dict, mc: dict | None = None):
    """A RunSet holding one result of bench rc_step per corner of the `extreme` set. figures maps a corner name to
    its figure tau_s (s), None (the run printed no tau_s), keywords of _add (e.g. a run error) or NOT_RUN;
    mc maps a corner name to its Monte Carlo figures (s) instead."""
    rs = RunSet(spec, "schematic")
    for c in EXTREME:
        got = (mc or figures)[c.name]
        if got is NOT_RUN:
            continue
        if mc:
            _add(rs, c, mc=got)
        else:
            _add(rs, c, **(got if isinstance(got, dict) else {"value": got}))
    return rs


# kind -> (limits, figure at the other corners, the lone corner just inside, just past) in s
ONE_CORNER = {
    "max": ("    max: 1.0e-6\n", 0.5e-6, 1e-6 * (1 - EPS), 1e-6 * (1 + EPS)),
    "min": ("    min: 1.0e-6\n", 2e-6, 1e-6 * (1 + EPS), 1e-6 * (1 - EPS)),
    "two-sided low": ("    min: 1.0e-6\n    max: 2.0e-6\n", 1.5e-6, 1e-6 * (1 + EPS), 1e-6 * (1 - EPS)),
    "two-sided high": ("    min: 1.0e-6\n    max: 2.0e-6\n", 1.5e-6, 2e-6 * (1 - EPS), 2e-6 * (1 + EPS)),
    "strict max": ("    max: 1.0e-6\n    strict: true\n", 0.5e-6, 1e-6 * (1 - EPS), 1e-6),
    "strict min": ("    min: 1.0e-6\n    strict: true\n", 2e-6, 1e-6 * (1 + EPS), 1e-6),
}


@pytest.mark.parametrize("lone", [c.name for c in EXTREME])
@pytest.mark.parametrize("kind", ONE_CORNER)
def test_one_corner_just_past_a_limit_fails_the_row_naming_that_corner_alone(write_spec, spec_text, kind, lone):
    """Over the five corners of `extreme`, each corner in turn just past each side of each limit kind while the
    other four pass: FAIL, exit 1, that corner alone named; the same corner just inside: PASS, exit 0."""
    limits, elsewhere, inside, past = ONE_CORNER[kind]
    spec = _spec(write_spec, spec_text, limits)
    for value, code in ((inside, 0), (past, 1)):
        figures = {c.name: elsewhere for c in EXTREME} | {lone: value}
        results = evaluate(spec, _runs_over(spec, figures), EXTREME)
        assert check_exit(spec, results) == code, (kind, lone, value)
        rr, = results
        assert set(rr.values) == set(figures) and not rr.errors
        assert rr.failures == ([lone] if code else [])
        text = report(spec, results, "schematic")
        assert text.splitlines()[2].endswith("FAIL" if code else "PASS")
        assert named_corners(text, "failing corners:") == ([lone] if code else [])
        assert named_corners(text, "no result at:") == []


NO_FIGURE = {
    "run error": {"value": 0.5e-6, "ok": False, "error": "ngspice exit code 3"},
    "no figure": None,
    "NaN": math.nan,
    "failed measure": {"value": math.nan, "ok": False, "error": "measure failed: tau_s"},
    "not run": NOT_RUN,
}


@pytest.mark.parametrize("lone", [c.name for c in EXTREME])
@pytest.mark.parametrize("kind", NO_FIGURE)
def test_one_corner_without_a_figure_is_no_result_naming_that_corner_alone(write_spec, spec_text, kind, lone):
    """One corner errored, printed no figure, NaN or was not run while the other four pass: NO RESULT, exit 1,
    that corner alone listed; a reported row fails the same way (a row listed unmet: the next test)."""
    for limits in ("    min: 1.0e-6\n    max: 2.0e-6\n", "    report_only: true\n"):
        spec = _spec(write_spec, spec_text, limits)
        figures = {c.name: 1.5e-6 for c in EXTREME} | {lone: NO_FIGURE[kind]}
        results = evaluate(spec, _runs_over(spec, figures), EXTREME)
        assert check_exit(spec, results) == 1, (kind, lone, limits)
        rr, = results
        assert rr.no_result and not rr.failures and set(rr.values) <= set(figures)
        assert {e.split(":", 1)[0] for e in rr.errors} == {lone}
        text = report(spec, results, "schematic")
        assert text.splitlines()[2].endswith("NO RESULT")
        assert named_corners(text, "no result at:") == [lone] and named_corners(text, "failing corners:") == []


def test_a_listed_row_is_excused_past_a_limit_at_one_corner_but_not_without_a_figure_there(
        write_spec, spec_text, monkeypatch, tmp_path):
    _listed(monkeypatch, tmp_path)
    spec = _spec(write_spec, spec_text, "    max: 1.0e-6\n    unmet: x\n")
    hot = FAST_HOT_HIGH.name
    past = {c.name: 0.5e-6 for c in EXTREME} | {hot: 1e-6 * (1 + EPS)}
    assert check_exit(spec, evaluate(spec, _runs_over(spec, past), EXTREME)) == 0
    for kind, figure in NO_FIGURE.items():
        results = evaluate(spec, _runs_over(spec, past | {SLOW_COLD_LOW.name: figure}), EXTREME)
        assert check_exit(spec, results) == 1, kind
        assert named_corners(report(spec, results, "schematic"), "no result at:") == [SLOW_COLD_LOW.name]


@pytest.mark.parametrize("lone", [c.name for c in EXTREME])
@pytest.mark.parametrize("side", ["low", "high"])
def test_a_monte_carlo_row_with_one_run_past_at_one_corner_fails_naming_that_corner_alone(write_spec, spec_text,
                                                                                         side, lone):
    """A two-sided Monte Carlo row over the five corners: one run at one corner just past either limit fails
    naming that corner alone; just inside passes; a corner whose runs came back one short is no result there."""
    spec = _spec(write_spec, spec_text, "    min: -1.0e-6\n    max: 1.0e-6\n",
                 "    montecarlo: {runs: 20, seed: 1, corners: [extreme]}\n")
    edge = -1e-6 if side == "low" else 1e-6
    for value, code in ((edge * (1 - EPS), 0), (edge * (1 + EPS), 1)):
        mc = {c.name: [0.0] * 20 for c in EXTREME} | {lone: [0.0] * 19 + [value]}
        results = evaluate(spec, _runs_over(spec, {}, mc), EXTREME)
        assert check_exit(spec, results) == code, (side, lone, value)
        rr, = results
        assert set(rr.mc) == set(mc) and not rr.errors
        assert rr.failures == ([f"{lone} (MC 19/20 pass)"] if code else [])
    runs = _runs_over(spec, {}, {c.name: [0.0] * 20 for c in EXTREME})
    short = next(r for r in runs.results.values() if r.job.corner.name == lone)
    short.mc["tau_s"] = [0.0] * 19
    rr, = evaluate(spec, runs, EXTREME)
    assert check_exit(spec, [rr]) == 1 and not rr.failures
    assert {e.split(":", 1)[0] for e in rr.errors} == {lone}
