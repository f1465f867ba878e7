from nazap.blocks import load_block
from nazap.datasheet.render import write_datasheet
from tests.conftest import CASES, needs_ngspice, needs_pdk


@needs_ngspice
@needs_pdk
def test_datasheet_of_rc_case(tmp_path):
    spec = load_block(str(CASES / "rc_lowpass" / "rc_lowpass.yaml"))
    md = write_datasheet(spec, corners="typical", quiet=True, out_dir=tmp_path)
    text = md.read_text()
    assert "| tau | time constant |" in text and "**pass**" in text
    assert "159.2 kHz" in text
