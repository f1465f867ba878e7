"""esd_clamp_1v8: the short form passes; planted faults are caught by the named rows; MC seeds.

Every fault test runs the unfaulted design and the faulted copy on the same rows, corners and options
(tests/faultcheck.py): the unfaulted side passes each row with finite figures, the faulted side has a finite
figure past the row's limit at a named corner and no run error (a crash is never a caught fault)."""
import math
import re

import pytest

from faults.netlist import cap_scale, keeper_on_vdd, keeper_rev_b, remove, width_scale
from nazap import short_form
from nazap.blocks import load_block
from nazap.cli import main
from nazap.corners import TYPICAL, corner_set
from nazap.runner import Job, run_jobs
from nazap.session import Target, characterize_many, design_tag
from tests.conftest import needs_ngspice, needs_pdk
from tests.faultcheck import assert_caught, assert_measured, assert_passes, measure

pytestmark = [needs_ngspice, needs_pdk]
BLOCK = "esd_clamp_1v8"
EXTREME = [c.name for c in corner_set("extreme")]


def _row_line(out: str, row: str) -> str:
    return next(line for line in out.splitlines() if line.startswith(row + " "))


def _both_sides(faulted, rows: str, corners: str, mc_runs: int | None = None):
    """The unfaulted design and the faulted copy on the same rows, corners and options; the unfaulted one passes
    every row (finite figures, no run error). Returns the faulted copy's {row id: RowResult}."""
    clean = measure(BLOCK, rows, corners, mc_runs=mc_runs, jobs=2)
    faulty = measure(BLOCK, rows, corners, design=faulted, mc_runs=mc_runs, jobs=2)
    assert_passes(clean, rows)
    return faulty


def test_unfaulted_clamp_passes_short_form(capsys):
    """The CI short form of the schematic (nazap.short_form: every row, the release rows and their Monte Carlo at
    their argued corners; in `make test` check-short made these runs before pytest, found in the cache)."""
    code = short_form.main([BLOCK, "--mc-runs", "20", "-q"])
    out = capsys.readouterr().out
    assert code == 0, out
    for row in ("hold_gate", "clamped_voltage", "turn_on_time", "leakage", "power_up_release", "glitch_release",
                "powered_hbm_release", "release_mc", "release_mc_global"):
        assert _row_line(out, row).endswith("PASS"), row


# The CI cuts of the detector capacitor and of the clamp FET (hand analysis §7, §11): far past their thresholds, so
# caught at every extreme corner.
def test_shrunk_detector_capacitor_fails_hold(tmp_path):
    """Detector capacitor area x0.3 (tau x0.3): the chain releases long before the end of the 400 ns pulse.
    Unfaulted: hold_gate 1.00 at every extreme corner; faulted: 0.27 (ll/27 °C) ... 0.30 (hh/27 °C)."""
    spec = load_block(BLOCK)
    rows = "hold_gate,turn_on_time"
    faulty = _both_sides(cap_scale(spec.design, tmp_path / "cap_shrunk.spice", 0.3), rows, "extreme")
    for corner in EXTREME:
        assert_caught(faulty, "hold_gate", corner)
    assert_measured(faulty["turn_on_time"])  # the same runs, none in error (a released clamp also reads 198 ns
    # at ff/125 °C and ll/27 °C: past the 20 ns limit, a consequence of the hold lost, not asserted)


def test_cut_clamp_width_fails_clamped_voltage(tmp_path):
    """Clamp FET width x0.4: the clamped voltage at 1.33 A passes 3.6 V. Unfaulted: 2.51–2.71 V; faulted:
    3.86 V (ss/−40 °C/1.62 V) ... 5.05 V (ff/125 °C/1.98 V). tlp_voltage is reported (no limit): measured."""
    spec = load_block(BLOCK)
    rows = "clamped_voltage,tlp_voltage"
    faulty = _both_sides(width_scale(spec.design, tmp_path / "width_cut.spice", 0.4), rows, "extreme")
    for corner in EXTREME:
        assert_caught(faulty, "clamped_voltage", corner)
    assert_measured(faulty["tlp_voltage"])


