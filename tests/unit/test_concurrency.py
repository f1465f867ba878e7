"""Defect 1 of issue 12: two nazap runs in one checkout must not share a run folder at the same time,
result.json is written atomically, and an unreadable result.json is a cache miss (never a failure)."""
import json
import os
import subprocess
import sys
import threading
import time

from nazap import ngspice
from nazap.blocks import load_block
from nazap.corners import corner_set
from nazap.runner import plan, run_jobs, run_one
from tests.conftest import CASES, ROOT, needs_ngspice, needs_pdk

RC = CASES / "rc_lowpass" / "rc_lowpass.yaml"
MC = CASES / "mc_nfet" / "mc_nfet.yaml"


@needs_ngspice
@needs_pdk
def test_one_folder_is_simulated_by_one_run_at_a_time(monkeypatch):
    """Two runs of the same job (as from two `nazap check` processes) enter ngspice one after the other."""
    spec = load_block(str(RC))
    job = plan(spec, corner_set("typical"))[0]
    real, inside, most = ngspice.run_deck, [0], [0]
    guard = threading.Lock()

    def slow_run_deck(deck, timeout_s=300.0):
        with guard:
            inside[0] += 1
            most[0] = max(most[0], inside[0])
        time.sleep(0.5)  # the window in which the old code let a second run rewrite deck and log
        try:
            return real(deck, timeout_s)
        finally:
            with guard:
                inside[0] -= 1

    monkeypatch.setattr(ngspice, "run_deck", slow_run_deck)
    out = []
    threads = [threading.Thread(target=lambda: out.append(run_one(spec, "schematic", job, use_cache=False,
                                                                  tag="@lock"))) for _ in range(2)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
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


@needs_ngspice
@needs_pdk
def test_two_concurrent_checks_give_identical_figures(tmp_path):
    """Two `nazap check` processes on the same Monte Carlo block, uncached, started together."""
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    argv = [sys.executable, "-m", "nazap", "check", str(MC), "--corners", "typical", "-j", "1", "--no-cache",
            "-q", "--mc-runs", "200"]
    procs = []
    for delay in (0.0, 1.5):  # the second starts while the first is simulating (model load ~1 s)
        time.sleep(delay)
        procs.append(subprocess.Popen(argv, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=env,
                                      cwd=tmp_path))
    outs = [p.communicate(timeout=300) for p in procs]
    assert [p.returncode for p in procs] == [0, 0], outs
    assert outs[0][0] == outs[1][0]
    assert "n=200 " in outs[0][0]
