"""Single-slope ADC read-out: the counter of slope_adc, done in post-processing of the raw waveforms.

The block (design/slope_adc) holds the ramp and the comparator; the 8-bit counter is measurement: it
counts clock periods of `f_count_Hz` from the falling edge of RST (the ramp's start) to the rising edge
of CMP. Here a conversion's real-valued count (crossing time / clock period) is kept as well as its
integer code, so transitions, DNL and INL come from the counts (docs/slope_adc_analysis.md §5).
"""
from __future__ import annotations

import numpy as np
from scipy.interpolate import PchipInterpolator

CODES = 256


def crossing(t: np.ndarray, y: np.ndarray, level: float, t_from: float, t_to: float) -> float:
    """First upward crossing of `level` by y in (t_from, t_to), linearly interpolated, in s (NaN: none)."""
    m = (t > t_from) & (t < t_to)
    tt, yy = t[m], np.real(y[m])
    if tt.size < 2:
        return np.nan
    up = np.nonzero((yy[:-1] < level) & (yy[1:] >= level))[0]
    if not up.size:
        return np.nan
    i = up[0]
    return float(tt[i] + (level - yy[i]) / (yy[i + 1] - yy[i]) * (tt[i + 1] - tt[i]))


def frame_counts(t, cmp, vdd: float, starts, frame_s: float, t_clk: float) -> np.ndarray:
    """Real-valued count of each conversion: (CMP rising edge − ramp start) / clock period, in periods.

    Saturated conversions: CMP already high at the ramp start (input below the reset level plus the
    comparator's threshold) gives −inf (code 0); no CMP edge in the frame gives +inf (code 255)."""
    out = []
    for t0 in starts:
        if np.interp(t0, t, np.real(cmp)) > vdd / 2:
            out.append(-np.inf)
            continue
        tx = crossing(t, cmp, vdd / 2, t0, t0 - 1e-6 + frame_s)
        out.append((tx - t0) / t_clk if np.isfinite(tx) else np.inf)
    return np.array(out)


def codes(counts: np.ndarray) -> np.ndarray:
    """8-bit output codes: the number of whole clock periods counted, saturating at 0 and 255."""
    c = np.floor(np.clip(counts, 0.0, CODES - 0.5))
    return c.astype(int)


def linearity(vin: np.ndarray, counts: np.ndarray, v_lo: float, lsb: float) -> dict:
    """Offset (LSB), gain error (%), endpoint INL and DNL (LSB) from (input, count) pairs.

    Best-fit line count = a + b·(vin − v_lo)/lsb: offset = a (the count at the range's bottom, whose ideal
    is 0), gain error = (b − 1)·100 %. INL: the counts' deviation from the line through the first and last
    conversion, in LSB of that line. DNL: code widths from the transitions (monotone cubic interpolation
    of input against count at each integer count), minus one.
    """
    ok = np.isfinite(counts)
    if ok.sum() < 3:  # no line to fit: the figures fail (NaN), the code-error row still counts
        nan = float("nan")
        return {"offset_LSB": nan, "gain_error_pct": nan, "inl_max_LSB": nan, "dnl_max_LSB": nan,
                "missing_codes": nan, "fit": (0.0, 1.0), "endpoint": (nan, nan, nan)}
    x = (vin[ok] - v_lo) / lsb
    c = counts[ok]
    b, a = np.polyfit(x, c, 1)
    end_slope = (c[-1] - c[0]) / (x[-1] - x[0])
    inl = (c - (c[0] + end_slope * (x - x[0]))) / end_slope
    order = np.argsort(c)
    interp = PchipInterpolator(c[order], x[order])
    k = np.arange(int(np.ceil(c.min())), int(np.floor(c.max())) + 1)
    trans = interp(k) if k.size >= 2 else np.array([np.nan, np.nan])
    width = np.diff(trans) * end_slope  # code widths in LSB of the endpoint line
    dnl = width - 1.0
    return {"offset_LSB": float(a), "gain_error_pct": float((b - 1.0) * 100.0),
            "inl_max_LSB": float(np.max(np.abs(inl))), "dnl_max_LSB": float(np.max(np.abs(dnl))),
            "missing_codes": float(np.sum(width <= 0.0)), "fit": (a, b), "endpoint": (x[0], c[0], end_slope)}


def bottom_linearity(vin: np.ndarray, counts: np.ndarray, v_lo: float, lsb: float,
                     endpoint: tuple[float, float, float]) -> dict:
    """INL and DNL (LSB) and missing codes (count) of a dense set of conversions over the first codes, against the
    linearity set's endpoint line (x0, count at x0, slope in counts per LSB: `linearity`'s "endpoint").

    INL: the deviation from the endpoint line of each unsaturated conversion whose input lies at a code's centre
    (x = k + ½ LSB, k ≥ 1), as the linearity set's. Transitions: code k's lower transition lies between the two
    neighbouring inputs of the set whose codes straddle k, interpolated linearly in count where both conversions have one, halfway where the
    lower one saturated (CMP high at the ramp start: code 0, no count), so code 1's lower edge is the input where
    the comparator stops starting high. DNL: the widths of the codes 1 and up whose two transitions both lie
    inside the set (a code whose lower edge lies below the set's first input has none), minus one; missing codes:
    widths ≤ 0. NaN DNL (0 missing codes) without such a code."""
    nan = float("nan")
    x0, c0, end_slope = endpoint
    order = np.argsort(vin)
    x, c = (vin[order] - v_lo) / lsb, counts[order]
    finite = np.isfinite(c)
    coded = finite & (x >= 1.0) & (np.abs(x - np.floor(x) - 0.5) < 1e-3)  # code centres, as the linearity set
    inl = float(np.max(np.abs((c[coded] - (c0 + end_slope * (x[coded] - x0))) / end_slope))) if coded.any() else nan
    code = np.where(finite, np.floor(np.where(finite, c, 0.0)), np.where(np.isneginf(c), 0.0, np.inf))
    trans = {}  # code k -> its lower transition (LSB), for the codes whose lower edge lies inside the set
    for k in range(1, int(np.max(code[np.isfinite(code)], initial=0)) + 1):
        i = int(np.argmax(code >= k))
        if i == 0:
            continue
        if finite[i] and finite[i - 1] and c[i] != c[i - 1]:
            trans[k] = x[i - 1] + (k - c[i - 1]) * (x[i] - x[i - 1]) / (c[i] - c[i - 1])
        else:
            trans[k] = 0.5 * (x[i - 1] + x[i])
    width = np.array([trans[k + 1] - trans[k] for k in trans if k + 1 in trans]) * end_slope
    if not width.size:
        return {"inl_max_LSB": inl, "dnl_max_LSB": nan, "missing_codes": 0.0}
    return {"inl_max_LSB": inl, "dnl_max_LSB": float(np.max(np.abs(width - 1.0))),
            "missing_codes": float(np.sum(width <= 0.0))}


def ramp_dnl(t, ramp, t0: float, t_clk: float, n: int) -> float:
    """Largest |DNL| (LSB) of the ramp's own steps: its rise in each of n clock periods after t0 against
    the mean rise (in a single-slope converter each code's width is one clock period of ramp)."""
    v = np.interp(t0 + np.arange(n + 1) * t_clk, t, np.real(ramp))
    d = np.diff(v)
    return float(np.max(np.abs(d / d.mean() - 1.0)))