# Planted faults for the rev B and rev C rows (hand analysis §8, §9, §14, §15), each at the one corner the analysis
# names; `caught` lists (row, corner) pairs whose faulted figure must be past the row's limit there. Figures
# (unfaulted -> faulted) as measured on the schematic.
@pytest.mark.parametrize("fault,corners,rows,mc_runs,caught", [
    # rev C: the rev B keeper put back (8 um / 0.5 um from VDD, no timer): after a fast power-up it out-pulls the
    # first inverter's lvt nfet at the slow hot corner and the clamp stays on. power_up_release 93.9 nA -> 0.865 A;
    # release_mc (5 runs of per-instance mismatch): worst 94.8 nA -> every run 0.865 A
    ("keeper_rev_b", "ss_125C_high", "power_up_release,release_mc", 5,
     (("power_up_release", "ss_125C_high"), ("release_mc", "ss_125C_high"))),
    # rev C: the timer's capacitor x 0.3 (its tau below 1.5 x the detector's): the keeper's supply fades before
    # the 400 ns pulse ends and the clamp lets go at the fast-tau corner. hold_gate 1.00 -> 0.397
    ("timer_cap_x0.3", "ll_27C_nom", "hold_gate", None, (("hold_gate", "ll_27C_nom"),)),
    # rev C: the timer's resistor open (ntim never rises: the keeper is always supplied): after an HBM event on the
    # powered rail the clamp holds itself on at the cold slow corner. powered_hbm_release 29.8 pA -> 0.254 A
    ("timer_open", "ss_m40C_low", "powered_hbm_release", None, (("powered_hbm_release", "ss_m40C_low"),)),
    # a detector capacitor 4x larger (tau x4): a supply ramp of 5 us still fires the clamp.
    # power_up_fire_ramp 1.65 us -> 7.04 us (limit 5 us)
    ("cap_x4", "hh_m40C_nom", "power_up_fire_ramp", None, (("power_up_fire_ramp", "hh_m40C_nom"),)),
    # a clamp FET 2x wider sinks more than the 4 A current-density limit during the 3.6 V overshoot.
    # overshoot_3v6_current 2.72 A -> 4.93 A
    ("width_x2", "tt_m40C_nom", "overshoot_3v6_current", None, (("overshoot_3v6_current", "tt_m40C_nom"),)),
    # rev C: the keeper (16 um / 0.5 um) with its source on VDD instead of the timer's nk (the timer forgotten in
    # the wiring): both stiff-rail overshoots fire the clamp from the off state and it stays on, 0.691 A 10 us
    # later (release 123 nA -> 0.691 A); droop 0 (222 aV) -> 69.1 mV = 0.691 A x 0.1 ohm, the release rows' latch at
    # 2e5 times their current (hand analysis section 15)
    ("keeper_on_vdd", "tt_125C_nom",
     "overshoot_3v0_droop,overshoot_3v6_droop,overshoot_3v0_release,overshoot_3v6_release", None,
     (("overshoot_3v0_droop", "tt_125C_nom"), ("overshoot_3v6_droop", "tt_125C_nom"),
      ("overshoot_3v0_release", "tt_125C_nom"), ("overshoot_3v6_release", "tt_125C_nom"))),
])
def test_rev_b_rows_catch_their_fault(tmp_path, fault, corners, rows, mc_runs, caught):
    spec = load_block(BLOCK)
    make = {"keeper_rev_b": lambda d: keeper_rev_b(spec.design, d),
            "timer_cap_x0.3": lambda d: cap_scale(spec.design, d, 0.3, inst="XCtim"),
            "timer_open": lambda d: remove(spec.design, d, "XRtim"),
            "cap_x4": lambda d: cap_scale(spec.design, d, 4.0),
            "width_x2": lambda d: width_scale(spec.design, d, 2.0),
            "keeper_on_vdd": lambda d: keeper_on_vdd(spec.design, d)}[fault]
    faulty = _both_sides(make(tmp_path / f"{fault}.spice"), rows, corners, mc_runs)
    for row, corner in caught:
        assert_caught(faulty, row, corner)


# The capacitor-cut threshold in CI, two-sided, at the corners where it bites (hand analysis §14: bisected x0.8438
# holds at all 63 corners, x0.8344 releases before the end of the pulse at sf/125 °C and ll/125 °C). The turn-on
# bench depends on section and temperature only, so the three supplies of a corner are one run each.
# Measured: x0.85 holds 1.00 at both; x0.8 gives 0.368 (sf/125 °C) and 0.3595 (ll/125 °C), and also 0.3596 at
# ll/27 °C (not a corner of the bisected threshold). The 63-corner bracket stays in the slow test below.
THRESHOLD_CORNERS = [f"{s}_125C_{v}" for s in ("sf", "ll") for v in ("low", "nom", "high")]


def test_capacitor_cut_threshold_where_it_bites(tmp_path):
    spec = load_block(BLOCK)
    corners = ",".join(THRESHOLD_CORNERS)
    holds = measure(BLOCK, "hold_gate", corners, design=cap_scale(spec.design, tmp_path / "cap_0.85.spice", 0.85),
                    jobs=2)
    caught = measure(BLOCK, "hold_gate", corners, design=cap_scale(spec.design, tmp_path / "cap_0.8.spice", 0.8),
                     jobs=2)
    assert_passes(holds, "hold_gate")
    assert set(holds["hold_gate"].values) == set(THRESHOLD_CORNERS)
    for corner in THRESHOLD_CORNERS:
        assert_caught(caught, "hold_gate", corner)


def test_monte_carlo_seed_reproducible():
    spec = load_block(BLOCK)

    def leak(seed):
        job = Job("clamp_leakage", TYPICAL, 5, seed)
        r = run_jobs(spec, "schematic", [job], use_cache=False, quiet=True, tag="@seedtest").get(job)
        assert r.ok, r.error
        return r.mc["i_leak_A"]

    a, b, c = leak(7), leak(7), leak(8)
    assert len(a) == 5 and a == b
    assert a != c
    assert len(set(a)) > 1  # mismatch varies from run to run


