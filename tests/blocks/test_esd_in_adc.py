"""esd_in_1v8 and flash_adc3: short forms pass; a removed protection diode fails the pad-stress row."""
import pytest

from faults.netlist import remove
from nazap.blocks import load_block
from nazap.cli import main
from tests.conftest import needs_ngspice, needs_pdk

pytestmark = [needs_ngspice, needs_pdk]


def _check(capsys, block, *extra):
    code = main(["check", block, "--corners", "extreme", "--mc-runs", "20", "-q", *extra])
    return code, capsys.readouterr().out


def _row(out, row):
    return next(line for line in out.splitlines() if line.startswith(row + " "))


def test_flash_adc3_short_form(capsys):
    code, out = _check(capsys, "flash_adc3")
    assert code == 0, out
    assert _row(out, "code_errors").endswith("PASS") and _row(out, "offset_mc").endswith("PASS")


def test_esd_in_short_form(capsys):
    code, out = _check(capsys, "esd_in_1v8")
    assert code == 0, out


# the down diode removed drives PAD into the up diode's breakdown (pad_neg); since the pad-stress
# bench's vntol fix that run takes seconds, not the ~150 s it took before, so both run in CI
@pytest.mark.parametrize("diode,row", [("XDUP", "pad_pos"), ("XDDN", "pad_neg")])
def test_removed_protection_diode_fails_pad_stress(tmp_path, capsys, diode, row):
    faulty = remove(load_block("esd_in_1v8").design, tmp_path / f"no_{diode}.spice", diode)
    code = main(["check", "esd_in_1v8", "--corners", "typical", "-q", "--design", str(faulty),
                 "--rows", "pad_pos,pad_neg"])
    out = capsys.readouterr().out
    assert code == 1
    assert _row(out, row).endswith("FAIL"), out
    assert "failing corners: tt_27C_nom" in out.split("\n" + row, 1)[1]
