"""Progress: one line per finished run with elapsed time and an estimate of the time left."""
import io
import re

from nazap.blocks import load_block
from nazap.corners import corner_set
from nazap.progress import Progress
from nazap.runner import plan, run_jobs
from tests.conftest import CASES, needs_ngspice, needs_pdk


def test_one_line_per_run_with_elapsed_and_time_left():
    out = io.StringIO()
    p = Progress(3, "blk schematic", stream=out)
    for k in range(3):
        p.done(f"bench/c{k}: ok (0.10 s)")
    p.close()
    lines = out.getvalue().splitlines()
    assert len(lines) == 3
    assert re.match(r"\[1/3, \d\d:\d\d elapsed, \S+ left\] blk schematic bench/c0: ok", lines[0]), lines[0]
    assert lines[-1].startswith("[3/3, ") and "00:00 left" in lines[-1]
    quiet = io.StringIO()
    q = Progress(2, "x", enabled=False, stream=quiet)
    q.done("a")
    assert quiet.getvalue() == ""


@needs_ngspice
@needs_pdk
def test_runner_prints_progress_lines(capsys):
    spec = load_block(str(CASES / "rc_lowpass" / "rc_lowpass.yaml"))
    jobs = plan(spec, corner_set("extreme"))
    run_jobs(spec, "schematic", jobs, n_jobs=2, quiet=False, tag="@progress")
    err = capsys.readouterr().err.splitlines()
    n = len({j.label for j in jobs})
    assert len([ln for ln in err if " left] rc_lowpass schematic " in ln]) == n