# the capacitor-cut threshold of the hand analysis (§14, rev C, TC on): bisected ×0.8438 holds at all 63
# corners, ×0.8344 releases before the end of the pulse at sf/125 °C and ll/125 °C; over every corner, in CI too (the
# turn-on bench depends on section and temperature only: 21 distinct runs a factor, ~11 s on two cores)
@pytest.mark.parametrize("area_factor,caught", [(0.85, False), (0.8, True)])
def test_capacitor_cut_threshold_over_all_corners(tmp_path, capsys, area_factor, caught):
    spec = load_block(BLOCK)
    faulty = cap_scale(spec.design, tmp_path / f"cap_{area_factor}.spice", area_factor)
    code = main(["check", BLOCK, "--corners", "all", "-q", "--design", str(faulty), "--rows", "hold_gate"])
    line = _row_line(capsys.readouterr().out, "hold_gate")
    assert (code == 1) == caught and line.endswith("FAIL" if caught else "PASS"), line


# The worst member of a set (issue 40). Two benches run a set of stimuli and report the largest current after them
# and which member it came from: clamp_glitch (12 glitches; the clamp current 10 us after each) and
# clamp_power_up_release (6 ramps; the supply current 20 us after each). Unfaulted, every member releases to the
# leakage, within 1 % of one another: keeping the smallest, the first or the last member for the largest then
# changes no verdict, and no comparison can tell. With the keeper's source on VDD (keeper_on_vdd) at ss/125 °C/1.98 V
# part of each set latches and the rest releases (measured: every positive glitch 0.801 A, every negative one 94 nA;
# the 10 ns, 100 ns and 1 us ramps 0.865 A, the slower three 94 nA). The row must then FAIL with the largest member's
# figure, and its choice row name a member of that figure; with the set as the spec has it (the latching members
# first) and reversed (last), so that keeping the first, the last or the smallest member each fails in one order.
WORST_OF_SET_CORNER = "ss_125C_high"
WORST_OF_SET = {  # bench: (row, its choice row, the set's parameter)
    "clamp_glitch": ("glitch_release", "glitch_release_worst_V", "glitches_V"),
    "clamp_power_up_release": ("power_up_release", "power_up_release_ramp", "ramps_s"),
}


def _members(bench: str, scalars: dict[str, float], params: dict) -> dict[float, float]:
    """{member's choice value (the glitch step in V, the ramp in s): its largest figure in A} from the bench's
    per-member lines (i_after_p500mV_10ns_A ...; i_after_r<k>_A, k indexing the set as rendered)."""
    out: dict[float, float] = {}
    for name, value in scalars.items():
        if bench == "clamp_glitch":
            m = re.fullmatch(r"i_after_([pm])(\d+(?:\.\d+)?)mV_[\d.]+ns_A", name)
            key = m and (1 if m.group(1) == "p" else -1) * float(m.group(2)) * 1e-3
        else:
            m = re.fullmatch(r"i_after_r(\d+)_A", name)
            key = m and params["ramps_s"][int(m.group(1))]
        if m:
            out[key] = max(out.get(key, -math.inf), value)
    return out


@pytest.mark.parametrize("order", ["as specified", "reversed"])
@pytest.mark.parametrize("bench", sorted(WORST_OF_SET))
def test_the_worst_member_of_a_set_is_reported(tmp_path, bench, order):
    spec = load_block(BLOCK)
    row, choice, param = WORST_OF_SET[bench]
    params = dict(spec.benches[bench].params)
    if order == "reversed":
        params[param] = list(reversed(params[param]))
    faulted = keeper_on_vdd(spec.design, tmp_path / "keeper_on_vdd.spice")
    tag = design_tag(faulted) + ("@reversed" if order == "reversed" else "")
    target = Target(spec, "schematic", WORST_OF_SET_CORNER, (row, choice), tag, faulted,
                    {bench: {param: params[param]}} if order == "reversed" else None)
    [(_, runs, results)] = characterize_many([target], n_jobs=1, quiet=True)
    [res] = runs.results.values()
    assert res.ok, res.error
    members = _members(bench, res.scalars, params)
    assert len(members) == len(params[param]), f"per-member figures missing: {res.scalars}"
    rr = {r.row.id: r for r in results}
    worst = max(members.values())
    assert [m for m, v in members.items() if spec.row(row).passes(v)], \
        f"no member of the set releases: the planted fault no longer tells the worst member from the others {members}"
    figure = assert_caught(rr, row, WORST_OF_SET_CORNER)
    assert figure == worst, f"{row} reports {figure:g} A, the set's largest is {worst:g} A ({members})"
    chosen = rr[choice].values[WORST_OF_SET_CORNER]
    assert any(math.isclose(chosen, m, rel_tol=1e-9) and v == worst for m, v in members.items()), \
        f"{choice} names {chosen:g}, not a member of figure {worst:g} A ({members})"
