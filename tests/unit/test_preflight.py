"""Defect 6 of issue 12: what every run needs is checked once before any simulation; a missing
product is bad input (exit 2, one message naming it), not a design failure repeated per run."""
import pytest

from nazap.cli import main
from tests.conftest import CASES, needs_ngspice

RC = str(CASES / "rc_lowpass" / "rc_lowpass.yaml")
ARGS = ["check", RC, "--corners", "extreme", "--no-cache", "-q"]


def _once(capsys, *needles):
    cap = capsys.readouterr()
    assert cap.err.count("nazap: error:") == 1, cap.err
    assert "failing row" not in cap.out, cap.out
    for n in needles:
        assert n in cap.err, cap.err
    return cap.err


@needs_ngspice
def test_missing_pdk(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    assert main(ARGS) == 2
    _once(capsys, "PDK not found", str(tmp_path / "nowhere"))


@needs_ngspice
def test_empty_pdk(monkeypatch, tmp_path, capsys):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert main(ARGS) == 2
    _once(capsys, "model library missing", "sky130.lib.spice")


@needs_ngspice
@pytest.mark.needs("PDK_ROOT")
def test_netlist_without_the_subckt(tmp_path, capsys):
    other = tmp_path / "other.spice"
    other.write_text(".subckt something_else IN OUT GND\nR1 IN OUT 1k\n.ends\n")
    assert main(ARGS + ["--design", str(other)]) == 2
    _once(capsys, str(other), "no subcircuit 'rc_lowpass'")


@needs_ngspice
@pytest.mark.needs("PDK_ROOT")
def test_extracted_view_before_signoff(capsys):
    assert main(ARGS + ["--view", "extracted"]) == 2
    _once(capsys, "no extracted view of rc_lowpass", "make signoff")
