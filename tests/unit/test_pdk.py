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
