"""Defect 1 of issue 12: two nazap runs in one checkout must not share a run folder at the same time,
result.json is written atomically, and an unreadable result.json is a cache miss (never a failure)."""
import json
import os
import subprocess
import sys
import threading
import time
from contextlib import contextmanager

from nazap import ngspice, runner
from nazap.blocks import load_block
from nazap.corners import corner_set
from nazap.runner import plan, run_jobs, run_one
from tests.conftest import CASES, ROOT, needs_ngspice, needs_pdk

RC = CASES / "rc_lowpass" / "rc_lowpass.yaml"
MC = CASES / "mc_nfet" / "mc_nfet.yaml"


@needs_ngspice
@needs_pdk
def test_one_folder_is_simulated_by_one_run_at_a_time(monkeypatch):
    """Two runs of the same job (as from two `nazap check` processes) enter ngspice one after the other.

    The runs overlap for sure: both wait at a barrier just before taking the run folder's lock, and the run
    that gets into ngspice first stays there until the other has reached the lock (and 0.3 s more), so the
    second asks for the folder while the first simulates in it."""
    spec = load_block(str(RC))
    job = plan(spec, corner_set("typical"))[0]
    real_run, real_lock = ngspice.run_deck, runner._folder_lock
    inside, most, at_lock = [0], [0], []
    guard = threading.Condition()
    barrier = threading.Barrier(2, timeout=60)

    @contextmanager
    def lock_after_barrier(folder):
        barrier.wait()  # both runs have rendered their deck and stand before the lock
        with guard:
            at_lock.append(time.monotonic())
            guard.notify_all()
        with real_lock(folder):
            yield

    def slow_run_deck(deck, timeout_s=300.0):
        with guard:
            inside[0] += 1
            most[0] = max(most[0], inside[0])
            assert guard.wait_for(lambda: len(at_lock) == 2, timeout=60), "the other run never reached the lock"
        time.sleep(0.3)  # the other run is now blocked on the lock (or, without it, in here too)
        try:
            return real_run(deck, timeout_s)
        finally:
            with guard:
                inside[0] -= 1
                left.append(time.monotonic())

    left: list[float] = []
    monkeypatch.setattr(ngspice, "run_deck", slow_run_deck)
    monkeypatch.setattr(runner, "_folder_lock", lock_after_barrier)
    out = []
    threads = [threading.Thread(target=lambda: out.append(run_one(spec, "schematic", job, use_cache=False,
                                                                  tag="@lock"))) for _ in range(2)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert len(at_lock) == 2 and len(left) == 2
    assert max(at_lock) < min(left)  # the second asked for the folder before the first left ngspice: they overlapped
    assert most[0] == 1
    assert all(r.ok for r in out) and out[0].scalars == out[1].scalars


@needs_ngspice
@needs_pdk
def test_truncated_result_json_is_a_cache_miss():
    spec = load_block(str(RC))
    jobs = plan(spec, corner_set("typical"))
    first = run_jobs(spec, "schematic", jobs, quiet=True, tag="@trunc")
    res = next(iter(first.results.values()))
    result_json = res.deck.parent / "result.json"
    text = result_json.read_text()
    result_json.write_text(text[: len(text) // 2] + "}}")  # what a killed writer left behind
    again = run_jobs(spec, "schematic", jobs, quiet=True, tag="@trunc")
    r = next(iter(again.results.values()))
    assert r.ok and not r.cached and r.scalars == res.scalars
    json.loads(result_json.read_text())  # rewritten whole
    assert not list(result_json.parent.glob(".result.json.*.tmp"))


# A `nazap check` that waits, at its first run folder's lock, until every process of the test has got there (a
# file barrier in a shared folder): the processes then overlap whatever their start-up times.
BARRIER_MAIN = """
import os, sys, time
from contextlib import contextmanager
from pathlib import Path
from nazap import runner
from nazap.cli import main

gate, n = Path(sys.argv[1]), int(sys.argv[2])
real_lock, waited = runner._folder_lock, []


@contextmanager
def lock_after_barrier(folder):
    if not waited:
        waited.append(1)
        (gate / f"at_lock.{os.getpid()}").write_text(repr(time.time()))
        deadline = time.monotonic() + 120
        while len(list(gate.glob("at_lock.*"))) < n:
            if time.monotonic() > deadline:
                raise RuntimeError("barrier: the other nazap check never reached its first run folder")
            time.sleep(0.02)
    with real_lock(folder):
        yield


runner._folder_lock = lock_after_barrier
sys.exit(main(sys.argv[3:]))
"""


@needs_ngspice
@needs_pdk
def test_two_concurrent_checks_give_identical_figures(tmp_path):
    """Two `nazap check` processes on the same Monte Carlo block, uncached, running at the same time: each waits
    at its first run folder's lock until the other has reached its own (a file barrier), so the two overlap
    for sure instead of by a guessed start-up delay."""
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    gate = tmp_path / "gate"
    gate.mkdir()
    script = tmp_path / "barrier_check.py"
    script.write_text(BARRIER_MAIN)
    argv = [sys.executable, str(script), str(gate), "2", "check", str(MC), "--corners", "typical", "-j", "1",
            "--no-cache", "-q", "--mc-runs", "200"]
    procs = [subprocess.Popen(argv, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=env,
                              cwd=tmp_path) for _ in range(2)]
    outs = [p.communicate(timeout=300) for p in procs]
    assert [p.returncode for p in procs] == [0, 0], outs
    assert {f.name.split(".")[1] for f in gate.glob("at_lock.*")} == {str(p.pid) for p in procs}
    assert outs[0][0] == outs[1][0]
    assert "n=200 " in outs[0][0]
