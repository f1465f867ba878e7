"""Plots for datasheets: transient waveforms at typical and extreme corners, Monte Carlo histograms."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ..ngspice import read_raw  # noqa: E402


def _vector(data: dict, name: str):
    """The raw file's vector for a bench's waveform name: as written, without its v( ), or, for a vector made by
    `let` whose name starts with i (ngspice writes it as a current, `i(i_sup)`), inside i( )."""
    want = name.lower()
    for k in data:
        if k.lower() in (want, want.replace("v(", "").rstrip(")"), f"i({want})"):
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


def si_scale(values, unit: str) -> tuple[float, str]:
    """(factor, prefixed unit) putting the largest magnitude in [1, 1000), e.g. 3e-9 A -> (1e9, 'nA')."""
    a = float(np.nanmax(np.abs(values))) if np.size(values) else 0.0
    if unit in ("1", "LSB", "%", "count", "V/V", "µm²", "m²", "bit", "dB", "°") or a == 0 or not np.isfinite(a):
        return 1.0, unit
    for s, p in reversed([(1e-18, "a"), (1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "µ"), (1e-3, "m"),
                          (1.0, ""), (1e3, "k"), (1e6, "M"), (1e9, "G")]):
        if a >= s * 0.9995:
            return 1 / s, p + unit
    return 1e18, "a" + unit


def histogram(values: dict[str, list[float]], limit_lo, limit_hi, unit: str, title: str, out: Path,
              quantity: str = "value") -> Path:
    """Write the Monte Carlo histogram of histogram_figure to out (PNG); return out."""
    return _write(histogram_figure(values, limit_lo, limit_hi, unit, title, quantity), out)


def histogram_figure(values: dict[str, list[float]], limit_lo, limit_hi, unit: str, title: str,
                     quantity: str = "value"):
    """Histogram of Monte Carlo values, one panel per corner, each on a linear axis around its own data
    in SI-prefixed units (corners that differ 100-fold stay readable).

    A limit inside (or near) a panel's axis is a red line; one far off the axis is an arrow at the axis
    edge with its value, so the data keep the width of the plot."""
    from ..spec import fmt
    finite = {c: np.array([x for x in v if x is not None and np.isfinite(x)], dtype=float) for c, v in values.items()}
    finite = {c: v for c, v in finite.items() if v.size} or {"no run": np.array([])}
    fig, axes = plt.subplots(len(finite), 1, figsize=(6.4, 0.6 + 2.2 * len(finite)), squeeze=False)
    for ax, (corner, v) in zip(axes[:, 0], finite.items()):
        k, shown_unit = si_scale(v, unit)
        if v.size:
            lo, hi = float(v.min()) * k, float(v.max()) * k
            pad = (hi - lo) * 0.15 or abs(hi) * 0.05 or 1.0
            view = [lo - pad, hi + pad]
            ax.hist(v * k, bins=np.linspace(lo, hi if hi > lo else lo + pad, 21), alpha=0.7,
                    label=f"{corner} (n={v.size})")
        else:
            view = [0.0, 1.0]
        reach = view[1] - view[0]  # a limit within one data-width of the axis widens it
        far = []
        for lim, side in ((limit_lo, "min"), (limit_hi, "max")):
            if lim is None:
                continue
            x = lim * k
            if view[0] - reach <= x <= view[1] + reach:
                view = [min(view[0], x - 0.05 * reach), max(view[1], x + 0.05 * reach)]
                ax.axvline(x, color="red", lw=1.5, label=f"{side} limit {fmt(lim, unit)}")
            else:
                far.append((x > view[1], f"{side} limit {fmt(lim, unit)}"))
        ax.set_xlim(*view)
        for right, text in far:
            ax.annotate(f"{text} →" if right else f"← {text}", xy=(0.99 if right else 0.01, 0.92),
                        xycoords="axes fraction", ha="right" if right else "left", va="top", color="red",
                        fontsize=8)
        ax.set_xlabel(f"{quantity} ({shown_unit})", fontsize=8)
        ax.set_ylabel("runs", fontsize=8)
        ax.legend(fontsize=7, loc="upper center")
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=7)
    axes[0, 0].set_title(title, fontsize=9)
    return fig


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
