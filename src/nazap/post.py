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
    """Codes of a ramp test: code errors against the ideal converter, missing codes, DNL/INL (LSB), and the
    input range (V) the measured end transitions span.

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
            "step_LSB": float((vin[1] - vin[0]) / lsb),
            # full-scale input range from the end transitions (V): their span holds 6 of the 8 codes
            "input_range_V": float((trans[-1] - trans[0]) * 8 / 6)}


@register
def adc_sine(data: dict, ctx: dict) -> dict:
    """SNDR (dB) and ENOB (bits) of the sine test, and the ideal 3-bit quantiser's figures for the same
    input samples (the reference: ≈ 19.6 dB, 2.97 bits). Each decision (falling edge) samples v(src); its
    code is read at the end of the evaluation phase, as in adc_codes."""
    T = 1.0 / float(ctx["fs_Hz"])
    n, settle, m = int(ctx["n_samples"]), int(ctx["n_settle"]), int(ctx["n_cycles"])
    t = data["time"]
    t_dec = 0.5 * T + (settle + np.arange(n)) * T
    vdd = float(ctx["vdd_V"])
    bits = [np.interp(t_dec + 0.45 * T, t, np.real(data[f"v(b{k})"])) > vdd / 2 for k in (2, 1, 0)]
    code = bits[0] * 4 + bits[1] * 2 + bits[2] * 1
    lo, hi = float(ctx["vrefn_V"]), float(ctx["vrefp_V"])
    vin = np.interp(t_dec, t, np.real(data["v(src)"]))
    ideal = np.clip(np.floor((vin - lo) / ((hi - lo) / 8)), 0, 7)
    from .pipeline import sndr_dB
    s, s_ideal = sndr_dB(code, m), sndr_dB(ideal, m)
    return {"sndr_dB": s, "enob_bits": (s - 1.76) / 6.02, "sndr_ideal_dB": s_ideal,
            "enob_ideal_bits": (s_ideal - 1.76) / 6.02}


def rc_filtered(t: np.ndarray, x: np.ndarray, tau: np.ndarray) -> np.ndarray:
    """x (V) through a first-order low-pass of time constant tau(t) (s), exact for x linear between
    the time points: the linear lag of a source resistance into the input capacitance."""
    y = np.empty_like(x)
    y[0] = x[0]
    for i in range(1, len(t)):
        dt = t[i] - t[i - 1]
        if dt <= 0:
            y[i] = y[i - 1]
            continue
        s = (x[i] - x[i - 1]) / dt
        a = np.exp(-dt / tau[i])
        y[i] = x[i] - s * tau[i] + (y[i - 1] - x[i - 1] + s * tau[i]) * a
    return y


def code_figures(vin: np.ndarray, code: np.ndarray, lo: float, hi: float, budget_LSB: float = 0.5) -> dict:
    """Code errors, missing codes, largest |INL| and |DNL| (LSB) of a monotonic ramp (either direction).
    A transition is the midpoint between the last input below it and the first at or above it
    (error ≤ half the ramp step); code errors as in adc_code_test."""
    order = np.argsort(vin, kind="stable")
    vin, code = vin[order], code[order]
    lsb = (hi - lo) / 8
    ideal = np.clip(np.floor((vin - lo) / lsb), 0, 7).astype(int)
    dist = np.abs((vin - lo) / lsb - np.clip(np.round((vin - lo) / lsb), 1, 7))
    wrong = (np.abs(code - ideal) > 1) | ((code != ideal) & (dist > budget_LSB))
    missing = len(set(int(c) for c in ideal) - set(int(c) for c in code))
    trans = []
    for k in range(1, 8):
        idx = np.nonzero(code >= k)[0]
        trans.append(0.5 * (vin[idx[0]] + vin[max(idx[0] - 1, 0)]) if idx.size and idx[0] > 0 else np.nan)
    trans = np.array(trans)
    inl = (trans - (lo + lsb * np.arange(1, 8))) / lsb
    dnl = np.diff(trans) / lsb - 1.0
    big = lambda a: float(np.nanmax(np.abs(a))) if np.isfinite(a).any() else np.inf  # noqa: E731
    return {"code_errors": float(np.sum(wrong)), "missing_codes": float(missing),
            "inl_max_LSB": big(inl) if np.isfinite(inl).all() else np.inf,
            "dnl_max_LSB": big(dnl) if np.isfinite(dnl).all() else np.inf}


@register
def adc_source_sweep(data: dict, ctx: dict) -> dict:
    """Largest source resistance (Ω) of r_list_ohm up to which every segment of the sweep has no code
    error, no missing code and |INL|, |DNL| ≤ ½ LSB (0 when the first fails); and each segment's
    figures. The reference input is v(src) through R·C_in (the plain lag of the ramp removed), C_in the
    input capacitance the bench measured (vector c_in_f)."""
    T = 1.0 / float(ctx["fs_Hz"])
    ns = [int(n) for n in ctx["n_samples"]]
    rs = [float(r) for r in ctx["r_list_ohm"]]
    starts = np.concatenate([[0], np.cumsum(ns)]) * T  # segment j spans starts[j]..starts[j+1]
    t = data["time"]
    x = np.real(data["v(src)"])
    seg = np.clip(np.searchsorted(starts, t - 1e-12, side="right") - 1, 0, len(rs) - 1)
    c_in = float(np.real(data["c_in_f"])[0])  # measured by the bench at this corner and view (AC, 1 MHz)
    ref = rc_filtered(t, x, np.array(rs)[seg] * c_in)
    lo, hi = float(ctx["vrefn_V"]), float(ctx["vrefp_V"])
    vdd = float(ctx["vdd_V"])
    out, r_max, ok_so_far = {}, 0.0, True
    for j, r in enumerate(rs):
        t_dec = starts[j] + (np.arange(ns[j]) + 0.5) * T
        bits = [np.interp(t_dec + 0.45 * T, t, np.real(data[f"v(b{k})"])) > vdd / 2 for k in (2, 1, 0)]
        vin = np.interp(t_dec, t, ref)
        lsb = (hi - lo) / 8
        if vin.min() > lo + 0.5 * lsb or vin.max() < hi - 0.5 * lsb:  # a bench limit, not the ADC's
            raise ValueError(f"segment {r:g} ohm: the input spans only {vin.min():.3f}..{vin.max():.3f} V, not every "
                             f"transition +-1/2 LSB: widen v_start_V..v_stop_V or lengthen the segment")
        f = code_figures(vin, bits[0] * 4 + bits[1] * 2 + bits[2] * 1, lo, hi)
        for k, v in f.items():
            out[f"{k}_r{int(r)}"] = v
        good = f["code_errors"] == 0 and f["missing_codes"] == 0 and f["inl_max_LSB"] <= 0.5 \
            and f["dnl_max_LSB"] <= 0.5
        ok_so_far = ok_so_far and good
        if ok_so_far:
            r_max = r
    out["r_src_max_ohm"] = r_max
    return out


def _slope_frames(ctx: dict) -> tuple[np.ndarray, float, float]:
    """Ramp start of each frame of a slope_adc bench (RST's falling edge midpoint, s), clock period, LSB."""
    frame, t_rst = float(ctx["frame_s"]), float(ctx["t_reset_s"])
    n = int(ctx["n_levels"]) + 2 + int(ctx.get("n_bottom", 0))  # code 0, the linearity levels, code 255, bottom set
    return np.arange(n) * frame + t_rst + 0.5e-9, 1.0 / float(ctx["f_count_Hz"]), float(ctx["v_fs_V"]) / 256


def _slope_sets(ctx: dict) -> tuple[slice, slice]:
    """The frames of slope_code_test's linearity set (codes 1 to 254) and of its bottom set (dense levels over the
    first codes), as slices of the frames (_slope_frames): the end codes 0 and 255 lie between them."""
    n = int(ctx["n_levels"])
    return slice(1, n + 1), slice(n + 2, n + 2 + int(ctx.get("n_bottom", 0)))


@register
def slope_code_test(data: dict, ctx: dict) -> dict:
    """slope_adc code test: offset (LSB), gain error (%), INL/DNL (LSB), code errors and missing codes
    (count), conversion time (s) and input range (V, from the fitted line) of the held-input conversions (docs/slope_adc_analysis.md §5).

    A code error: a conversion whose code differs by more than one from the code of the best-fit
    (offset- and gain-corrected) line at its input, both saturating at 0 and 255; a conversion with no
    CMP edge in its frame reads 255 and one with CMP high at the ramp start reads 0. Saturated
    conversions are left out of the line, INL and DNL. The line and the endpoint line come from the linearity
    set; INL, DNL and missing codes hold the bottom set's conversions too (its code widths from its own
    transitions, codes 1 and up: where the comparator starts near its trip point, §4)."""
    from .slope import bottom_linearity, codes, frame_counts, linearity, ramp_dnl
    t = data["time"]
    starts, t_clk, lsb = _slope_frames(ctx)
    lin_set, bottom_set = _slope_sets(ctx)
    v_lo = float(ctx["v_lo_V"])
    vdd = float(ctx["vdd_V"])
    counts = frame_counts(t, data["v(cmp)"], vdd, starts, float(ctx["frame_s"]), t_clk)
    vin = np.interp(starts + 1e-9, t, np.real(data["v(vin)"]))
    # the end codes 0 and 255 (frames 0 and n_levels + 1) are half-bounded: code errors only
    lin = linearity(vin[lin_set], counts[lin_set], v_lo, lsb)
    a, b = lin.pop("fit")
    end = lin.pop("endpoint")
    line = a + b * (vin - v_lo) / lsb
    out_codes = codes(counts)
    errors = int(np.sum(np.abs(out_codes - codes(line)) > 1))
    # each code's width is one clock period of ramp: the ramp's steps up to the top conversion's crossing
    top = counts[lin_set][-1]
    n_top = int(top) if np.isfinite(top) and top > 2 else 2
    rdnl = ramp_dnl(t, data["v(xa.ramp)"], starts[lin_set][-1], t_clk, max(2, min(n_top, 255)))
    bottom = bottom_linearity(vin[bottom_set], counts[bottom_set], v_lo, lsb, end)
    lin["dnl_max_LSB"] = (max(lin["dnl_max_LSB"], rdnl, bottom["dnl_max_LSB"])
                          if np.isfinite(lin["dnl_max_LSB"]) else lin["dnl_max_LSB"])
    lin["inl_max_LSB"] = max(lin["inl_max_LSB"], bottom["inl_max_LSB"])
    lin["missing_codes"] = lin["missing_codes"] + bottom["missing_codes"]
    return {**lin, "ramp_dnl_max_LSB": rdnl, "bottom_dnl_max_LSB": bottom["dnl_max_LSB"],
            "code_errors": float(errors),
            "conversion_time_s": float(ctx["t_reset_s"]) + (a + b * 256) * t_clk,
            # input range (V): the inputs whose fitted counts are 0 and 256 (full scale)
            "input_low_V": v_lo - a * lsb / b, "input_range_V": 256 * lsb / b}


def _r_label(r: float) -> str:
    """A resistance as a figure-name suffix: 1000.0 -> '1k', 2.2e6 -> '2.2M'."""
    for scale, p in ((1e6, "M"), (1e3, "k"), (1.0, "")):
        if r >= scale:
            return f"{r / scale:g}{p}"
    return f"{r:g}"


@register
def slope_rsrc(data: dict, ctx: dict) -> dict:
    """slope_adc behind a source resistance: each resistance's largest count error against the first
    (reference) resistance at the same input, in LSB (`err_LSB_<R>`), the number of code errors (a move of
    0.5 LSB or more) at every resistance, and the largest resistance up to which no resistance of the
    sweep has a code error (`r_src_max_ohm`, Ω)."""
    from .slope import frame_counts
    t = data["time"]
    t_rst, t_clk = float(ctx["t_reset_s"]), 1.0 / float(ctx["f_count_Hz"])
    vdd = float(ctx["vdd_V"])
    rs = [float(r) for r in ctx["r_src_ohm"]]
    out, ok_up_to, broken = {}, rs[0], False
    total = 0
    for i, r in enumerate(rs):
        err = []
        for j in range(len(ctx["levels_V"])):
            c = frame_counts(t, data[f"v(cmp{i}_{j})"], vdd, [t_rst + 0.5e-9], float(ctx["t_stop_s"]) + 1e-6, t_clk)[0]
            c0 = frame_counts(t, data[f"v(cmp0_{j})"], vdd, [t_rst + 0.5e-9], float(ctx["t_stop_s"]) + 1e-6, t_clk)[0]
            err.append(abs(c - c0) if np.isfinite(c) and np.isfinite(c0) else np.inf)
        worst = float(max(err))
        n_err = int(sum(e >= 0.5 for e in err))
        total += n_err
        out[f"err_LSB_{_r_label(r)}"] = worst if np.isfinite(worst) else 1e3
        out[f"code_errors_{_r_label(r)}"] = float(n_err)
        if n_err or broken:
            broken = True
        else:
            ok_up_to = r
    out["r_src_max_ohm"] = ok_up_to
    # the resistance at which the worst error reaches 0.5 LSB, interpolated on log(R) (NaN: not reached)
    errs = np.array([out[f"err_LSB_{_r_label(r)}"] for r in rs])
    above = np.nonzero(errs >= 0.5)[0]
    if above.size and above[0] > 0:
        k = above[0]
        f = (0.5 - errs[k - 1]) / (errs[k] - errs[k - 1])
        out["r_src_half_LSB_ohm"] = float(np.exp(np.log(rs[k - 1]) + f * (np.log(rs[k]) - np.log(rs[k - 1]))))
    else:
        out["r_src_half_LSB_ohm"] = float(rs[-1]) if not above.size else float(rs[0])
    out["code_errors_all"] = float(total)
    return out


@register
def pipe_stage(data: dict, ctx: dict) -> dict:
    """pipeline_adc stage bench: stage 1's transfer, the stage-composed converter's linearity and each
    case's ENOB (nazap.pipeline.pipe_stage)."""
    from .pipeline import pipe_stage as run
    return run(data, ctx)


@register
def pipe_chain(data: dict, ctx: dict) -> dict:
    """pipeline_adc full-chain sine test: SNDR, ENOB, code errors (nazap.pipeline.pipe_chain)."""
    from .pipeline import pipe_chain as run
    return run(data, ctx)
