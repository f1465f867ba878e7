"""esd_in_1v8 and flash_adc3: short forms pass; planted faults fail their rows on measured figures.

Every fault test is two-sided (tests/faultcheck.py): the unfaulted design runs the same rows at the same corners
with the same options and passes each row with finite figures; the faulted copy gives a finite figure past the
row's limit at a named corner, with no run error. A run error, a missing figure or an unmet-listed row never
stands in for either side (issue 33 §1). The corners are chosen where CI's short form (src/nazap/short_form.py)
runs the same rows on the unfaulted design, so the clean side's runs are shared with `make check-short`."""
import pytest

from faults.netlist import remove
from nazap import short_form
from nazap.blocks import load_block
from tests.conftest import needs_ngspice, needs_pdk
from tests.faultcheck import assert_caught, assert_passes, measure

pytestmark = [needs_ngspice, needs_pdk]
ESD = "esd_in_1v8"
FLASH = "flash_adc3"


def _row(out, row):
    return next(line for line in out.splitlines() if line.startswith(row + " "))


def _short_form(capsys, block):
    """The CI short form of the block's schematic (nazap.short_form: in `make test` the runs check-short made
    before pytest, found in the cache)."""
    code = short_form.main([block, "--mc-runs", "20", "-q"])
    return code, capsys.readouterr().out


def _two_sided(block, rows, corners, faulted, mc_runs=None):
    """(clean, faulty): the committed design and the faulted copy on the same rows, corners and options, each
    bench in the form CI's short form runs it (the source-resistance sweeps without their 300 kΩ segment:
    short_form.SHORT_BENCH); the clean side passes every row with finite figures."""
    clean = measure(block, rows, corners, mc_runs=mc_runs, jobs=2, ci_form=True)
    faulty = measure(block, rows, corners, design=faulted, mc_runs=mc_runs, jobs=2, ci_form=True)
    assert_passes(clean, rows)
    return clean, faulty


def _line_edit(src, dst, inst, edit):
    """Copy of a netlist with the line of instance `inst` (exactly one) rewritten by edit(line)."""
    text = src.read_text()
    [line] = [ln for ln in text.splitlines() if ln.startswith(inst + " ")]
    new = edit(line)
    assert new != line, line
    dst.write_text(text.replace(line, new))
    return dst


def test_flash_adc3_short_form(capsys):
    code, out = _short_form(capsys, "flash_adc3")
    assert code == 0, out
    assert _row(out, "code_errors").endswith("PASS") and _row(out, "offset_mc").endswith("PASS")


def test_esd_in_short_form(capsys):
    code, out = _short_form(capsys, "esd_in_1v8")
    assert code == 0, out


# the down diode removed drives PAD into the up diode's breakdown (pad_neg); the up diode removed, into the down
# diode's (pad_pos). Typical corner, a second each. Measured: pad_pos 3.49 V clean, 12.7 V without XDUP (limit
# 6 V); pad_neg -1.15 V clean, -14.2 V without XDDN (limit -6 V)
PAD_ROWS = ["pad_pos", "pad_neg"]


@pytest.mark.parametrize("diode,row,other", [("XDUP", "pad_pos", "pad_neg"), ("XDDN", "pad_neg", "pad_pos")])
def test_removed_protection_diode_fails_pad_stress(tmp_path, diode, row, other):
    faulted = remove(load_block(ESD).design, tmp_path / f"no_{diode}.spice", diode)
    clean, faulty = _two_sided(ESD, PAD_ROWS, "typical", faulted)
    v = assert_caught(faulty, row, "tt_27C_nom")
    assert abs(v) > 2 * abs(clean[row].values["tt_27C_nom"]), (v, clean[row].values)
    assert_passes(faulty, [other])  # the other polarity still runs through its own diode


# the leakage row can fail: the up-diode drawn with its terminals swapped (VDD to PAD, a schematic error) is
# forward-biased by VDD − PAD over the whole sweep PAD ∈ [0, VDD] (issue 22's leakage definition): far over 1 µA
# at PAD = 0 (the model layer's diodes carry no series resistance: rs = 0, docs/esd_in_1v8_hand_analysis.md §4),
# against nA as designed; the KCL self-check is held on the design only (a forward junction at 1.62 V is no
# leakage bench's operating range).
# (The 3x up-diode this test planted until issue 22 failed the row only through forward conduction with PAD above
# VDD, which is now the report-only row forward_current.)
def test_reversed_up_diode_fails_leakage(tmp_path):
    faulted = _line_edit(load_block(ESD).design, tmp_path / "reversed_dup.spice", "XDUP",
                         lambda ln: ln.replace("XDUP PAD VDD ", "XDUP VDD PAD "))
    rows = ["leakage", "leakage_kcl"]
    clean, faulty = _two_sided(ESD, rows, "ff_125C_low", faulted)
    assert assert_caught(faulty, "leakage", "ff_125C_low") > 1e-4


# a ladder resistor 6x too long moves the transitions by up to 1.5 LSB: the sine test's ENOB (1.74 bits against
# 2.86 clean, limit 2.18) and the source-resistance sweep (no resistance passes: 0 Ω against 100 kΩ, the largest
# of CI's sweep, limit 3 kΩ)
# fail at ff/125 °C/1.98 V, the corner where the short form runs both rows; the INL Monte Carlo (one run, on the
# unmet list only at ff/125 °C, so held here at slow-cold where the design passes) 0.70 LSB against 0.15 (limit
# 0.5). ~115 s on two cores (the faulted runs; the clean sine and sweep are the short form's runs)
def test_ladder_fault_fails_inl_enob_and_source_sweep(tmp_path):
    faulted = _line_edit(load_block(FLASH).design, tmp_path / "long_xl3.spice", "XL3",
                         lambda ln: ln.replace("l=3.5", "l=21"))
    _, faulty = _two_sided(FLASH, ["enob", "r_src_max"], "ff_125C_high", faulted)
    assert assert_caught(faulty, "enob", "ff_125C_high") < 2.0
    assert assert_caught(faulty, "r_src_max", "ff_125C_high") < 3000.0
    _, faulty_mc = _two_sided(FLASH, ["inl_mc"], "ss_m40C_low", faulted, mc_runs=1)
    assert assert_caught(faulty_mc, "inl_mc", "ss_m40C_low") > 0.6


# a leak of 30 kΩ from PAD to VSS (6 µA at mid-range) divides the input by 3 % at a 3 kΩ source:
# ≥ 0.5 LSB at the top of the range, so the protected sweep's largest clean source resistance drops
# to 100 Ω (100 kΩ clean, the largest of CI's sweep), under the 3 kΩ limit; the leakage-limited source
# resistance (37.5 mV / 30 µA) falls to ≈ 1.3 kΩ (11 MΩ clean), under 300 kΩ. At ff/125 °C/1.98 V, where the
# short form runs the sweep (the same figures at 1.62 V)
def test_leaky_pad_fails_source_sweep(tmp_path):
    faulted = tmp_path / "leaky_pad.spice"
    faulted.write_text(load_block(ESD).design.read_text().replace(".ends esd_in_1v8",
                                                                  "Rleak PAD VSS 30k\n.ends esd_in_1v8"))
    _, faulty = _two_sided(ESD, ["r_src_max_protected", "r_src_leak_limit"], "ff_125C_high", faulted)
    assert assert_caught(faulty, "r_src_max_protected", "ff_125C_high") <= 1000.0
    assert assert_caught(faulty, "r_src_leak_limit", "ff_125C_high") == pytest.approx(1.3e3, rel=0.1)
