"""The independent checks compare both views: the extracted one exists only after the sign-off. In `make test`
pytest runs before `make signoff`, and only the layout tests' own fixtures sign the blocks off on the way; so the
blocks whose extracted view is missing are signed off here, once, before any check runs."""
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
