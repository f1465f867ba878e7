"""esd_clamp_1v8: the short form passes; planted faults are caught by the named rows; MC seeds."""
import pytest

from faults.netlist import cap_scale, keeper_on_vdd, keeper_rev_b, remove, width_scale
from nazap import short_form
from nazap.blocks import load_block
from nazap.cli import main
from nazap.corners import TYPICAL
from nazap.runner import Job, run_jobs
from tests.conftest import needs_ngspice, needs_pdk, unmet_slow

pytestmark = [needs_ngspice, needs_pdk]
BLOCK = "esd_clamp_1v8"


def _check(capsys, *extra):
    code = main(["check", BLOCK, "--corners", "extreme", "--mc-runs", "20", "-q", *extra])
    return code, capsys.readouterr().out


def _row_line(out: str, row: str) -> str:
    return next(line for line in out.splitlines() if line.startswith(row + " "))


def test_unfaulted_clamp_passes_short_form(capsys):
    """The CI short form of the schematic (nazap.short_form: every row, the release rows and their Monte Carlo at
    their argued corners; `make check-short` then finds these runs in the cache)."""
    code = short_form.main([BLOCK, "--mc-runs", "20", "-q"])
    out = capsys.readouterr().out
    assert code == 0, out
    for row in ("hold_gate", "clamped_voltage", "turn_on_time", "leakage", "power_up_release", "glitch_release",
                "powered_hbm_release", "release_mc", "release_mc_global"):
        assert _row_line(out, row).endswith("PASS"), row


def test_shrunk_detector_capacitor_fails_hold(tmp_path, capsys):
    spec = load_block(BLOCK)
    faulty = cap_scale(spec.design, tmp_path / "cap_shrunk.spice", 0.3)
    code, out = _check(capsys, "--design", str(faulty), "--rows", "hold_gate,turn_on_time")
    assert code == 1
    assert _row_line(out, "hold_gate").endswith("FAIL")
    assert "failing corners: tt_27C_nom=" in out.split("hold_gate", 1)[1]


def test_cut_clamp_width_fails_clamped_voltage(tmp_path, capsys):
    spec = load_block(BLOCK)
    faulty = width_scale(spec.design, tmp_path / "width_cut.spice", 0.4)
    code, out = _check(capsys, "--design", str(faulty), "--rows", "clamped_voltage,tlp_voltage")
    assert code == 1
    assert _row_line(out, "clamped_voltage").endswith("FAIL")


def _check_rows(capsys, design, corners: str, rows: str):
    """check only `rows` at `corners` on a faulted copy (a Monte Carlo row with 5 runs); return the exit code and
    the printed table."""
    code = main(["check", BLOCK, "--corners", corners, "-q", "-j", "2", "--no-cache", "--design", str(design),
                 "--rows", rows, "--mc-runs", "5"])
    return code, capsys.readouterr().out


# Planted faults for the rev B and rev C rows (hand analysis §8, §9, §11, §14). Each runs the unfaulted design on
# the same rows and corner first, so the test shows the check passes without the fault and fails with it.
@pytest.mark.parametrize("fault,corners,rows,failing", [
    # rev C: the rev B keeper put back (8 um / 0.5 um from VDD, no timer): after a fast power-up it out-pulls the
    # first inverter's lvt nfet at the slow hot corner and the clamp stays on (0.87 A)
    ("keeper_rev_b", "ss_125C_high", "power_up_release,release_mc", ("power_up_release", "release_mc")),
    # rev C: the timer's capacitor x 0.3 (its tau below 1.5 x the detector's): the keeper's supply fades before
    # the 400 ns pulse ends and the clamp lets go at the fast-tau corner
    ("timer_cap_x0.3", "ll_27C_nom", "hold_gate", ("hold_gate",)),
    # rev C: the timer's resistor open (ntim never rises: the keeper is always supplied): after an HBM event on the
    # powered rail the clamp holds itself on at the cold slow corner (0.25 A)
    ("timer_open", "ss_m40C_low", "powered_hbm_release", ("powered_hbm_release",)),
    # a detector capacitor 4x larger (tau x4): a supply ramp of 5 us still fires the clamp
    ("cap_x4", "hh_m40C_nom", "power_up_fire_ramp", ("power_up_fire_ramp",)),
    # a clamp FET 2x wider sinks more than the 4 A current-density limit during the 3.6 V overshoot
    ("width_x2", "tt_m40C_nom", "overshoot_3v6_current", ("overshoot_3v6_current",)),
    # rev C: the keeper (16 um / 0.5 um) with its source on VDD instead of the timer's nk (the timer forgotten in
    # the wiring): both stiff-rail overshoots fire the clamp from the off state and it stays on, 0.69 A 10 us later:
    # droop 69 mV = 0.69 A x 0.1 ohm, the release rows' latch at 2e5 times their current (hand analysis section 15)
    ("keeper_on_vdd", "tt_125C_nom",
     "overshoot_3v0_droop,overshoot_3v6_droop,overshoot_3v0_release,overshoot_3v6_release",
     ("overshoot_3v0_droop", "overshoot_3v6_droop", "overshoot_3v0_release", "overshoot_3v6_release")),
])
def test_rev_b_rows_catch_their_fault(tmp_path, capsys, fault, corners, rows, failing):
    spec = load_block(BLOCK)
    code, out = _check_rows(capsys, spec.design, corners, rows)
    assert code == 0, out
    make = {"keeper_rev_b": lambda d: keeper_rev_b(spec.design, d),
            "timer_cap_x0.3": lambda d: cap_scale(spec.design, d, 0.3, inst="XCtim"),
            "timer_open": lambda d: remove(spec.design, d, "XRtim"),
            "cap_x4": lambda d: cap_scale(spec.design, d, 4.0),
            "width_x2": lambda d: width_scale(spec.design, d, 2.0),
            "keeper_on_vdd": lambda d: keeper_on_vdd(spec.design, d)}[fault]
    code, out = _check_rows(capsys, make(tmp_path / f"{fault}.spice"), corners, rows)
    assert code == 1, out
    for row in failing:
        assert _row_line(out, row).endswith("FAIL"), out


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
# corners, ×0.8344 releases before the end of the pulse at sf/125 °C and ll/125 °C; run over every corner in `make all`
@unmet_slow("ci-slow-tests")
@pytest.mark.parametrize("area_factor,caught", [(0.85, False), (0.8, True)])
def test_capacitor_cut_threshold_over_all_corners(tmp_path, capsys, area_factor, caught):
    spec = load_block(BLOCK)
    faulty = cap_scale(spec.design, tmp_path / f"cap_{area_factor}.spice", area_factor)
    code = main(["check", BLOCK, "--corners", "all", "-q", "--design", str(faulty), "--rows", "hold_gate"])
    line = _row_line(capsys.readouterr().out, "hold_gate")
    assert (code == 1) == caught and line.endswith("FAIL" if caught else "PASS"), line
