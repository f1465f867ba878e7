"""A run whose deck, netlists and models are unchanged is not simulated again when only its measurement
changed (post-processing edited) or failed: its kept log and waveforms are measured again."""
import numpy as np
import pytest

from conftest import CASES, needs_ngspice, needs_pdk
from nazap import post, runner
from nazap.blocks import load_block
from nazap.corners import TYPICAL
from nazap.runner import Job, run_jobs

SPEC = CASES / "rc_lowpass" / "rc_lowpass.yaml"


def _tau_from_raw(data, ctx):
    """Time (s) at which v(out) crosses 63.2 % of the step."""
    t, v = data["time"], np.real(data["v(out)"])
    return {"tau_s": float(np.interp(0.6321206 * float(ctx["vdd_V"]), v, t)) - 0.5e-9}


@pytest.fixture
def spec(tmp_path, monkeypatch):
    monkeypatch.setitem(post.POST, "rc_tau_test", _tau_from_raw)
    text = SPEC.read_text().replace("  rc_step:\n    template: rc_step.spice.j2\n",
                                    "  rc_step:\n    template: rc_wave.spice.j2\n    post: rc_tau_test\n")
    for f in ("rc_lowpass.spice", "rc_wave.spice.j2"):
        (tmp_path / f).write_text((CASES / "rc_lowpass" / f).read_text())
    p = tmp_path / "rc_wave.yaml"
    p.write_text(text.replace("block: rc_lowpass", "block: rc_wave"))
    return load_block(str(p))


@needs_ngspice
@needs_pdk
def test_a_changed_or_failed_measurement_does_not_resimulate(spec, monkeypatch):
    job = Job("rc_step", TYPICAL)
    first = run_jobs(spec, "schematic", [job], quiet=True, use_cache=False, tag="@remeasure").get(job)
    assert first.ok and not first.cached and abs(first.scalars["tau_s"] - 1e-6) < 0.01e-6
    sims = []
    real = runner.ngspice.run_deck
    monkeypatch.setattr(runner.ngspice, "run_deck", lambda *a, **k: sims.append(a) or real(*a, **k))

    # the post-processing breaks: the run fails, without a simulation
    monkeypatch.setattr(runner, "_post_version", lambda bench: "broken")
    monkeypatch.setitem(post.POST, "rc_tau_test", lambda data, ctx: 1 / 0)
    broken = run_jobs(spec, "schematic", [job], quiet=True, tag="@remeasure").get(job)
    assert not broken.ok and "post-processing rc_tau_test failed: ZeroDivisionError" in broken.error
    # mended (a new version): measured again from the kept waveforms, still without a simulation
    monkeypatch.setattr(runner, "_post_version", lambda bench: "mended")
    monkeypatch.setitem(post.POST, "rc_tau_test", lambda data, ctx: {"tau_s": 2 * _tau_from_raw(data, ctx)["tau_s"]})
    mended = run_jobs(spec, "schematic", [job], quiet=True, tag="@remeasure").get(job)
    assert mended.ok and mended.scalars["tau_s"] == pytest.approx(2 * first.scalars["tau_s"])
    assert sims == []
    # a changed deck is simulated again
    changed = run_jobs(spec, "schematic", [job], quiet=True, tag="@remeasure", overrides={"vdd_V": 0.9}).get(job)
    assert changed.ok and len(sims) == 1
