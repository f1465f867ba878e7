"""Yield statistics of a spec row over Monte Carlo runs: pass fraction, Clopper–Pearson bound, Cpk."""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.stats import beta

from .spec import within


@dataclass
class YieldStats:
    n: int
    passed: int
    yield_: float
    lower95: float
    mean: float
    sigma: float
    worst: float
    cpk: float


def clopper_pearson_lower(passed: int, n: int, confidence: float = 0.95) -> float:
    """Lower end of the two-sided Clopper–Pearson interval of a binomial proportion."""
    if n == 0 or passed == 0:
        return 0.0
    return float(beta.ppf((1 - confidence) / 2, passed, n - passed + 1))


def cpk(values: np.ndarray, lo: float | None, hi: float | None) -> float:
    """Process capability against the limits: min((hi-µ)/3σ, (µ-lo)/3σ); inf when σ = 0."""
    mu, sd = float(np.mean(values)), float(np.std(values, ddof=1)) if values.size > 1 else 0.0
    caps = []
    if hi is not None:
        caps.append((hi - mu) / (3 * sd) if sd > 0 else math.copysign(math.inf, hi - mu))
    if lo is not None:
        caps.append((mu - lo) / (3 * sd) if sd > 0 else math.copysign(math.inf, mu - lo))
    return min(caps) if caps else math.nan


CPK_SHOWN_MAX = 100.0


def cpk_text(value: float) -> str:
    """Cpk as printed: two decimals, "> 100" above that (σ is then the simulator's
    numerical floor, e.g. a diode without a mismatch model, not a process spread)."""
    if math.isnan(value):
        return "—"
    if value > CPK_SHOWN_MAX:
        return f"> {CPK_SHOWN_MAX:.0f}"
    return f"{value:.2f}"


def yield_stats(values, lo: float | None, hi: float | None, strict: bool = False) -> YieldStats:
    """Yield of the values against [lo, hi] ((lo, hi) when strict); a failed (NaN) run counts as failing."""
    v = np.asarray(values, dtype=float)
    ok = within(v, lo, hi, strict)
    good = v[np.isfinite(v)]
    n, k = v.size, int(ok.sum())
    if good.size == 0:
        return YieldStats(n, k, 0.0, 0.0, math.nan, math.nan, math.nan, math.nan)
    if hi is not None and lo is None:
        worst = float(good.max())
    elif lo is not None and hi is None:
        worst = float(good.min())
    elif lo is not None and hi is not None:
        worst = float(good[np.argmin(np.minimum(good - lo, hi - good))])
    else:
        worst = float(good.max())
    return YieldStats(n, k, k / n if n else 0.0, clopper_pearson_lower(k, n), float(good.mean()),
                      float(good.std(ddof=1)) if good.size > 1 else 0.0, worst, cpk(good, lo, hi))
