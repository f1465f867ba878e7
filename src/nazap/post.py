"""Figures computed from a bench's raw waveforms (registered by name in a spec's bench `post`).

Each function takes the bench's raw data ({vector: array}) and its rendered context, and returns
{figure name: value} in SI units.
"""
from __future__ import annotations

import numpy as np

POST = {}


def register(fn):
    POST[fn.__name__] = fn
    return fn


def adc_codes(data: dict, ctx: dict):
    """(input at each decision in V, output code) of a ramp code test."""
    t = data["time"]
    T = 1.0 / float(ctx["fs_Hz"])
    n = int(ctx["n_samples"])
    t_dec = 0.5 * T + np.arange(n) * T
    vin = np.interp(t_dec, t, np.real(data["v(src)"]))
    vdd = float(ctx["vdd_V"])
    bits = [np.interp(t_dec + 0.45 * T, t, np.real(data[f"v(b{k})"])) > vdd / 2 for k in (2, 1, 0)]
    return vin, bits[0] * 4 + bits[1] * 2 + bits[2] * 1


@register
def adc_code_test(data: dict, ctx: dict) -> dict:
    """Codes of a ramp test: code errors against the ideal converter, missing codes, DNL/INL (LSB).

    The input is taken at each decision (falling clock edge, v(src) minus the ideal source
    resistance drop is ignored: the source is the reference); the code is read at the end of the
    following evaluation phase, when the latches hold it.
    """
    lo, hi = float(ctx["vrefn_V"]), float(ctx["vrefp_V"])
    lsb = (hi - lo) / 8
    vin, code = adc_codes(data, ctx)  # decisions at falling edges, codes read at the phase's end
    ideal = np.clip(np.floor((vin - lo) / lsb), 0, 7).astype(int)
    # a code error: off by more than one code (a sparkle), or off by one further from the nearest
    # ideal transition than the transition-error budget (the INL limit, docs/flash_adc3_analysis.md
    # §4); a transition moved within that budget is the INL row's business, not a code error
    dist = np.abs((vin - lo) / lsb - np.clip(np.round((vin - lo) / lsb), 1, 7))
    budget = float(ctx.get("transition_budget_LSB", 0.5))
    wrong = (np.abs(code - ideal) > 1) | ((code != ideal) & (dist > budget))
    errors = int(np.sum(wrong))
    present = set(int(c) for c in code)
    in_range = set(int(c) for c in ideal)
    missing = len(in_range - present)
    # transitions: first input at which code >= k, k = 1..7 (ramp is monotonic)
    trans = []
    for k in range(1, 8):
        idx = np.nonzero(code >= k)[0]
        trans.append(vin[idx[0]] if idx.size else np.nan)
    trans = np.array(trans)
    ideal_t = lo + lsb * np.arange(1, 8)
    inl = (trans - ideal_t) / lsb
    dnl = np.diff(trans) / lsb - 1.0
    return {"code_errors": float(errors), "missing_codes": float(missing),
            "inl_max_LSB": float(np.nanmax(np.abs(inl))) if np.isfinite(inl).any() else np.nan,
            "dnl_max_LSB": float(np.nanmax(np.abs(dnl))) if np.isfinite(dnl).any() else np.nan,
            "step_LSB": float((vin[1] - vin[0]) / lsb)}


def _slope_frames(ctx: dict) -> tuple[np.ndarray, float, float]:
    """Ramp start of each frame of a slope_adc bench (RST's falling edge midpoint, s), clock period, LSB."""
    frame, t_rst = float(ctx["frame_s"]), float(ctx["t_reset_s"])
    n = int(ctx.get("n_levels", 1))
    return np.arange(n) * frame + t_rst + 0.5e-9, 1.0 / float(ctx["f_count_Hz"]), float(ctx["v_fs_V"]) / 256


@register
def slope_code_test(data: dict, ctx: dict) -> dict:
    """slope_adc code test: offset (LSB), gain error (%), INL/DNL (LSB), code errors and missing codes
    (count), conversion time (s) of the held-input conversions (docs/slope_adc_analysis.md §5).

    A code error: a conversion whose code differs by more than one from the code of the best-fit
    (offset- and gain-corrected) line at its input, both saturating at 0 and 255; a conversion with no
    CMP edge in its frame reads 255 and one with CMP high at the ramp start reads 0. Saturated
    conversions are left out of the line, INL and DNL."""
    from .slope import codes, frame_counts, linearity, ramp_dnl
    t = data["time"]
    starts, t_clk, lsb = _slope_frames(ctx)
    v_lo = float(ctx["v_lo_V"])
    vdd = float(ctx["vdd_V"])
    counts = frame_counts(t, data["v(cmp)"], vdd, starts, float(ctx["frame_s"]), t_clk)
    vin = np.interp(starts + 1e-9, t, np.real(data["v(vin)"]))
    lin = linearity(vin, counts, v_lo, lsb)
    a, b = lin.pop("fit")
    line = a + b * (vin - v_lo) / lsb
    out_codes = codes(counts)
    errors = int(np.sum(np.abs(out_codes - codes(line)) > 1))
    # each code's width is one clock period of ramp: the ramp's steps up to the top conversion's crossing
    n_top = int(np.max(counts[np.isfinite(counts)])) if np.isfinite(counts).any() else 0
    rdnl = ramp_dnl(t, data["v(xa.ramp)"], starts[-1], t_clk, max(2, min(n_top, 255)))
    lin["dnl_max_LSB"] = max(lin["dnl_max_LSB"], rdnl)
    return {**lin, "ramp_dnl_max_LSB": rdnl, "code_errors": float(errors),
            "conversion_time_s": float(ctx["t_reset_s"]) + (a + b * 256) * t_clk}
