"""esd_clamp_1v8: the short form passes; planted faults are caught by the named rows; MC seeds."""
import pytest

from faults.netlist import cap_scale, width_scale
from nazap.blocks import load_block
from nazap.cli import main
from nazap.corners import TYPICAL
from nazap.runner import Job, run_jobs
from tests.conftest import needs_ngspice, needs_pdk

pytestmark = [needs_ngspice, needs_pdk]
BLOCK = "esd_clamp_1v8"


def _check(capsys, *extra):
    code = main(["check", BLOCK, "--corners", "extreme", "--mc-runs", "20", "-q", *extra])
    return code, capsys.readouterr().out


def _row_line(out: str, row: str) -> str:
    return next(line for line in out.splitlines() if line.startswith(row + " "))


def test_unfaulted_clamp_passes_short_form(capsys):
    code, out = _check(capsys)
    assert code == 0, out
    for row in ("hold_gate", "clamped_voltage", "turn_on_time", "leakage"):
        assert _row_line(out, row).endswith("PASS")


def test_shrunk_detector_capacitor_fails_hold(tmp_path, capsys):
    spec = load_block(BLOCK)
    faulty = cap_scale(spec.design, tmp_path / "cap_shrunk.spice", 0.3)
    code, out = _check(capsys, "--design", str(faulty))
    assert code == 1
    assert _row_line(out, "hold_gate").endswith("FAIL")
    assert "failing corners: tt_27C_nom=" in out.split("hold_gate", 1)[1]


def test_cut_clamp_width_fails_clamped_voltage(tmp_path, capsys):
    spec = load_block(BLOCK)
    faulty = width_scale(spec.design, tmp_path / "width_cut.spice", 0.4)
    code, out = _check(capsys, "--design", str(faulty))
    assert code == 1
    assert _row_line(out, "clamped_voltage").endswith("FAIL")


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


# the capacitor-cut threshold of the hand analysis (§11, rev B, TC on): bisected ×0.891 holds at all 63
# corners, ×0.869 releases before the end of the pulse at sf/125 °C; run over every corner in `make all`
@pytest.mark.slow
@pytest.mark.parametrize("area_factor,caught", [(0.9, False), (0.85, True)])
def test_capacitor_cut_threshold_over_all_corners(tmp_path, capsys, area_factor, caught):
    spec = load_block(BLOCK)
    faulty = cap_scale(spec.design, tmp_path / f"cap_{area_factor}.spice", area_factor)
    code = main(["check", BLOCK, "--corners", "all", "-q", "--design", str(faulty), "--rows", "hold_gate"])
    line = _row_line(capsys.readouterr().out, "hold_gate")
    assert (code == 1) == caught and line.endswith("FAIL" if caught else "PASS"), line
