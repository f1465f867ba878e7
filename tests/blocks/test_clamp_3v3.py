"""esd_clamp_3v3: the short form passes; planted faults are caught by the named rows (hand analysis §11)."""
import re

import pytest

from faults.netlist import cap_scale, width_scale
from nazap.blocks import load_block
from nazap.cli import main
from tests.conftest import needs_ngspice, needs_pdk

pytestmark = [needs_ngspice, needs_pdk]
BLOCK = "esd_clamp_3v3"


def _row_line(out: str, row: str) -> str:
    return next(line for line in out.splitlines() if line.startswith(row + " "))


def _failed(out: str, row: str) -> bool:
    """The row's verdict is FAIL, also when the row names a docs/unmet.yaml entry ("FAIL (listed unmet: ...)"),
    which keeps it out of the exit code."""
    return re.search(r"\sFAIL( \(listed unmet: [^)]*\))?$", _row_line(out, row)) is not None


def _check_rows(capsys, rows: str, corners: str = "extreme", design=None):
    """check only `rows` at `corners` (on a faulted copy if design); return the exit code and the table."""
    cmd = ["check", BLOCK, "--corners", corners, "--mc-runs", "20", "-q", "-j", "2", "--rows", rows]
    cmd += ["--design", str(design)] if design else []
    code = main(cmd)
    return code, capsys.readouterr().out


def test_unfaulted_clamp_passes_short_form(capsys):
    code, out = _check_rows(capsys, "rc_constant,turn_on_time,hold_gate,clamped_voltage,leakage,leakage_mc")
    assert code == 0, out
    for row in ("hold_gate", "clamped_voltage", "turn_on_time", "leakage"):
        assert _row_line(out, row).endswith("PASS")


# Each fault below is planted past its bisected threshold (hand analysis §11) and run on the rows that must
# catch it; the unfaulted design passes the same rows at the same corners (run first).
@pytest.mark.parametrize("fault,corners,rows,failing", [
    # detector capacitor cut: tau too short, the chain releases before the end of the 400 ns pulse
    ("cap_cut", "extreme", "hold_gate", "hold_gate"),
    # clamp FET width cut: the clamped voltage at 1.33 A exceeds the 6.6 V limit
    ("width_cut", "extreme", "clamped_voltage", "clamped_voltage"),
    # the keeper at half its length (2 um / 0.5 um) wins in subthreshold at power-up and latches the clamp on
    ("keeper_short", "fs_125C_high", "power_up_1ms", "power_up_1ms"),
    # the keeper 4x wide (8 um / 1 um, four 2 um fingers) out-pulls N1 at full VDD3: both stiff-rail overshoots fire
    # the clamp from the off state and it stays on, 1.27 A 10 us later: droop 127 mV = 1.27 A x 0.1 ohm, the
    # release rows' latch at 2e5 times their current (hand analysis section 13). The 6.6 V rows name an unmet entry
    # (they print FAIL but leave the exit code alone); the 5.5 V rows make it 1.
    ("keeper_x4", "tt_m40C_nom",
     "overshoot_5v5_droop,overshoot_6v6_droop,overshoot_5v5_release,overshoot_6v6_release",
     ("overshoot_5v5_droop", "overshoot_6v6_droop", "overshoot_5v5_release", "overshoot_6v6_release")),
])
def test_planted_fault_fails_its_row(tmp_path, capsys, fault, corners, rows, failing):
    spec = load_block(BLOCK)
    failing = (failing,) if isinstance(failing, str) else failing
    code, out = _check_rows(capsys, rows, corners)
    assert code == 0, out
    for row in failing:  # a row naming an unmet entry leaves the exit code alone: read its verdict
        assert _row_line(out, row).endswith("PASS"), out
    make = {"cap_cut": lambda d: cap_scale(spec.design, d, CAP_CUT),
            "width_cut": lambda d: width_scale(spec.design, d, WIDTH_CUT),
            "keeper_short": lambda d: _keeper_length(spec.design, d, 0.5),
            "keeper_x4": lambda d: width_scale(spec.design, d, 4.0, inst="XPK")}[fault]
    code, out = _check_rows(capsys, rows, corners, design=make(tmp_path / f"{fault}.spice"))
    assert code == 1, out
    for row in failing:
        assert _failed(out, row), out


CAP_CUT = 0.3
WIDTH_CUT = 0.3


def _keeper_length(src, dst, l_um: float):
    """A copy of the netlist with the keeper XPK drawn at length l_um (same width)."""
    text = src.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("XPK "))
    dst.write_text(text.replace(line, line.replace(" l=1 ", f" l={l_um:g} ")))
    assert dst.read_text() != text
    return dst
