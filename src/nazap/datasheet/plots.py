"""Plots for datasheets: transient waveforms at typical and extreme corners, Monte Carlo histograms."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ..ngspice import read_raw  # noqa: E402


def _vector(data: dict, name: str):
    for k in data:
        if k.lower() == name.lower() or k.lower() == name.lower().replace("v(", "").rstrip(")"):
            return data[k]
    return None


def waveform_plot(raws: dict[str, Path], signals: list[str], title: str, out: Path) -> Path | None:
    """Plot signals against time for each corner's raw file; return the PNG path (None if no data)."""
    fig, axes = plt.subplots(len(signals), 1, figsize=(6.4, 1.9 * len(signals) + 0.6), sharex=True, squeeze=False)
    drawn = False
    for corner, raw in raws.items():
        if raw is None or not Path(raw).is_file():
            continue
        data = read_raw(Path(raw))
        t = data.get("time")
        f = data.get("frequency")
        if t is None and f is None:
            continue
        for ax, sig in zip(axes[:, 0], signals):
            y = _vector(data, sig)
            if y is None:
                continue
            if f is not None:
                ax.semilogx(np.real(f), np.real(y), label=corner, lw=1)
                ax.set_ylabel(sig + " (dB)", fontsize=8)
                axes[-1, 0].set_xlabel("frequency (Hz)")
            else:
                scale, unit = (1e6, "µs") if t[-1] > 5e-6 else (1e9, "ns")
                ax.plot(t * scale, np.real(y), label=corner, lw=1)
                ax.set_ylabel(sig + (" (A)" if sig.startswith("i") else " (V)"), fontsize=8)
                axes[-1, 0].set_xlabel(f"time ({unit})")
            drawn = True
    if not drawn:
        plt.close(fig)
        return None
    axes[0, 0].set_title(title, fontsize=9)
    axes[0, 0].legend(fontsize=7)
    for ax in axes[:, 0]:
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=7)
    return _write(fig, out)


def _write(fig, out: Path) -> Path:
    """Write the PNG (small: 72 dpi) and close the figure."""
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=72)
    plt.close(fig)
    return out


def _save(fig, ax, title: str, out: Path) -> Path:
    """Title, legend and grid on one axis; write the PNG and close the figure."""
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    return _write(fig, out)


def histogram(values: dict[str, list[float]], limit_lo, limit_hi, unit: str, title: str, out: Path) -> Path:
    """Histogram of Monte Carlo values per corner with the limits drawn as red lines."""
    fig, ax = plt.subplots(figsize=(6.4, 2.6))
    for corner, vals in values.items():
        v = np.array([x for x in vals if x is not None and np.isfinite(x)])
        if v.size:
            ax.hist(v, bins=15, alpha=0.6, label=f"{corner} (n={v.size})")
    for lim in (limit_lo, limit_hi):
        if lim is not None:
            ax.axvline(lim, color="red", lw=1.5, label=f"limit {lim:g} {unit}")
    if unit == "A":
        ax.set_xscale("symlog", linthresh=1e-12)
    ax.set_xlabel(unit)
    return _save(fig, ax, title, out)


def adc_transfer_plot(raws: dict[str, Path], ctx: dict, title: str, out: Path) -> Path | None:
    """Output code against input (V) of a ramp code test for each corner, with the ideal staircase."""
    from ..post import adc_codes
    fig, ax = plt.subplots(figsize=(6.4, 3.0))
    drawn = False
    for corner, raw in raws.items():
        if raw is None or not Path(raw).is_file():
            continue
        vin, code = adc_codes(read_raw(Path(raw)), ctx)
        ax.step(vin, code + 0.04 * len(ax.lines), where="post", label=corner, lw=1)
        drawn = True
    if not drawn:
        plt.close(fig)
        return None
    lo, hi = float(ctx["vrefn_V"]), float(ctx["vrefp_V"])
    v = np.linspace(float(ctx["v_start_V"]), float(ctx["v_stop_V"]), 400)
    ax.step(v, np.clip(np.floor((v - lo) / ((hi - lo) / 8)), 0, 7), where="post", color="k", lw=0.8,
            ls="--", label="ideal")
    ax.set_xlabel("input (V)")
    ax.set_ylabel("code")
    return _save(fig, ax, title, out)
