"""The independent checks compare both views: the extracted one exists only after the sign-off. `make test` signs
off before pytest, but pytest run alone may not have; so the blocks whose extracted view is missing are signed off
here, once, before any check runs. `make independent-checks` runs one pytest per file side by side: the first to
take the lock signs off, the others then find the views."""
import fcntl

import pytest

from nazap import pdk
from nazap.blocks import load_block
from nazap.signoff import signoff

LAID_OUT = ("esd_clamp_1v8", "esd_clamp_3v3", "esd_in_1v8", "esd_in_3v3")


@pytest.fixture(scope="session", autouse=True)
def extracted_views():
    lock = pdk.BUILD / ".independent-signoff.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        for block in LAID_OUT:
            if not (pdk.BUILD / "signoff" / block / f"{block}.pex.spice").is_file():
                signoff(block, load_block(block).design)
