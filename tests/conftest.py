import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT))
CASES = Path(__file__).parent / "cases"


def have(tool: str) -> bool:
    return shutil.which(tool) is not None


needs_ngspice = pytest.mark.skipif(not have("ngspice"), reason="ngspice not on PATH")
needs_magic = pytest.mark.skipif(not (have("magic") and have("netgen")), reason="magic/netgen not on PATH")
needs_pdk = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT not set")


@pytest.fixture
def spec_text():
    return (CASES / "specs" / "base.yaml").read_text()


@pytest.fixture
def write_spec(tmp_path):
    """Write a variant of the base spec into tmp_path/specs/ beside copies of the RC case."""
    def _w(text: str) -> Path:
        (tmp_path / "rc_lowpass").mkdir(exist_ok=True)
        for f in (CASES / "rc_lowpass").iterdir():
            shutil.copy(f, tmp_path / "rc_lowpass" / f.name)
        d = tmp_path / "specs"
        d.mkdir(exist_ok=True)
        p = d / "case.yaml"
        p.write_text(text)
        return p
    return _w
