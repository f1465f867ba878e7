"""The verdict of a row held over several corners, on real ngspice runs: one corner just past a limit, or without a
figure, while the other corners pass.

The block (tests/cases/rc_corners/) is an RC low-pass whose resistor has a temperature coefficient, so its τ is
highest at the hot corner and lowest at the cold one. Its hand analysis gives those corners; the kit's figures
give the limits. A limit set at the highest (lowest) measured τ, one part in 10⁹ past it, must fail that corner
alone; one part in 10⁹ inside it, it must pass. A strict limit set at the figure itself must fail, and an inclusive
one must pass. Each corner in turn is then made to give no figure, in five ways: a silent run, a run that prints
its figure but exits with an error, a run that prints another figure only, a measurement that finds no crossing and
a figure that is not finite (NaN).
Each must be NO RESULT at that corner alone. The Monte Carlo verdict is held the same way on a small nfet's drain
current at the slow-cold, typical and fast-hot corners (tests/cases/mc_nfet/). The synthetic form, with every
corner as the one past each limit kind, is in tests/unit/test_row_gate.py."""
import pytest

from nazap.blocks import load_block
from nazap.check import check_exit, evaluate, report
from nazap.corners import CORNER_SETS, FAST_HOT_HIGH, SLOW_COLD_LOW, TYPICAL
from nazap.session import Target, characterize_many
from tests.conftest import CASES, named_corners, needs_ngspice, needs_pdk

EXTREME = CORNER_SETS["extreme"]
EPS = 1e-9  # relative step just past / just inside a limit
RC_SPEC = CASES / "rc_corners" / "rc_corners.yaml"
# how a corner's run gives no figure (the bench's no_figure) -> what the row's error there says
NO_FIGURE = {"silent": "no NAZAP figures", "exit": "ngspice exit code 3", "other": "printed no figure 'tau_s'",
             "meas": "no NAZAP figures", "inf": "measure failed: tau_s"}
TNOM_C = 27.0


def planted_tau_s(temp_C: float) -> float:
    """τ in s of rc_tc.spice at temp_C (°C), by hand: R·(1 + tc1·(T − 27 °C))·C."""
    return 20e3 * (1 + 0.004 * (temp_C - TNOM_C)) * 50e-12


RC_LIMITS = "    min: 0.5e-6\n    max: 2.0e-6\n"  # the RC row's limits as rc_corners.yaml writes them
MC_LIMITS = "    max: 1.0e-3\n"  # the nfet row's, as mc_nfet.yaml writes them


def _with_limits(spec, old: str, new: str, name: str):
    """A copy of the spec, beside it as <name>.yaml, with the row's limits `old` replaced by `new` (YAML lines)."""
    text = spec.path.read_text()
    assert old in text, f"{spec.path} writes no {old!r}"
    path = spec.path.parent / f"{name}.yaml"
    path.write_text(text.replace(old, new))
    return load_block(str(path))


@pytest.fixture(scope="module")
def rc_runs(tmp_path_factory):
    """The RC block's spec (a copy) and the results of its runs over `extreme`: unbroken, then each corner in turn
    giving no figure in each way (one run queue)."""
    folder = tmp_path_factory.mktemp("rc_corners")
    for f in RC_SPEC.parent.iterdir():
        (folder / f.name).write_bytes(f.read_bytes())
    spec = load_block(str(folder / RC_SPEC.name))
    targets = [Target(spec, corners="extreme")] + [
        Target(spec, corners="extreme", tag=f"_{how}_{c.name}",
               bench_params={"rc_tc_step": {"no_figure_at": c.name, "no_figure": how}})
        for how in NO_FIGURE for c in EXTREME]
    done = characterize_many(targets, quiet=True)
    return spec, {t.tag: runs for t, runs, _ in done}


@needs_ngspice
@needs_pdk
def test_the_figures_follow_the_hand_analysis(rc_runs):
    spec, runs = rc_runs
    rr, = evaluate(spec, runs[""], EXTREME)
    assert not rr.errors and set(rr.values) == {c.name for c in EXTREME}
    for c in EXTREME:
        assert rr.values[c.name] == pytest.approx(planted_tau_s(c.temp_C), rel=1e-3), c.name


