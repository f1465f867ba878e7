"""One run folder per worker for the independent decks (tests/independent/harness.own_folder).

The bench-break copies run one pytest per check side by side, and a block's offset and hysteresis checks run the
same deck at the same corner: in one shared folder, the second process emptied the first's while its ngspice ran
in it or while it read what it wrote. A folder another process holds is never handed out; the same process gets
its own again; a folder whose holder has ended is free.
"""
import subprocess
import sys
from pathlib import Path

from tests.conftest import ROOT
from tests.independent.harness import own_folder

HOLDER = """
import sys
sys.path.insert(0, {root!r})
from pathlib import Path
from tests.independent.harness import own_folder
print(own_folder(Path({base!r})), flush=True)
sys.stdin.readline()
"""


def hold(base: Path) -> subprocess.Popen:
    """A second process that takes a run folder for `base` and holds it until its standard input closes."""
    return subprocess.Popen([sys.executable, "-c", HOLDER.format(root=str(ROOT), base=str(base))], cwd=ROOT,
                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)


def test_a_folder_another_process_holds_is_not_handed_out(tmp_path):
    base = tmp_path / "flash_adc3_schematic" / "offset_mc_ss_m40C_low"
    other = hold(base)
    try:
        assert Path(other.stdout.readline().strip()) == base
        mine = own_folder(base)
        assert mine == base.with_name(base.name + "-2")
        assert own_folder(base) == mine  # this process keeps its own
    finally:
        other.stdin.close()
        other.wait()


def test_a_folder_whose_holder_ended_is_free(tmp_path):
    base = tmp_path / "deck_tt_27C_nom"
    first = hold(base)
    assert Path(first.stdout.readline().strip()) == base
    first.stdin.close()
    first.wait()
    second = hold(base)
    try:
        assert Path(second.stdout.readline().strip()) == base
    finally:
        second.stdin.close()
        second.wait()
