"""The fault-test helpers (tests/faultcheck.py) on the RC example: a planted value fault is caught on a measured
figure and the design passes; a run error planted in place of the fault does not count as caught."""
import pytest

from tests.conftest import CASES, needs_ngspice
from tests.faultcheck import assert_caught, assert_passes, measure

SPEC = str(CASES / "rc_lowpass" / "rc_lowpass.yaml")
pytestmark = needs_ngspice


def _copy(tmp_path, name: str, old: str, new: str):
    text = (CASES / "rc_lowpass" / "rc_lowpass.spice").read_text()
    assert old in text
    p = tmp_path / name
    p.write_text(text.replace(old, new))
    return p


def test_a_measured_fault_is_caught_and_the_design_passes(tmp_path):
    clean = measure(SPEC, "tau", "typical", jobs=1)
    assert_passes(clean, "tau")
    faulty = measure(SPEC, "tau", "typical", design=_copy(tmp_path, "r_x2.spice", "R1 IN OUT 10k", "R1 IN OUT 20k"),
                     jobs=1)
    assert assert_caught(faulty, "tau", "tt_27C_nom") == pytest.approx(2e-6, rel=0.02)
    with pytest.raises(AssertionError, match="fails without the fault"):
        assert_passes(faulty, "tau")


def test_a_run_error_in_place_of_a_fault_is_not_caught(tmp_path):
    """The netlist names a device model that does not exist: ngspice stops, the row has no figure; the fault
    test's `caught` must fail (it used to match the FAIL a run error prints)."""
    broken = _copy(tmp_path, "no_model.spice", "C1 OUT GND 100p", "C1 OUT GND 100p\nD1 OUT GND no_such_model")
    faulty = measure(SPEC, "tau", "typical", design=broken, jobs=1)
    assert faulty["tau"].errors and not faulty["tau"].passed  # the checker: no result, not a pass
    with pytest.raises(AssertionError, match="run error, no measurement"):
        assert_caught(faulty, "tau", "tt_27C_nom")
