"""The independent checks compare both views: the extracted one exists only after the sign-off. `make test` signs
off before pytest, but pytest run alone may not have; so the blocks whose extracted view is missing are signed off
here, once, before any check runs."""
import pytest

from nazap import pdk
from nazap.blocks import load_block
from nazap.signoff import signoff

LAID_OUT = ("esd_clamp_1v8", "esd_clamp_3v3", "esd_in_1v8", "esd_in_3v3")


@pytest.fixture(scope="session", autouse=True)
def extracted_views():
    for block in LAID_OUT:
        if not (pdk.BUILD / "signoff" / block / f"{block}.pex.spice").is_file():
            signoff(block, load_block(block).design)


def pytest_collection_modifyitems(config, items):
    """The independent checks run in `make all` (`-m slow`), not in CI's `make test`: run serially before the short
    form has filled the run cache, they doubled CI's pytest time (docs/unmet.yaml ci-independent-checks)."""
    from tests.conftest import unmet_slow
    mark = unmet_slow("ci-independent-checks")
    here = str(__file__).rsplit("/", 1)[0]
    for item in items:
        if str(item.fspath).startswith(here):
            item.add_marker(mark)
