"""slope_adc: planted faults make their rows fail (and the design passes the same rows). The diodes'
series-resistance correction lives in the model layer (tests/unit/test_diode_rs.py)."""
from pathlib import Path

import pytest

from faults.netlist import _edit, _sub_param, cap_scale, remove
from nazap.blocks import load_block
from nazap.cli import main
from tests.conftest import needs_ngspice, needs_pdk

pytestmark = [needs_ngspice, needs_pdk]

DESIGN = load_block("slope_adc").design


def _check(capsys, rows, design=None, corners="typical"):
    args = ["check", "slope_adc", "--corners", corners, "-q", "--rows", ",".join(rows)]
    if design:
        args += ["--design", str(design)]
    code = main(args)
    return code, capsys.readouterr().out


def _verdict(out, row):
    line = next(ln for ln in out.splitlines() if ln.startswith(row + " "))
    return line.split()[-1]


def _add_line(src, dst, after, line):
    """Copy of the netlist with one device line added after instance `after`."""
    return _edit(src, dst, after, lambda ln: ln + "\n" + line)


# fault -> rows that must fail (each run at the typical corner, a few seconds)
FAULTS = {
    "ramp_cap_x3": (lambda d: cap_scale(DESIGN, d, 3.0, inst="XCR1"), ["gain_error", "conversion_time"]),
    "reset_switch_removed": (lambda d: remove(DESIGN, d, "XSW"), ["code_errors"]),
    "input_pair_mismatch": (lambda d: _edit(DESIGN, d, "XM1", lambda ln: _sub_param(ln, "w", lambda v: "1")),
                            ["offset"]),
    "tail_x3": (lambda d: _edit(DESIGN, d, "XMT", lambda ln: _sub_param(ln, "w", lambda v: "60")),
                ["supply_current"]),
    # ~10 MΩ from the ramp to ground (a leaking capacitor or reset switch): the ramp bends
    "ramp_leak": (lambda d: _add_line(DESIGN, d, "XCR2", "XLEAK ramp VSS sky130_fd_pr__res_xhigh_po_0p35 l=1360"),
                  ["inl"]),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_planted_fault_fails_its_rows(tmp_path, capsys, fault):
    make, rows = FAULTS[fault]
    faulty = make(tmp_path / f"{fault}.spice")
    code, out = _check(capsys, rows, faulty)
    assert code == 1, out
    for row in rows:
        assert _verdict(out, row) == "FAIL", out


def test_design_passes_the_faulted_rows(capsys):
    rows = sorted({r for _, rs in FAULTS.values() for r in rs})
    code, out = _check(capsys, rows)
    assert code == 0, out


def test_leaky_input_fails_source_resistance(tmp_path, capsys):
    """~10 MΩ from VIN to ground (≈ 50 nA at mid-scale) behind the protection: R_S ≥ 100 kΩ is lost."""
    faulty = _add_line(DESIGN, tmp_path / "leaky_vin.spice", "XM1",
                       "XLEAK VIN VSS sky130_fd_pr__res_xhigh_po_0p35 l=1360")
    code, out = _check(capsys, ["r_src_max_protected", "err_100k_protected"], faulty, corners="ff_125C_high")
    assert code == 1, out
    assert _verdict(out, "r_src_max_protected") == "FAIL", out
