"""esd_in_1v8 and flash_adc3: short forms pass; a removed protection diode fails the pad-stress row."""
import re

import pytest

from faults.netlist import remove
from nazap import short_form
from nazap.blocks import load_block
from nazap.cli import main
from tests.conftest import needs_ngspice, needs_pdk

pytestmark = [needs_ngspice, needs_pdk]


def _row(out, row):
    return next(line for line in out.splitlines() if line.startswith(row + " "))


def _short_form(capsys, block):
    """The CI short form of the block's schematic (nazap.short_form: the runs `make check-short` then finds
    in the cache)."""
    code = short_form.main([block, "--mc-runs", "20", "-q"])
    return code, capsys.readouterr().out


def test_flash_adc3_short_form(capsys):
    code, out = _short_form(capsys, "flash_adc3")
    assert code == 0, out
    assert _row(out, "code_errors").endswith("PASS") and _row(out, "offset_mc").endswith("PASS")


def test_esd_in_short_form(capsys):
    code, out = _short_form(capsys, "esd_in_1v8")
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


# a ladder resistor 6x too long moves the transitions by up to 1.5 LSB: the INL Monte Carlo, the sine
# test's ENOB (1.7 bits by hand, limit 2.1) and the source-resistance sweep (no resistance passes) fail;
# one corner (slow-cold, in all three rows' sets) and one Monte Carlo run keep it to ~3 CPU-min
def test_ladder_fault_fails_inl_enob_and_source_sweep(tmp_path, capsys):
    src = load_block("flash_adc3").design
    text = src.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("XL3 "))
    faulty = tmp_path / "long_xl3.spice"
    faulty.write_text(text.replace(line, line.replace("l=3.5", "l=21")))
    code = main(["check", "flash_adc3", "--corners", "ss_m40C_low", "--mc-runs", "1", "-q", "-j", "2",
                 "--design", str(faulty), "--rows", "inl_mc,enob,r_src_max"])
    out = capsys.readouterr().out
    assert code == 1, out
    for row in ("inl_mc", "enob", "r_src_max"):  # inl_mc fails whether or not the unmet list names it
        assert re.search(r"  FAIL( \(listed unmet: [\w-]+\))?$", _row(out, row)), out


# a leak of 30 kΩ from PAD to VSS (6 µA at mid-range) divides the input by 3 % at a 3 kΩ source:
# ≥ 0.5 LSB at the top of the range, so the protected sweep's largest clean source resistance drops
# to 100 Ω, under the 3 kΩ limit; the leakage-limited source resistance (37.5 mV / 30 µA) falls to ≈ 1.3 kΩ
def test_leaky_pad_fails_source_sweep(tmp_path, capsys):
    src = load_block("esd_in_1v8").design
    faulty = tmp_path / "leaky_pad.spice"
    faulty.write_text(src.read_text().replace(".ends esd_in_1v8", "Rleak PAD VSS 30k\n.ends esd_in_1v8"))
    code = main(["check", "esd_in_1v8", "--corners", "ff_125C_low", "-q", "--design", str(faulty),
                 "--rows", "r_src_max_protected,r_src_leak_limit"])
    out = capsys.readouterr().out
    assert code == 1 and _row(out, "r_src_max_protected").endswith("FAIL"), out
    assert _row(out, "r_src_leak_limit").endswith("FAIL"), out
