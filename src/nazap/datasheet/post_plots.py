"""Datasheet plots of post-processed benches: a registry keyed by a bench's `post` name.

A plot function takes the bench's raw files at the plot corners ({corner name: raw path}), the bench's rendered
context (from the first of those corners; only bench parameters are read from it), a title stem and the output
folder, and returns [(title, png path)] for the plots it could draw (none when no raw file is there). The
datasheet (render.py) calls every registered function for every bench whose `post` names it.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..ngspice import read_raw
from .plots import _write, plt

POST_PLOTS: dict = {}


def register(post_name: str):
    def deco(fn):
        POST_PLOTS.setdefault(post_name, []).append(fn)
        return fn
    return deco


def _raws(raws: dict) -> dict:
    return {c: read_raw(Path(r)) for c, r in raws.items() if r is not None and Path(r).is_file()}


def _ctx_for(ctx: dict, corner: str) -> dict:
    """The context with the corner's supply (the bench parameters are the same at every corner)."""
    from ..corners import corner_set
    c = corner_set(corner)[0]
    return {**ctx, "vdd_V": c.vdd_V(float(ctx["vdd_nominal_V"]))}


@register("pipe_stage")
def stage_plots(raws: dict, ctx: dict, title: str, out_dir: Path) -> list:
    """Stage 1's residue transfer (V against V, with the ideal), the stage-composed converter's DNL and INL
    (LSB against code) and the spectrum of the sine's codes (dBFS against frequency), one curve per corner;
    for a bench with protected cases, ENOB (bits) against the case (source resistance or frequency)."""
    from .. import pipeline as P
    data = _raws(raws)
    if not data:
        return []
    vcm, vr = float(ctx["vcm_V"]), float(ctx["vr_V"])
    out = []
    cases = list(ctx["cases"])
    if any(c.get("esd") for c in cases):
        fig, ax = plt.subplots(figsize=(6.4, 3.0))
        labels = [P.case_label(c, ctx) for c in cases]
        for corner, d in data.items():
            cx = _ctx_for(ctx, corner)
            fit, _ = P.stage_fit_from_ramp(d, cx, 0)
            e = [P.sine_enob(d, cx, fit, i)[0] for i in range(len(cases))]
            ax.plot(range(len(cases)), e, "o-", label=corner)
        ax.set_xticks(range(len(cases)))
        ax.set_xticklabels(labels, rotation=30, fontsize=7)
        ax.set_ylabel("ENOB (bit)")
        ax.set_title(f"{title}: ENOB per case (bare, esd_<R_S in Ω>; _m<cycles in {ctx['n_sine']} samples>, "
                     f"otherwise {ctx['n_cycles']})", fontsize=8)
        ax.legend(fontsize=7)
        ax.grid(alpha=0.3)
        out.append((f"{title} ENOB per case", _write(fig, out_dir / f"{title}_enob.png")))
        return out
    fig, axes = plt.subplots(1, 1, figsize=(6.4, 3.0))
    x_id = np.linspace(vcm - 1.05 * vr, vcm + 1.05 * vr, 400)
    d_id, r_id = P.ideal_stage(vcm, vr).residue(x_id)
    axes.plot(x_id, r_id, "k--", lw=0.8, label="ideal")
    lin = {}
    spec = {}
    for corner, d in data.items():
        cx = _ctx_for(ctx, corner)
        ck = P.clock_times(cx)
        k = int(cx.get("n_warm", 0)) + np.arange(int(cx["n_ramp"]))
        x = np.interp(k * ck["T"] + ck["t_sample"], d["time"], np.real(d["v(src0)"]))
        _, r = P._case_points(d, cx, k, 0)
        axes.plot(x, r, "o", ms=3, label=corner)
        fit, _ = P.stage_fit_from_ramp(d, cx, 0)
        lin[corner] = P.composed_linearity(fit, vcm, vr)
        _, _, code = P.sine_enob(d, cx, fit, 0)
        spec[corner] = code
    axes.set_xlabel("stage input (V)")
    axes.set_ylabel("residue (V)")
    axes.set_title(f"{title}: stage-1 residue transfer (held ramp levels)", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    out.append((f"{title} residue transfer", _write(fig, out_dir / f"{title}_residue.png")))
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for i, (corner, f) in enumerate(lin.items()):
        w = 0.8 / len(lin)
        axes[0].bar(np.arange(1, 255) + i * w, f["dnl_LSB"], width=w, label=corner)
        axes[1].bar(np.arange(1, 256) + i * w, f["inl_LSB"], width=w, label=corner)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"{title}: DNL and INL of the stage-composed converter", fontsize=8)
    for ax in axes:
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6)
    out.append((f"{title} DNL/INL", _write(fig, out_dir / f"{title}_dnl_inl.png")))
    out.append((f"{title} spectrum", spectrum_plot(spec, float(ctx["fs_Hz"]), f"{title}: spectrum of the sine's codes "
                                                   "(stage 1 measured, stages 2-6 fitted)", out_dir / f"{title}_fft.png")))
    return out


