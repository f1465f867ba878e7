import os

import pytest

from nazap.cli import main
from tests.conftest import CASES, needs_ngspice, needs_pdk

RC = str(CASES / "rc_lowpass" / "rc_lowpass.yaml")


@needs_ngspice
@needs_pdk
def test_check_passes_and_fails_with_named_row(tmp_path, capsys):
    assert main(["check", RC, "--corners", "typical", "-q"]) == 0
    tight = tmp_path / "tight.yaml"
    tight.write_text(open(RC).read().replace("max: 1.01e-6", "max: 0.995e-6"))
    for f in ("rc_lowpass.spice", "rc_step.spice.j2"):
        (tmp_path / f).write_text((CASES / "rc_lowpass" / f).read_text())
    assert main(["check", str(tight), "--corners", "typical", "-q"]) == 1
    out = capsys.readouterr().out
    assert "tau" in out and "FAIL" in out and "failing corners: tt_27C_nom" in out


def test_unknown_block(capsys):
    assert main(["check", "no_such_block"]) == 2
    assert "unknown block 'no_such_block'" in capsys.readouterr().err


def test_ngspice_not_found(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "/nonexistent")
    assert main(["check", RC, "--corners", "typical", "-q", "--no-cache"]) == 2
    assert "ngspice not found on PATH" in capsys.readouterr().err


def test_help_on_each_command(capsys):
    for cmd in ("run", "check", "datasheet"):
        with pytest.raises(SystemExit) as e:
            main([cmd, "--help"])
        assert e.value.code == 0
    assert "--mc-runs" in capsys.readouterr().out


@needs_ngspice
@needs_pdk
def test_several_blocks_share_one_queue_and_each_is_checked(tmp_path, capsys):
    """`nazap check A B`: one run queue, a report and a verdict per block; one failing block fails the call."""
    mc = str(CASES / "mc_nfet" / "mc_nfet.yaml")
    assert main(["check", RC, f"{mc}:schematic", "--corners", "typical", "--mc-runs", "5"]) == 0
    captured = capsys.readouterr()
    assert "rc_lowpass (schematic view)" in captured.out and "mc_nfet (schematic view)" in captured.out
    assert "queue rc_lowpass schematic rc_step/tt_27C_nom" in captured.err  # progress names block and view
    tight = tmp_path / "tight.yaml"
    tight.write_text(open(RC).read().replace("max: 1.01e-6", "max: 0.995e-6"))
    for f in ("rc_lowpass.spice", "rc_step.spice.j2"):
        (tmp_path / f).write_text((CASES / "rc_lowpass" / f).read_text())
    assert main(["check", mc, str(tight), "--corners", "typical", "--mc-runs", "5", "-q"]) == 1


def test_unknown_view_of_a_target_is_bad_input(capsys):
    assert main(["check", RC, f"{RC}:layout", "-q"]) == 2
    assert "unknown view 'layout'" in capsys.readouterr().err
