"""esd_in_1v8 and flash_adc3: short forms pass; a removed protection diode fails the pad-stress row."""
import pytest

from faults.netlist import remove
from nazap.blocks import load_block
from nazap.cli import main
from tests.conftest import needs_ngspice, needs_pdk

pytestmark = [needs_ngspice, needs_pdk]


def _check(capsys, block, *extra):
    code = main(["check", block, "--corners", "extreme_leakage", "--mc-runs", "20", "-q", *extra])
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


# the leakage row can fail: the up-diode drawn 3x larger (area and perimeter) carries ≈ 1.3 µA forward
# at ff/125 °C/1.62 V with PAD at 1.8 V (0.45 µA as designed), over the 1 µA limit
def test_larger_up_diode_fails_leakage(tmp_path, capsys):
    src = load_block("esd_in_1v8").design
    text = src.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("XDUP "))
    big = line.replace("area=400", "area=1200").replace("perim=1040", "perim=3120")
    assert big != line
    faulty = tmp_path / "big_dup.spice"
    faulty.write_text(text.replace(line, big))
    args = ["check", "esd_in_1v8", "--corners", "ff_125C_low", "-q", "--rows", "leakage,leakage_kcl"]
    code = main([*args, "--design", str(faulty)])
    out = capsys.readouterr().out
    assert code == 1 and _row(out, "leakage").endswith("FAIL"), out
    assert _row(out, "leakage_kcl").endswith("PASS"), out
    assert main(args) == 0, capsys.readouterr().out