def spectrum_plot(codes: dict, fs: float, title: str, out: Path) -> Path:
    """Power spectrum (dBFS) of each corner's codes against frequency (Hz), rectangular window (coherent)."""
    fig, ax = plt.subplots(figsize=(6.4, 3.0))
    for corner, c in codes.items():
        y = np.asarray(c, dtype=float)
        n = len(y)
        p = np.abs(np.fft.rfft(y - y.mean())) ** 2
        full = (256 / 2) ** 2 * (n / 2) ** 2  # a full-scale sine's bin power
        ax.plot(np.arange(len(p)) * fs / n / 1e6, 10 * np.log10(np.maximum(p, 1e-12) / full), ".-", lw=0.8,
                label=corner)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("power (dBFS)")
    ax.set_ylim(-100, 5)
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    return _write(fig, out)


@register("pipe_chain")
def chain_plots(raws: dict, ctx: dict, title: str, out_dir: Path) -> list:
    """Spectrum of the whole converter's codes (dBFS) and its codes against the best-fit sine, per corner."""
    from .. import pipeline as P
    data = _raws(raws)
    if not data:
        return []
    codes = {}
    fig, ax = plt.subplots(figsize=(6.4, 3.0))
    for corner, d in data.items():
        code, _ = P.chain_codes(d, _ctx_for(ctx, corner))
        codes[corner] = code
        ax.plot(code - P.sine_fit(code, int(ctx["n_cycles"])), "o-", ms=3, lw=0.6, label=corner)
    ax.set_xlabel("sample")
    ax.set_ylabel("code − best-fit sine (LSB)")
    ax.set_title(f"{title}: deviation of the codes from their best-fit sine", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    return [(f"{title} code deviation", _write(fig, out_dir / f"{title}_deviation.png")),
            (f"{title} spectrum", spectrum_plot(codes, float(ctx["fs_Hz"]), f"{title}: spectrum of the whole "
                                                "converter's codes", out_dir / f"{title}_fft.png"))]


@register("slope_code_test")
def slope_linearity_plots(raws: dict, ctx: dict, title: str, out_dir: Path) -> list:
    """slope_adc's INL (LSB against the held input's ideal code) and DNL (LSB against code), one series per
    corner, from the same counts and endpoint line as the rows (nazap.slope.linearity)."""
    from scipy.interpolate import PchipInterpolator

    from ..post import _slope_frames, _slope_sets
    from ..slope import frame_counts
    data = _raws(raws)
    if not data:
        return []
    fig, (ax_i, ax_d) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for corner, d in data.items():
        cx = _ctx_for(ctx, corner)
        t = d["time"]
        starts, t_clk, lsb = _slope_frames(cx)
        lin_set, _ = _slope_sets(cx)
        counts = frame_counts(t, d["v(cmp)"], float(cx["vdd_V"]), starts, float(cx["frame_s"]), t_clk)[lin_set]
        vin = np.interp(starts + 1e-9, t, np.real(d["v(vin)"]))[lin_set]
        ok = np.isfinite(counts)
        if ok.sum() < 3:
            continue
        x, c = (vin[ok] - float(cx["v_lo_V"])) / lsb, counts[ok]
        slope = (c[-1] - c[0]) / (x[-1] - x[0])
        ax_i.plot(x, (c - (c[0] + slope * (x - x[0]))) / slope, "o-", ms=3, label=corner)
        order = np.argsort(c)
        k = np.arange(int(np.ceil(c.min())), int(np.floor(c.max())) + 1)
        if k.size >= 2:
            widths = np.diff(PchipInterpolator(c[order], x[order])(k)) * slope
            ax_d.bar(k[:-1], widths - 1.0, width=1.0, alpha=0.5, label=corner)
    for ax, name, limit in ((ax_i, "INL (LSB)", 1.0), (ax_d, "DNL (LSB)", 0.5)):
        for s in (-1, 1):
            ax.axhline(s * limit, color="r", lw=0.8)
        ax.set_ylabel(name)
        ax.grid(alpha=0.3)
    ax_i.legend(fontsize=6)
    ax_d.set_xlabel("code")
    return [(f"{title} INL and DNL", _write(fig, out_dir / f"{title}_inl_dnl.png"))]


@register("slope_rsrc")
def slope_rsrc_plots(raws: dict, ctx: dict, title: str, out_dir: Path) -> list:
    """slope_adc behind the protection: the largest count error (LSB, against the first source resistance) at
    each source resistance (Ω), one curve per corner, with the ½ LSB line."""
    from ..post import POST
    data = _raws(raws)
    if not data:
        return []
    rs = [float(r) for r in ctx["r_src_ohm"]]
    fig, ax = plt.subplots(figsize=(6.4, 3.0))
    for corner, d in data.items():
        figs = POST["slope_rsrc"](d, _ctx_for(ctx, corner))
        errs = [v for k, v in figs.items() if k.startswith("err_LSB_")]
        ax.plot(rs[: len(errs)], errs, "o-", label=corner)
    ax.axhline(0.5, color="r", lw=0.8, label="½ LSB")
    ax.set_xscale("log")
    ax.set_xlabel("source resistance (Ω)")
    ax.set_ylabel("count error (LSB)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6)
    return [(f"{title} count error against source resistance", _write(fig, out_dir / f"{title}_rsrc.png"))]
