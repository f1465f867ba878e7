"""Issue 40's and issue 52's cases, read where they lie (../shared/cases/c-bench-breaks/, c-adc-bench-breaks/), and this
project's own patches of the same form (tests/cases/bench_breaks/): each a deliberate bug in a bench (a stimulus at
half the supply, the smallest, the first or the last member of a set kept for the largest, a slower edge, a figure
reported at half its value, a swapped sense). Each is applied to a copy of the project and the checks that hold the
benches it touches run there: the independent comparison of every row such a bench measures (tests/independent/, the
files of the row's block: test_<block>.py and test_<block>_*.py), and for a bench that reports the worst member of a set,
the planted fault that latches part of the set, in both orders (tests/blocks/test_clamp.py). They must fail on the
patched copy, a failure an assertion naming a row of a touched bench, and pass on an unpatched copy.

The copy holds the files git tracks or would track (so it is the checkout as it stands), runs with its own build
folder (NAZAP_BUILD) whose run caches start from this checkout's kept runs (the kit's and the independent decks',
found by what they simulate: a run the patch changes misses and runs afresh from the copy's benches; a patch touching
the kit's code starts from none), and reads the sign-off's extracted netlists from
this checkout's build (read only; the checks run on the schematic view: a bench's stimulus and reading are one
template for both views)."""
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

from nazap import pdk
from nazap.runner import default_jobs
from tests.conftest import ROOT, SHARED_CASES, needs_ngspice, needs_pdk, shared_case
from tests.independent.harness import block_checks, seed_cache

pytestmark = [needs_ngspice, needs_pdk]
CASES = ("c-bench-breaks", "c-adc-bench-breaks")
WORST_OF_SET_TEST = "tests/blocks/test_clamp.py::test_the_worst_member_of_a_set_is_reported"


def touched_files(patch: str) -> set[str]:
    """The files (paths under the project) a patch changes."""
    return set(re.findall(r"^(?:\+\+\+ b|--- a)/(\S+)", patch, re.M))


def touched_templates(patch: str) -> set[str]:
    """The bench templates (paths under the project, e.g. benches/clamp_leakage.spice.j2) a patch changes."""
    return {p for p in touched_files(patch) if p.startswith("benches/")}


def rows_of(templates: set[str]) -> dict[str, dict[str, set[str]]]:
    """{block: {bench: its rows}} over every characterized spec under specs/ (a compared-only model, such as the
    stacked SCR, is no pass mark), for the benches rendered from these templates."""
    from nazap.blocks import load_block
    out: dict[str, dict[str, set[str]]] = {}
    for path in sorted((ROOT / "specs").glob("*.yaml")):
        spec = load_block(path.stem)
        if spec.kind != "characterized":
            continue
        for row in spec.rows:
            bench = spec.benches.get(row.bench) if row.bench else None
            if bench is not None and bench.template.resolve().relative_to(ROOT).as_posix() in templates:
                out.setdefault(spec.block, {}).setdefault(bench.name, set()).add(row.id)
    return out


def checks_of(templates: set[str]) -> tuple[list[str], set[str]]:
    """The pytest node ids that hold the benches of these templates, and the rows they hold. Fails when a touched
    bench's row has no check (a bench nothing compares is not held)."""
    from tests.blocks.test_clamp import BLOCK as CLAMP, WORST_OF_SET
    nodes, rows, unheld = [], set(), []
    for block, benches in rows_of(templates).items():
        cover = block_checks(block)
        for bench, ids in sorted(benches.items()):
            for row in sorted(ids):
                if row not in cover:
                    unheld.append(f"{block} {row} ({bench})")
                    continue
                rows.add(row)
                nodes += cover[row]
            if block == CLAMP and bench in WORST_OF_SET:
                nodes.append(WORST_OF_SET_TEST)
    assert not unheld, f"rows of the touched benches that no independent check holds: {unheld}"
    return sorted(set(nodes)), rows


# files whose every effect on a run the run caches' keys hold (the deck text and the text of the files it includes),
# and the datasheets, which no run reads: a patch touching only these leaves every run it does not change as the
# checkout's cache has it
SIMULATED_INPUTS = ("benches/", "design/", "tests/independent/decks/", "datasheets/")


def seedable(patch: str) -> bool:
    """Whether a patched copy may start from the checkout's kept runs: the patch touches only files whose content the
    run caches' keys hold (a change of the kit's code, its post-processing choice in a spec or the harness runs all
    afresh)."""
    touched = touched_files(patch)
    return bool(touched) and all(p.startswith(SIMULATED_INPUTS) for p in touched)


def project_copy(dst: Path, seed: bool = True) -> Path:
    """A copy of this checkout (the files git tracks or would track, as they stand), with a build folder of its own
    whose signoff/ is this checkout's (read only); with `seed`, its run caches start from this checkout's kept runs
    (harness.seed_cache: a run the copy changes misses, by its key, and runs afresh)."""
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT, check=True,
                            capture_output=True).stdout.decode().split("\0")
    for name in filter(None, listed):
        src = ROOT / name
        if src.is_file():
            (dst / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / name)
    (dst / "build").mkdir()
    if (pdk.BUILD / "signoff").is_dir():
        (dst / "build" / "signoff").symlink_to((pdk.BUILD / "signoff").resolve(), target_is_directory=True)
    if seed:
        seed_cache(pdk.BUILD, dst / "build")
    return dst


