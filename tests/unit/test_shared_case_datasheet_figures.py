"""Issue 50's case (../shared/cases/c-datasheet-figures/): each patch there changes only figures printed in a committed
datasheet. Applied to a copy of datasheets/, the check CI runs fails on it, naming every row the patch changes: the
short form of the block on both views, its figures held against the copy (nazap.short_form --datasheets; in
`make test` its runs are check-short's, from the run cache), and the text check (nazap.datasheet.verify). The
committed datasheets, copied the same way, pass both. The README's garbled cells are refused, naming the row and
the column."""
import re
import shutil
import subprocess

import pytest

from nazap import short_form
from nazap.blocks import load_block
from nazap.datasheet import verify
from nazap.datasheet.verify import laid_out
from tests.conftest import SHARED_CASES, needs_ngspice, needs_pdk, shared_case
from tests.unit.test_datasheet import _with_cell

CASE = "c-datasheet-figures"
# every patch of the case (a missing case is one failing test, never an empty, skipped set)
PATCHES = sorted(p.name for p in (SHARED_CASES / CASE).glob("*.patch")) or ["(no patch: is the case missing?)"]


def _changed(patch_text: str) -> dict[str, set[str]]:
    """{block: ids of the results-table rows whose line the patch changes}."""
    out: dict[str, set[str]] = {}
    block = None
    for ln in patch_text.splitlines():
        m = re.match(r"^\+\+\+ b/datasheets/(\w+)\.md", ln)
        if m:
            block = m.group(1)
        elif block and re.match(r"^[-+]\| \w+ \| ", ln) and not ln.startswith(("--- ", "+++ ")):
            out.setdefault(block, set()).add(ln[3:].split(" | ", 1)[0])
    return out


def _ci_check(blocks, folder, capsys) -> tuple[int, str]:
    """The short form of each block on every view it has, held against the datasheets in `folder`, then the text
    check of each: (worst exit code, everything printed)."""
    code, printed = 0, []
    for b in blocks:
        views = [b] + ([f"{b}:extracted"] if laid_out(b) else [])
        code = max(code, short_form.main(views + ["--mc-runs", "20", "-q", "--datasheets", str(folder)]))
        printed.append(capsys.readouterr().out)
        spec = load_block(b)
        found = verify.problems(spec, (folder / f"{b}.md").read_text())
        printed += [f"{b}.md: {p}" for p in found]
        code = max(code, 1 if found else 0)
    return code, "\n".join(printed)


def _copy(tmp_path):
    root = tmp_path / "copy"
    shutil.copytree(verify.pdk.ROOT / "datasheets", root / "datasheets")
    return root


@needs_ngspice
@needs_pdk
@pytest.mark.parametrize("patch", PATCHES)
def test_each_patched_datasheet_fails_the_ci_check_naming_its_rows(patch, tmp_path, capsys):
    patch_file = shared_case(CASE) / patch
    changed = _changed(patch_file.read_text())
    assert changed, f"{patch}: changes no row of a datasheet's results table"
    root = _copy(tmp_path)
    # the control: the committed datasheets, copied, pass the same check
    code, out = _ci_check(sorted(changed), root / "datasheets", capsys)
    assert code == 0, f"the committed datasheets fail the check without the patch:\n{out}"
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch_file)], cwd=root,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    code, out = _ci_check(sorted(changed), root / "datasheets", capsys)
    assert code == 1, f"{patch}: the check passes the patched datasheet:\n{out}"
    for block, rows in changed.items():
        for row in rows:
            assert re.search(rf"{block}\.md: row {row}\b", out), f"{patch}: row {row} of {block} not named:\n{out}"


@pytest.mark.parametrize("row,col,cell", [("leakage", "typ", "6x7.8 pA"), ("leakage", "margin", "7x8 nA"),
                                          ("tlp_voltage", "max", "banana")])
def test_the_readmes_garbled_cells_are_refused(row, col, cell):
    """The case README's garbled cells, each in a copy of the committed esd_clamp_1v8 datasheet's text."""
    shared_case(CASE)
    spec = load_block("esd_clamp_1v8")
    text = (verify.pdk.ROOT / "datasheets" / "esd_clamp_1v8.md").read_text()
    found = verify.problems(spec, _with_cell(text, row, col, cell))
    assert found == [f"row {row}: cell '{col}' reads '{cell}', not a figure in {spec.row(row).unit} (nor '—')"], found
