import pytest

from nazap import pdk
from nazap.errors import NazapError
from tests.conftest import needs_pdk


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NazapError, match="PDK_ROOT is not set"):
        pdk.pdk_dir()


def test_wrong_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NazapError, match="PDK not found"):
        pdk.pdk_dir()


@needs_pdk
def test_one_section_library(tmp_path):
    lib = pdk.corner_lib("ff", out_dir=tmp_path)
    text = lib.read_text()
    assert "parameters_fet_ff.spice" in text and "parameters_fet_tt.spice" not in text
    assert all(line.split()[1].startswith("/") for line in text.splitlines() if line.startswith(".include"))


@needs_pdk
def test_unknown_section(tmp_path):
    with pytest.raises(NazapError, match="unknown model section 'zz'"):
        pdk.corner_lib("zz", out_dir=tmp_path)


@needs_pdk
def test_derived_section_global_with_mismatch(tmp_path):
    """mc_mm: the PDK's mc section (global variation) with the per-instance mismatch switched on as well."""
    text = pdk.corner_lib("mc_mm", out_dir=tmp_path).read_text()
    assert ".param MC_PR_SWITCH=1" in text
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_MM_SWITCH=0" not in text
    assert "parameters/montecarlo.spice" in text
    plain = pdk.corner_lib("mc", out_dir=tmp_path).read_text()
    assert ".param MC_MM_SWITCH=0" in plain
