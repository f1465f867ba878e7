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


def sndr_dB(codes: np.ndarray, n_cycles: int) -> float:
    """SNDR in dB of a coherently sampled sine from its output codes: the power in the signal bin
    (n_cycles) over the power in every other bin but DC (rectangular window, no leakage)."""
    y = np.asarray(codes, dtype=float)
    p = np.abs(np.fft.rfft(y - y.mean())) ** 2
    signal = p[n_cycles]
    return float(10 * np.log10(signal / (p[1:].sum() - signal)))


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
    s, s_ideal = sndr_dB(code, m), sndr_dB(ideal, m)
    return {"sndr_dB": s, "enob_bits": (s - 1.76) / 6.02, "sndr_ideal_dB": s_ideal,
            "enob_ideal_bits": (s_ideal - 1.76) / 6.02}
