"""esd_clamp_3v3: the short form passes; planted faults are caught by the named rows (hand analysis §11)."""
import pytest

from faults.netlist import cap_scale, width_scale
from nazap.blocks import load_block
from nazap.cli import main
from tests.conftest import needs_ngspice, needs_pdk

pytestmark = [needs_ngspice, needs_pdk]
BLOCK = "esd_clamp_3v3"


def _row_line(out: str, row: str) -> str:
    return next(line for line in out.splitlines() if line.startswith(row + " "))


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
])
def test_planted_fault_fails_its_row(tmp_path, capsys, fault, corners, rows, failing):
    spec = load_block(BLOCK)
    code, out = _check_rows(capsys, rows, corners)
    assert code == 0, out
    make = {"cap_cut": lambda d: cap_scale(spec.design, d, CAP_CUT),
            "width_cut": lambda d: width_scale(spec.design, d, WIDTH_CUT),
            "keeper_short": lambda d: _keeper_length(spec.design, d, 0.5)}[fault]
    code, out = _check_rows(capsys, rows, corners, design=make(tmp_path / f"{fault}.spice"))
    assert code == 1, out
    assert _row_line(out, failing).endswith("FAIL"), out


CAP_CUT = 0.3
WIDTH_CUT = 0.3


def _keeper_length(src, dst, l_um: float):
    """A copy of the netlist with the keeper XPK drawn at length l_um (same width)."""
    text = src.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("XPK "))
    dst.write_text(text.replace(line, line.replace(" l=1 ", f" l={l_um:g} ")))
    assert dst.read_text() != text
    return dst
