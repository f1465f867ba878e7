from nazap.blocks import load_block
from nazap.check import RowResult
from nazap.datasheet.render import _worst_delta, write_datasheet
from nazap.spec import Row
from tests.conftest import CASES, needs_ngspice, needs_pdk


@needs_ngspice
@needs_pdk
def test_datasheet_of_rc_case(tmp_path):
    spec = load_block(str(CASES / "rc_lowpass" / "rc_lowpass.yaml"))
    md = write_datasheet(spec, corners="typical", quiet=True, out_dir=tmp_path)
    text = md.read_text()
    assert "| tau | time constant |" in text and "**pass**" in text
    assert "159.2 kHz" in text


def _row(**limits):
    return Row(id="r", parameter="p", unit="V", bench="b", measure="m", source="s", brief="b", **limits)


def test_worst_delta_takes_the_side_of_the_limit():
    sch = {"tt_27C_nom": 3.3, "ff_125C_high": 3.6, "ss_m40C_low": 3.0}
    ext = {"tt_27C_nom": 4.8, "ff_125C_high": 4.9, "ss_m40C_low": 4.7}
    upper = _row(max=6.0)
    assert _worst_delta(RowResult(upper, dict(sch)), RowResult(upper, dict(ext))) == "1.3 V"
    lower = _row(min=-6.0)
    assert _worst_delta(RowResult(lower, dict(sch)), RowResult(lower, dict(ext))) == "1.7 V"
    reported = _row()
    assert _worst_delta(RowResult(reported, dict(sch)), RowResult(reported, dict(ext))) == "1.5 V"
    assert _worst_delta(RowResult(upper, dict(sch)), None) == "—"
