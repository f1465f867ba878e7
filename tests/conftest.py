import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT))
CASES = Path(__file__).parent / "cases"
# the issues' cases, laid beside the checkout as ../shared/cases/c-*/ (CI has them there; a test that reads one fails,
# naming the folder, when it is missing)
SHARED_CASES = ROOT.parent / "shared" / "cases"


def shared_case(name: str) -> Path:
    """The folder of an issue's case under ../shared/cases/; the test fails (never skips) when it is missing."""
    folder = SHARED_CASES / name
    if not folder.is_dir():
        pytest.fail(f"the case {folder} is missing: the checkout needs ../shared beside it", pytrace=False)
    return folder


def named_corners(report_text: str, heading: str) -> list[str]:
    """The corner names a `nazap check` report lists after `heading` ("failing corners:" or "no result at:"),
    in its order, for every row."""
    from nazap.corners import CORNER_SETS
    known = {c.name for c in CORNER_SETS["all"]}
    out = []
    for line in report_text.splitlines():
        if line.strip().startswith(heading):
            for part in line.split(heading, 1)[1].split(","):
                name = part.strip().split("=")[0].split(" ")[0]
                assert name in known, f"not a corner name: {part!r} in {line!r}"
                out.append(name)
    return out


pytest_plugins = ["pytester"]


def have(tool: str) -> bool:
    return shutil.which(tool) is not None


# A test that needs a tool or the PDK FAILS with a clear message when it is missing: the machines that
# run this suite (CI, `make test`) are meant to have them, and a skipped group would hide that.
needs_ngspice = pytest.mark.needs("ngspice")
needs_magic = pytest.mark.needs("magic", "netgen")
needs_pdk = pytest.mark.needs("PDK_ROOT")


def missing(needed) -> list[str]:
    """The tools (on PATH) or the PDK (PDK_ROOT holding sky130A) among `needed` that this machine lacks."""
    out = []
    for n in needed:
        if n == "PDK_ROOT":
            root = os.environ.get("PDK_ROOT")
            if not root or not (Path(root) / os.environ.get("PDK", "sky130A")).is_dir():
                out.append(f"PDK (PDK_ROOT={root!r} holds no {os.environ.get('PDK', 'sky130A')})")
        elif not have(n):
            out.append(f"{n} (not on PATH)")
    return out


def pytest_configure(config):
    config.addinivalue_line("markers", "needs(*tools): the test needs these tools on PATH or PDK_ROOT; "
                                       "it fails (never skips) without them")


def pytest_runtest_setup(item):
    lacking = [m for mark in item.iter_markers("needs") for m in missing(mark.args)]
    if lacking:
        pytest.fail("this machine lacks " + ", ".join(lacking) + ": install it (README, 'Needs on PATH') — "
                    "tests needing tools fail rather than skip", pytrace=False)


def unmet_skip(entry_id: str):
    """The only way to skip a test: name the docs/unmet.yaml entry it waits for (the id must exist)."""
    from nazap.unmet import load_unmet
    entries = {e.id: e for e in load_unmet()}
    if entry_id not in entries:
        raise ValueError(f"unmet_skip: no entry '{entry_id}' in docs/unmet.yaml")
    return pytest.mark.skip(reason=f"unmet: {entry_id}: {entries[entry_id].figure}")


def unmet_slow(entry_id: str):
    """The only way to leave a test out of CI (marked slow: `make all` runs it, `make test` does not): name the
    docs/unmet.yaml entry that records the omission and its argument (the id must exist)."""
    from nazap.unmet import load_unmet
    if entry_id not in {e.id for e in load_unmet()}:
        raise ValueError(f"unmet_slow: no entry '{entry_id}' in docs/unmet.yaml")
    return pytest.mark.slow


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
