"""esd_clamp_3v3: the short form passes; planted faults are caught by the named rows (hand analysis §11, §13).

Every fault test runs the unfaulted design and the faulted copy on the same rows, corners and options
(tests/faultcheck.py): the unfaulted side passes each row with finite figures, the faulted side has a finite
figure past the row's limit at a named corner and no run error (a crash is never a caught fault). A row naming a
docs/unmet.yaml entry is judged on its figures like any other: its listing changes `nazap check`'s exit code, not
these verdicts."""
import pytest

from faults.netlist import cap_scale, width_scale
from nazap.blocks import load_block
from nazap.cli import main
from nazap.corners import corner_set
from tests.conftest import needs_ngspice, needs_pdk
from tests.faultcheck import assert_caught, assert_passes, measure

pytestmark = [needs_ngspice, needs_pdk]
BLOCK = "esd_clamp_3v3"
EXTREME = tuple(c.name for c in corner_set("extreme"))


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


# Each fault below is planted past its bisected threshold (hand analysis §11) and run on the rows that must catch
# it; `caught` lists (row, corner) pairs whose faulted figure must be past the row's limit there. Figures
# (unfaulted -> faulted) as measured on the schematic.
@pytest.mark.parametrize("fault,corners,rows,caught", [
    # detector capacitor cut x0.3: tau too short, the chain releases before the end of the 400 ns pulse.
    # hold_gate 1.00 -> 0.325 (ll/27 °C) ... 0.382 (ff/125 °C/3.63 V), every extreme corner
    ("cap_cut", "extreme", "hold_gate", tuple(("hold_gate", c) for c in EXTREME)),
    # clamp FET width cut x0.3: the clamped voltage at 1.33 A exceeds the 6.6 V limit.
    # clamped_voltage 3.71–4.06 V -> 6.87 V (ss/−40 °C/2.97 V) ... 8.33 V (ff/125 °C/3.63 V), every extreme corner
    ("width_cut", "extreme", "clamped_voltage", tuple(("clamped_voltage", c) for c in EXTREME)),
    # the keeper at half its length (2 um / 0.5 um) wins in subthreshold at power-up and latches the clamp on.
    # power_up_1ms 1.90 uA -> 0.194 A
    ("keeper_short", "fs_125C_high", "power_up_1ms", (("power_up_1ms", "fs_125C_high"),)),
    # the keeper 4x wide (8 um / 1 um, four 2 um fingers) out-pulls N1 at full VDD3: both stiff-rail overshoots fire
    # the clamp from the off state and it stays on, 1.265 A 10 us later (release 1.73 pA (5.5 V), 1.55 pA (6.6 V)
    # -> 1.265 A); droop 0 V -> 126.5 mV = 1.265 A x 0.1 ohm, the release rows' latch at 2e5 times their current
    # (hand analysis section 13). The 6.6 V rows name an unmet entry, which keeps them out of `nazap check`'s exit
    # code: here they are judged on their figures like the 5.5 V rows.
    ("keeper_x4", "tt_m40C_nom",
     "overshoot_5v5_droop,overshoot_6v6_droop,overshoot_5v5_release,overshoot_6v6_release",
     (("overshoot_5v5_droop", "tt_m40C_nom"), ("overshoot_6v6_droop", "tt_m40C_nom"),
      ("overshoot_5v5_release", "tt_m40C_nom"), ("overshoot_6v6_release", "tt_m40C_nom"))),
])
def test_planted_fault_fails_its_row(tmp_path, fault, corners, rows, caught):
    spec = load_block(BLOCK)
    make = {"cap_cut": lambda d: cap_scale(spec.design, d, CAP_CUT),
            "width_cut": lambda d: width_scale(spec.design, d, WIDTH_CUT),
            "keeper_short": lambda d: _keeper_length(spec.design, d, 0.5),
            "keeper_x4": lambda d: width_scale(spec.design, d, 4.0, inst="XPK")}[fault]
    clean = measure(BLOCK, rows, corners, jobs=2)
    faulty = measure(BLOCK, rows, corners, design=make(tmp_path / f"{fault}.spice"), jobs=2)
    assert_passes(clean, rows)
    for row, corner in caught:
        assert_caught(faulty, row, corner)


CAP_CUT = 0.3
WIDTH_CUT = 0.3


def _keeper_length(src, dst, l_um: float):
    """A copy of the netlist with the keeper XPK drawn at length l_um (same width)."""
    text = src.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("XPK "))
    dst.write_text(text.replace(line, line.replace(" l=1 ", f" l={l_um:g} ")))
    assert dst.read_text() != text
    return dst
