"""A bench that includes another block's netlist beside its DUT (pipeline_adc's pipe_protected: esd_in_1v8's
extracted view in front of the stage) takes the file from the kit: under pdk.BUILD (NAZAP_BUILD), and an error
naming the file when it is missing (issue 33 §4: the template read ../build/ directly, and the run cache skipped
the missing include silently)."""
import re

import pytest

from nazap import bench, pdk
from nazap.blocks import load_block
from nazap.corners import by_name
from nazap.errors import NazapError
from nazap.runner import _key


@pytest.fixture
def empty_build(tmp_path, monkeypatch):
    """pdk.BUILD at an empty folder; the model library stubbed (these decks are rendered, not simulated)."""
    build = tmp_path / "build"
    build.mkdir()
    monkeypatch.setattr(pdk, "BUILD", build)
    monkeypatch.setattr(pdk, "corner_lib", lambda section, *a, **k: tmp_path / f"sky130_{section}.lib.spice")
    return build


def _esd_includes(text: str) -> list[str]:
    """The files a deck includes whose name is esd_in_1v8's (the header's model library and DUT left aside)."""
    return [f for f in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I) if "esd_in_1v8" in f]


def _protected():
    spec = load_block("pipeline_adc")
    b = spec.benches["pipe_protected"]
    assert b.template.name == "pipe_stage.spice.j2" and b.params["esd_view"] == "extracted"
    assert any(c["esd"] for c in b.params["cases"])
    return spec, b


def test_missing_extracted_neighbour_is_an_error_naming_the_file(empty_build):
    spec, b = _protected()
    missing = empty_build / "signoff" / "esd_in_1v8" / "esd_in_1v8.pex.spice"
    with pytest.raises(NazapError) as e:
        bench.render(spec, b, by_name("ss_m40C_low"), "schematic")
    assert str(missing) in str(e.value)
    assert "pipeline_adc bench pipe_protected" in str(e.value) and "esd_in_1v8 (extracted view)" in str(e.value)


def test_extracted_neighbour_comes_from_the_build_folder(empty_build):
    spec, b = _protected()
    pex = empty_build / "signoff" / "esd_in_1v8" / "esd_in_1v8.pex.spice"
    pex.parent.mkdir(parents=True)
    pex.write_text(".subckt esd_in_1v8 PAD CORE VDD VSS\nR0 PAD CORE 10\n.ends\n")
    deck = bench.render(spec, b, by_name("ss_m40C_low"), "schematic")
    assert _esd_includes(deck.text) == [str(pex)]  # not <project>/build/signoff/...: the kit's build folder
    # the run cache's key reads the included file: a changed extracted neighbour is a new key
    key = _key(deck)
    pex.write_text(".subckt esd_in_1v8 PAD CORE VDD VSS\nR0 PAD CORE 12\n.ends\n")
    assert _key(deck) != key


def test_an_empty_extracted_neighbour_is_refused(empty_build):
    spec, b = _protected()
    pex = empty_build / "signoff" / "esd_in_1v8" / "esd_in_1v8.pex.spice"
    pex.parent.mkdir(parents=True)
    pex.write_text("")
    with pytest.raises(NazapError, match=re.escape(str(pex)) + ".*is empty"):
        bench.render(spec, b, by_name("ss_m40C_low"), "schematic")


def test_bare_stage_bench_includes_no_neighbour(empty_build):
    """pipe_stage (no protected case) needs no esd_in_1v8 netlist: it renders with the build folder empty."""
    spec = load_block("pipeline_adc")
    deck = bench.render(spec, spec.benches["pipe_stage"], by_name("ss_m40C_low"), "schematic")
    assert _esd_includes(deck.text) == []


def test_schematic_neighbour_is_the_committed_design(empty_build):
    spec, b = _protected()
    deck = bench.render(spec, b, by_name("ss_m40C_low"), "schematic", overrides={"esd_view": "schematic"})
    assert _esd_includes(deck.text) == [str(pdk.ROOT / "design" / "esd_in_1v8" / "esd_in_1v8.spice")]