def run_checks(copy: Path, nodes: list[str], first_failure: bool = False) -> tuple[int, dict[str, str], int, str]:
    """Run the nodes (schematic view) in the copy with the copy's code and benches, one pytest per node side by side
    (at most as many as there are cores: each runs one ngspice at a time); returns the exit code (1 when any failed),
    the failed tests' messages by name, the number of tests run, and pytest's output. With `first_failure` a node's
    pytest stops at its first failed test (a patched copy needs one failure a node's check gives, not all of its
    corners': the cases of a node are one check at its corners and views)."""
    import concurrent.futures
    env = {**os.environ, "NAZAP_BUILD": str(copy / "build"), "PYTHONPATH": str(copy / "src")}

    def one(i_node):
        i, node = i_node
        report = copy / "build" / f"report-{i}.xml"
        done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-m", "not slow",
                               "-k", "not extracted", f"--junitxml={report}", *(["--maxfail=1"] if first_failure else []),
                               node],
                              cwd=copy, env=env, capture_output=True, text=True)
        return done.returncode, report, done.stdout + done.stderr

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(len(nodes), default_jobs()))) as pool:
        runs = list(pool.map(one, enumerate(nodes)))
    failed, ran, errors, out, code = {}, 0, [], "", 0
    for rc, report, text in runs:
        out += text
        code = max(code, 0 if rc == 5 else rc)  # 5: every test of the node deselected (an extracted-view one)
        assert report.is_file(), f"pytest in the copy wrote no report:\n{text[-3000:]}"
        for case in ET.parse(report).getroot().iter("testcase"):
            ran += case.find("skipped") is None
            failures = [(el.get("message") or "") + (el.text or "") for el in case.iter("failure")]
            if failures:
                failed[case.get("name")] = "\n".join(failures)
            errors += [(el.get("message") or "") + (el.text or "") for el in case.iter("error")]
    assert not errors, f"errors (not failed checks) in the copy: {errors}\n{out[-3000:]}"
    return code, failed, ran, out


OWN = Path(__file__).resolve().parents[1] / "cases" / "bench_breaks"  # this project's own patches of the same form


# the patches by name, read at collection (a missing case folder fails in the test, through shared_case)
PATCH_NAMES = [name for case in CASES
               for name in (sorted(f"{case}/{p.name}" for p in (SHARED_CASES / case).glob("*.patch"))
                            or [f"{case}/(no patch)"])] + sorted(f"own/{p.name}" for p in OWN.glob("*.patch"))


def _patch(name: str) -> Path:
    """The patch of a PATCH_NAMES entry; fails when the case folder or the patch is missing."""
    where, _, file = name.partition("/")
    path = (shared_case(where) if where in CASES else OWN) / file
    assert path.is_file(), f"{name}: no such patch"
    return path


def _patches() -> list[Path]:
    """The case's patches and this project's own (tests/cases/bench_breaks/)."""
    return [_patch(name) for name in PATCH_NAMES]


def test_every_patch_touches_a_bench():
    for patch in _patches():
        assert touched_templates(patch.read_text()), f"{patch.name} changes no bench"


def test_a_patch_of_the_kit_code_starts_from_no_kept_run():
    bench = "--- a/benches/clamp_leakage.spice.j2\n+++ b/benches/clamp_leakage.spice.j2\n"
    assert seedable(bench) and all(seedable(p.read_text()) for p in _patches())
    assert not seedable(bench + "--- a/src/nazap/ngspice.py\n+++ b/src/nazap/ngspice.py\n")  # reads every run
    assert not seedable(bench + "--- a/specs/esd_clamp_1v8.yaml\n+++ b/specs/esd_clamp_1v8.yaml\n")  # a post choice
    assert not seedable("")


def test_the_checks_pass_on_an_unpatched_copy(tmp_path):
    """The checks of every patch's benches, on an unpatched copy: the side without the fault."""
    nodes = sorted({n for p in _patches() for n in checks_of(touched_templates(p.read_text()))[0]})
    code, failed, ran, out = run_checks(project_copy(tmp_path / "copy"), nodes)
    assert code == 0 and not failed and ran > 0, f"exit {code}, {ran} tests, failed:\n" + \
        "\n".join(f"{name}: {message[-1500:]}" for name, message in sorted(failed.items())) + f"\n{out[-2000:]}"


@pytest.mark.parametrize("patch", PATCH_NAMES)
def test_a_patched_copy_fails_its_benches_checks(tmp_path, patch):
    path = _patch(patch)
    nodes, rows = checks_of(touched_templates(path.read_text()))
    copy = project_copy(tmp_path / "copy", seed=seedable(path.read_text()))
    applied = subprocess.run(["git", "apply", "--verbose", str(path)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch} does not apply to the checkout: {applied.stderr}"
    code, failed, ran, out = run_checks(copy, nodes, first_failure=True)
    assert ran > 0 and code == 1 and failed, f"{patch}: the checks of its benches passed on the patched copy " \
                                             f"(exit {code}, {ran} tests):\n{out[-3000:]}"
    naming = {name: msg for name, msg in failed.items() if any(re.search(rf"\b{r}\b", msg) for r in rows)}
    assert naming, f"{patch}: no failure names a row of the touched benches {sorted(rows)}: {failed}"