@needs_ngspice
@needs_pdk
@pytest.mark.parametrize("side", ["max", "min"])
def test_one_corner_just_past_a_limit_fails_naming_it_alone(rc_runs, side):
    """The hot corner past a max, the cold corner past a min (the hand analysis's choice, not the figures'); each
    just inside passes; a strict limit at the figure itself fails, an inclusive one passes."""
    spec, runs = rc_runs
    rr, = evaluate(spec, runs[""], EXTREME)
    lone = FAST_HOT_HIGH.name if side == "max" else SLOW_COLD_LOW.name
    edge = rr.values[lone]
    sign = 1 if side == "max" else -1
    cases = [(f"    {side}: {edge * (1 - sign * EPS)!r}\n", [lone]),
             (f"    {side}: {edge * (1 + sign * EPS)!r}\n", []),
             (f"    {side}: {edge!r}\n", []),
             (f"    {side}: {edge!r}\n    strict: true\n", [lone])]
    other = "min: 0.5e-6" if side == "max" else "max: 2.0e-6"
    cases += [(limits + f"    {other}\n", want) for limits, want in cases]  # the same on a two-sided row
    for i, (limits, want) in enumerate(cases):
        variant = _with_limits(spec, RC_LIMITS, limits, f"_{side}_{i}")
        results = evaluate(variant, runs[""], EXTREME)
        assert check_exit(variant, results) == int(bool(want)), limits
        rr, = results
        assert rr.failures == want and not rr.errors, limits
        text = report(variant, results, "schematic")
        assert text.splitlines()[2].endswith("FAIL" if want else "PASS"), text
        assert named_corners(text, "failing corners:") == want and not named_corners(text, "no result at:"), text


@needs_ngspice
@needs_pdk
@pytest.mark.parametrize("how", NO_FIGURE)
def test_one_corner_without_a_figure_is_no_result_naming_it_alone(rc_runs, how):
    spec, runs = rc_runs
    for c in EXTREME:
        results = evaluate(spec, runs[f"_{how}_{c.name}"], EXTREME)
        assert check_exit(spec, results) == 1, (how, c.name)
        rr, = results
        assert not rr.failures and set(rr.values) <= {k.name for k in EXTREME} - {c.name}, (how, c.name)
        assert [e.split(":", 1)[0] for e in rr.errors] == [c.name], rr.errors
        assert NO_FIGURE[how] in rr.errors[0], rr.errors
        text = report(spec, results, "schematic")
        assert text.splitlines()[2].endswith("NO RESULT"), text
        assert named_corners(text, "no result at:") == [c.name] and not named_corners(text, "failing corners:")


MC_SPEC = CASES / "mc_nfet" / "mc_nfet.yaml"
MC_CORNERS = (SLOW_COLD_LOW, TYPICAL, FAST_HOT_HIGH)
MC_RUNS = 5


@pytest.fixture(scope="module")
def mc_runs(tmp_path_factory):
    """The small nfet's spec, its bench depending on section and temperature, its Monte Carlo row at slow-cold,
    typical and fast-hot, and its runs there."""
    folder = tmp_path_factory.mktemp("mc_corners")
    for f in MC_SPEC.parent.iterdir():
        (folder / f.name).write_bytes(f.read_bytes())
    text = MC_SPEC.read_text().replace("depends_on: [section]", "depends_on: [section, temp]").replace(
        "corners: [tt_27C_nom, ff_125C_high]", "corners: [" + ", ".join(c.name for c in MC_CORNERS) + "]")
    (folder / "mc_corners.yaml").write_text(text.replace("block: mc_nfet", "block: mc_nfet_corners"))
    spec = load_block(str(folder / "mc_corners.yaml"))
    chosen = ",".join(c.name for c in MC_CORNERS)
    (_, runs, _), = characterize_many([Target(spec, corners=chosen)], mc_runs=MC_RUNS, quiet=True)
    return spec, runs


@needs_ngspice
@needs_pdk
@pytest.mark.parametrize("side", ["max", "min"])
def test_a_monte_carlo_row_with_one_run_past_at_one_corner_fails_naming_it_alone(mc_runs, side):
    """The fast-hot corner's largest drain current just past a max, the slow-cold corner's smallest just past a
    min: that corner alone fails, with one run of MC_RUNS; just inside, every corner passes."""
    spec, runs = mc_runs
    rr, = evaluate(spec, runs, MC_CORNERS)
    assert not rr.errors and all(len(v) == MC_RUNS for v in rr.mc_values.values())
    lone = FAST_HOT_HIGH.name if side == "max" else SLOW_COLD_LOW.name
    pick = max if side == "max" else min
    edge = pick(rr.mc_values[lone])
    others = [v for c, vs in rr.mc_values.items() if c != lone for v in vs]
    assert pick(others + [edge]) == edge and edge not in others, (side, rr.mc_values)  # slow-cold < fast-hot
    sign = 1 if side == "max" else -1
    for value, want in ((edge * (1 - sign * EPS), [f"{lone} (MC {MC_RUNS - 1}/{MC_RUNS} pass)"]),
                        (edge * (1 + sign * EPS), [])):
        variant = _with_limits(spec, MC_LIMITS, f"    {side}: {value!r}\n", f"_{side}_{bool(want)}")
        results = evaluate(variant, runs, MC_CORNERS)
        assert check_exit(variant, results) == int(bool(want)), (side, value)
        assert results[0].failures == want and not results[0].errors, results[0].failures
