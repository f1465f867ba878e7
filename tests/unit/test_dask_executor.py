"""The dask.distributed executor: same figures as the local runner, and a worker killed in the middle of a
run loses only that run (the scheduler gives it to another worker; every other run stands).

The cluster is a LocalCluster of two worker processes on the loopback address, closed by the test."""
import os
import signal
import threading
import time
from pathlib import Path

import pytest

from conftest import CASES, needs_ngspice, needs_pdk
from nazap import executor, pdk
from nazap.blocks import load_block
from nazap.corners import corner_set
from nazap.errors import NazapError
from nazap.runner import plan, run_jobs

from distributed import Client, LocalCluster  # pyproject's [test] extra installs it

RC = CASES / "rc_lowpass" / "rc_lowpass.yaml"
RC_LONG = CASES / "rc_lowpass" / "rc_lowpass_long.yaml"


@pytest.fixture
def cluster():
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, host="127.0.0.1",
                      dashboard_address=None, silence_logs=50) as c:
        yield c
    executor.configure(None, None)


def _figures(runs) -> dict[str, dict]:
    return {label: r.scalars for label, r in runs.results.items()}


@needs_ngspice
@needs_pdk
def test_dask_gives_the_local_runners_figures(cluster):
    spec = load_block(str(RC))
    jobs = plan(spec, corner_set("all"))
    local = run_jobs(spec, "schematic", jobs, n_jobs=2, use_cache=False, quiet=True, tag="@local")
    executor.configure("dask", cluster.scheduler_address)
    remote = run_jobs(spec, "schematic", jobs, use_cache=False, quiet=True, tag="@dask")
    assert len(local.results) == len({j.label for j in jobs}) == 7
    assert all(r.ok and not r.cached for r in remote.results.values())
    assert _figures(remote) == _figures(local)


def _ngspice_under(folder: Path) -> list[int]:
    """Pids of ngspice processes whose working folder lies under folder."""
    pids = []
    for p in Path("/proc").iterdir():
        if not p.name.isdigit():
            continue
        try:
            if (p / "comm").read_text().strip() == "ngspice" and str(folder) in os.readlink(p / "cwd"):
                pids.append(int(p.name))
        except OSError:
            pass
    return pids


@needs_ngspice
@needs_pdk
def test_a_killed_worker_loses_only_its_own_run(cluster):
    spec = load_block(str(RC_LONG))
    jobs = plan(spec, corner_set("all"))
    folder = pdk.BUILD / "runs" / "rc_lowpass_long@killed"
    executor.configure("dask", cluster.scheduler_address)
    out = {}
    runner = threading.Thread(target=lambda: out.update(
        runs=run_jobs(spec, "schematic", jobs, use_cache=False, quiet=True, tag="@killed")))
    runner.start()
    deadline = time.monotonic() + 60
    while not _ngspice_under(folder) and time.monotonic() < deadline:
        time.sleep(0.05)
    running = _ngspice_under(folder)
    assert running, "no run started within 60 s"
    with Client(cluster.scheduler_address, set_as_default=False) as client:
        worker_pids = list(client.run(os.getpid).values())
    victim = worker_pids[0]
    os.kill(victim, signal.SIGKILL)
    runner.join(timeout=300)
    assert not runner.is_alive()
    runs = out["runs"]
    assert len(runs.results) == len({j.label for j in jobs}) == 7
    assert all(r.ok for r in runs.results.values()), [r.error for r in runs.results.values() if not r.ok]
    taus = [r.scalars["tau_s"] for r in runs.results.values()]
    assert all(abs(t - 1e-6) < 0.01e-6 for t in taus)
    assert not _ngspice_under(folder), "a run outlived its killed worker"


def test_dask_without_a_scheduler_is_bad_input():
    executor.configure("dask", None)
    try:
        with pytest.raises(NazapError, match="--scheduler"):
            executor.chosen()
    finally:
        executor.configure(None, None)


def test_unknown_executor_is_bad_input():
    with pytest.raises(NazapError, match="unknown executor"):
        executor.configure("slurm", None)
