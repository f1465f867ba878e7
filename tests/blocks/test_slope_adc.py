"""slope_adc: planted faults make their rows fail on measured figures, and the design passes the same rows. The
diodes' series-resistance correction lives in the model layer (tests/unit/test_diode_rs.py).

Each fault test is two-sided (tests/faultcheck.py): the committed design and the faulted copy run the same rows
at the same corner; the design passes every row with finite figures, the faulted copy gives a finite figure past
the limit of each row the fault must fail, with no run error. The corners are those of CI's short form (the
typical corner, and ff/125 °C/1.98 V for the source-resistance rows), so the clean runs are shared with it."""
import pytest

from faults.netlist import _edit, _sub_param, cap_scale
from nazap.blocks import load_block
from tests.conftest import needs_ngspice, needs_pdk
from tests.faultcheck import assert_caught, assert_passes, measure

pytestmark = [needs_ngspice, needs_pdk]

BLOCK = "slope_adc"
DESIGN = load_block(BLOCK).design
CORNER = "tt_27C_nom"


def _add_line(src, dst, after, line):
    """Copy of the netlist with one device line added after instance `after`."""
    return _edit(src, dst, after, lambda ln: ln + "\n" + line)


def _leak(a, b, length_um):
    """A res_xhigh_po_0p35 resistor from a to b (body on VSS), ≈ 7.37 kΩ per µm of length."""
    return f"XLEAK {a} {b} VSS sky130_fd_pr__res_xhigh_po_0p35 l={length_um}"


def _two_sided(rows, corners, faulted):
    clean = measure(BLOCK, rows, corners, jobs=2)
    faulty = measure(BLOCK, rows, corners, design=faulted, jobs=2)
    assert_passes(clean, rows)
    return clean, faulty


# fault -> rows that must fail at the typical corner (a few seconds each); measured figures, clean -> faulted:
#   ramp_cap_x3          gain error -0.44 -> +97.9 % (limit ±15 %), conversion time 6.1 -> 11.1 µs (limit 10 µs)
#   reset_switch_leak    code errors 0 -> 10 (limit 0); INL 0.15 -> 34 LSB (limit 1)
#   input_pair_mismatch  offset 1.04 -> 103 LSB (limit -1 .. 2.5)
#   tail_x3              supply current 16.0 -> 33.5 µA (limit 25 µA)
#   ramp_leak            INL 0.15 -> 2.8 LSB (limit 1)
FAULTS = {
    "ramp_cap_x3": (lambda d: cap_scale(DESIGN, d, 3.0, inst="XCR1"), ["gain_error", "conversion_time"]),
    # ~1 MΩ across the reset switch (a switch that does not turn off): the ramp settles towards VREFN + 0.5 V
    # within the frame, bends, and the top conversions end far from the fitted line. (The switch removed
    # outright, as before, leaves the ramp unreset: the code test then fits no line and the run has no
    # figures, which is no catch.)
    "reset_switch_leak": (lambda d: _add_line(DESIGN, d, "XSW", _leak("ramp", "VREFN", 140)), ["code_errors", "inl"]),
    "input_pair_mismatch": (lambda d: _edit(DESIGN, d, "XM1", lambda ln: _sub_param(ln, "w", lambda v: "1")),
                            ["offset"]),
    "tail_x3": (lambda d: _edit(DESIGN, d, "XMT", lambda ln: _sub_param(ln, "w", lambda v: "60")),
                ["supply_current"]),
    # ~10 MΩ from the ramp to ground (a leaking capacitor or reset switch): the ramp bends
    "ramp_leak": (lambda d: _add_line(DESIGN, d, "XCR2", _leak("ramp", "VSS", 1360)), ["inl"]),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_planted_fault_fails_its_rows(tmp_path, fault):
    make, rows = FAULTS[fault]
    _, faulty = _two_sided(rows, "typical", make(tmp_path / f"{fault}.spice"))
    for row in rows:
        assert_caught(faulty, row, CORNER)


def test_leaky_input_fails_source_resistance(tmp_path):
    """~10 MΩ from VIN to ground (≈ 50 nA at mid-scale) behind the protection, at ff/125 °C/1.98 V (the rows'
    corner): the largest clean source resistance falls from 200 kΩ to 10 kΩ (limit 100 kΩ), the error at 100 kΩ
    rises from 0.16 to 4.8 LSB (limit 0.5 LSB)."""
    faulted = _add_line(DESIGN, tmp_path / "leaky_vin.spice", "XM1", _leak("VIN", "VSS", 1360))
    rows = ["r_src_max_protected", "err_100k_protected"]
    _, faulty = _two_sided(rows, "ff_125C_high", faulted)
    assert assert_caught(faulty, "r_src_max_protected", "ff_125C_high") <= 30e3
    assert assert_caught(faulty, "err_100k_protected", "ff_125C_high") > 2.0
