"""Pipeline ADC read-out: decisions of the 1.5-bit stages and the flash back end taken from the raw
waveforms, time alignment and digital redundancy correction (measurement, not part of pipeline_adc), and
the stage-composed converter model (docs/pipeline_adc_analysis.md §7).

Conventions (pipeline_adc): input range VCM ± Vr; stage k gives d_k ∈ {−1, 0, +1} and the residue
r_k = VCM + 2 (r_(k−1) − VCM) − d_k Vr; the 2-bit flash gives f ∈ {0..3} (thresholds VCM − Vr/2, VCM,
VCM + Vr/2) on r_6. The corrected 8-bit code is 128 + Σ d_k 2^(7−k) + f − 2, clipped to 0..255.
Clocking: period T; P1 high over [g/2, T/2 − g/2], P2 over [T/2 + g/2, T − g/2] (g the non-overlap gap);
the early phases fall e before theirs; a stage amplifies while its sampling phase is low. Stage 1 samples
input j at P1E's fall in period j; odd stage m amplifies through P2 of period j + (m−1)/2, even stage m
through P1 of period j + m/2; the flash latches at P1's fall of period j + 3 and holds through its P2.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

N_STAGES = 6
CODES = 256


def corrected_code(d: np.ndarray, f: np.ndarray) -> np.ndarray:
    """8-bit codes from stage decisions d (shape (n, 6), values −1/0/+1) and flash outputs f (0..3)."""
    w = 2 ** (7 - np.arange(1, N_STAGES + 1))
    return np.clip(128 + (np.asarray(d) * w).sum(axis=1) + np.asarray(f) - 2, 0, CODES - 1).astype(int)


def ideal_code(x: np.ndarray, vcm: float, vr: float) -> np.ndarray:
    """Codes of the ideal 8-bit quantiser of the range VCM ± Vr (V)."""
    lsb = 2 * vr / CODES
    return np.clip(np.floor((np.asarray(x) - (vcm - vr)) / lsb), 0, CODES - 1).astype(int)


@dataclass
class StageFit:
    """A 1.5-bit stage's static transfer fitted from measured (input, decision, residue) points:
    thresholds t_lo, t_hi (V) and per decision d a line r = vcm + b[d] (x − vcm) + a[d] (V)."""
    vcm: float
    t_lo: float
    t_hi: float
    a: dict
    b: dict

    def residue(self, x: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """(decision, residue in V) of the fitted stage for inputs x (V)."""
        x = np.asarray(x, dtype=float)
        d = np.where(x > self.t_hi, 1, np.where(x < self.t_lo, -1, 0))
        a = np.select([d == -1, d == 0, d == 1], [self.a[-1], self.a[0], self.a[1]])
        b = np.select([d == -1, d == 0, d == 1], [self.b[-1], self.b[0], self.b[1]])
        return d, self.vcm + b * (x - self.vcm) + a


def ideal_stage(vcm: float, vr: float) -> StageFit:
    """The ideal 1.5-bit stage (thresholds VCM ± Vr/4, gain 2, DAC steps Vr)."""
    return StageFit(vcm, vcm - vr / 4, vcm + vr / 4, {-1: vr, 0: 0.0, 1: -vr}, {-1: 2.0, 0: 2.0, 1: 2.0})


def fit_stage(x: np.ndarray, d: np.ndarray, r: np.ndarray, vcm: float) -> StageFit:
    """Fit a StageFit to measured inputs x (V), decisions d and residues r (V) of a monotonic ramp.

    A threshold is the midpoint between the last input below it and the first at or above it (error at most
    half the ramp step; the redundancy makes the converter insensitive to it). Each segment needs two points."""
    order = np.argsort(x)
    x, d, r = np.asarray(x)[order], np.asarray(d)[order], np.asarray(r)[order]
    a, b = {}, {}
    for s in (-1, 0, 1):
        m = d == s
        if m.sum() < 2:
            raise ValueError(f"stage fit: decision {s:+d} seen at {int(m.sum())} ramp level(s); widen the ramp")
        b[s], a[s] = np.polyfit(x[m] - vcm, r[m] - vcm, 1)

    def edge(lower, upper):
        i = np.nonzero(np.isin(d, upper))[0]
        j = np.nonzero(np.isin(d, lower))[0]
        return 0.5 * (x[j].max() + x[i].min())
    return StageFit(vcm, edge([-1], [0, 1]), edge([-1, 0], [1]), a, b)


def model_codes(x: np.ndarray, stages: list[StageFit], flash_th: tuple[float, float, float],
                first: tuple[np.ndarray, np.ndarray] | None = None) -> np.ndarray:
    """Codes of the stage-composed converter for inputs x (V): each stage's fitted transfer in turn
    (a StageFit per stage), then the flash (thresholds in V). With `first` = (d1, r1) measured, stage 1 is
    the measured one and `stages` models stages 2..6."""
    ds = []
    if first is not None:
        d1, v = np.asarray(first[0]), np.asarray(first[1], dtype=float)
        ds.append(d1)
    else:
        v = np.asarray(x, dtype=float)
    for st in stages:
        dk, v = st.residue(v)
        ds.append(dk)
    f = sum((v > th).astype(int) for th in flash_th)
    return corrected_code(np.stack(ds, axis=1), f)


def transitions(x: np.ndarray, code: np.ndarray) -> np.ndarray:
    """Transition voltage of each code k = 1..255 (V, first input of a rising sweep reaching code ≥ k,
    the midpoint with the previous input); NaN where the sweep never reaches it."""
    out = np.full(CODES - 1, np.nan)
    for k in range(1, CODES):
        i = np.nonzero(code >= k)[0]
        if i.size and i[0] > 0:
            out[k - 1] = 0.5 * (x[i[0]] + x[i[0] - 1])
    return out


def linearity(x: np.ndarray, code: np.ndarray) -> dict:
    """DNL and INL (LSB, endpoint line through the first and last transitions), missing codes (count of
    codes 1..254 of zero width) and non-monotonic steps (count) of a fine, rising input sweep x (V)."""
    tr = transitions(x, code)
    if not np.isfinite(tr).all():
        miss = int(np.sum(~np.isfinite(tr)))
        return {"dnl_max_LSB": np.inf, "inl_max_LSB": np.inf, "missing_codes": float(miss),
                "dnl_LSB": np.full(CODES - 2, np.nan), "inl_LSB": np.full(CODES - 1, np.nan)}
    lsb = (tr[-1] - tr[0]) / (CODES - 2)
    width = np.diff(tr) / lsb
    dnl = width - 1.0
    inl = (tr - (tr[0] + lsb * np.arange(CODES - 1))) / lsb
    # a code that never appears between its neighbours: transition k+1 at or below transition k
    present = np.zeros(CODES, dtype=bool)
    present[np.unique(code)] = True
    missing = int(np.sum(~present[1:CODES - 1]))
    return {"dnl_max_LSB": float(np.max(np.abs(dnl))), "inl_max_LSB": float(np.max(np.abs(inl))),
            "missing_codes": float(missing), "non_monotonic": float(np.sum(np.diff(code) < 0)),
            "dnl_LSB": dnl, "inl_LSB": inl}


def sndr_dB(codes: np.ndarray, n_cycles: int) -> float:
    """SNDR (dB) of a coherently sampled sine from its codes (rectangular window, no leakage): the power in the
    signal bin over the power in every other bin but DC. A one-sided spectrum's bins below Nyquist each stand for
    two frequencies, the Nyquist bin of an even record for one: it is weighted half the others (Parseval), not
    counted as a whole bin."""
    y = np.asarray(codes, dtype=float)
    p = np.abs(np.fft.rfft(y - y.mean())) ** 2
    w = np.full(p.size, 2.0)
    w[0] = 0.0
    if y.size % 2 == 0:
        w[-1] = 1.0
    power = w * p
    return float(10 * np.log10(power[n_cycles] / (power.sum() - power[n_cycles])))


def enob_bits(sndr: float) -> float:
    """ENOB (bits) from SNDR (dB)."""
    return (sndr - 1.76) / 6.02


# ---- reading the raw waveforms ----

def clock_times(ctx: dict) -> dict:
    """Period T, the sampling instant of stage 1 within a period (P1E's fall midpoint) and the read instant
    of each phase's decisions (1 ns before the phase ends), in s."""
    T = 1.0 / float(ctx["fs_Hz"])
    g, e, tr = float(ctx["t_gap_s"]), float(ctx["t_early_s"]), float(ctx["t_edge_s"])
    return {"T": T, "t_sample": T / 2 - g / 2 - e + tr / 2,
            "t_p1_end": T / 2 - g / 2 - 1e-9, "t_p2_end": T - g / 2 - 1e-9}


def _bit(data: dict, name: str, t: np.ndarray, vdd: float) -> np.ndarray:
    return (np.interp(t, data["time"], np.real(data[name])) > vdd / 2).astype(int)


def chain_decisions(data: dict, ctx: dict, periods: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """(d (n, 6), f (n)) of the full converter for the samples taken in the given periods, each stage
    read in its own amplify phase (time alignment), the flash in P2 of period j + 3."""
    ck = clock_times(ctx)
    vdd = float(ctx["vdd_V"])
    T = ck["T"]
    cols = []
    for m in range(1, N_STAGES + 1):
        t = (periods + (m - 1) // 2) * T + ck["t_p2_end"] if m % 2 else (periods + m // 2) * T + ck["t_p1_end"]
        cols.append(_bit(data, f"v(dp{m})", t, vdd) - _bit(data, f"v(dn{m})", t, vdd))
    t = (periods + 3) * T + ck["t_p2_end"]
    f = sum(_bit(data, f"v(t{k})", t, vdd) for k in (1, 2, 3))
    return np.stack(cols, axis=1), f


# ---- the stage bench (benches/pipe_stage.spice.j2) ----

def _label(r: float) -> str:
    """A resistance as a figure-name suffix: 1000.0 -> '1k'."""
    for scale, p in ((1e6, "M"), (1e3, "k"), (1.0, "")):
        if r >= scale:
            return f"{r / scale:g}{p}"
    return f"{r:g}"


def case_label(c: dict, ctx: dict) -> str:
    """Figure-name suffix of a stage-bench case: 'bare', or 'esd_<R>' with '_m<cycles>' when its sine
    differs from the bench's n_cycles."""
    s = ("esd_" + _label(float(c["r_ohm"]))) if c.get("esd") else ("bare" if not c["r_ohm"] else "r" + _label(c["r_ohm"]))
    m = int(c.get("m", ctx["n_cycles"]))
    return s if m == int(ctx["n_cycles"]) else f"{s}_m{m}"


def stage_fit_from_ramp(data: dict, ctx: dict, i: int = 0) -> tuple[StageFit, dict]:
    """Stage 1's fitted transfer from the ramp of case i, and its figures: worst residue gain error (%,
    signed, against 2), threshold errors (V, against VCM ± Vr/4), DAC step errors (LSB of the converter,
    referred to the input), and the largest |residue − VCM| over inputs within the range (V)."""
    vcm, vr = float(ctx["vcm_V"]), float(ctx["vr_V"])
    ck = clock_times(ctx)
    k = int(ctx.get("n_warm", 0)) + np.arange(int(ctx["n_ramp"]))
    x = np.interp(k * ck["T"] + ck["t_sample"], data["time"], np.real(data[f"v(src{i})"]))
    d, r = _case_points(data, ctx, k, i)
    fit = fit_stage(x, d, r, vcm)
    lsb = 2 * vr / CODES
    gerr = [(fit.b[s] / 2 - 1) * 100 for s in (-1, 0, 1)]
    # DAC step: the residue jump between decisions at a common input, against Vr, referred to the input
    step_hi = (fit.a[0] - fit.a[1]) - vr
    step_lo = (fit.a[-1] - fit.a[0]) - vr
    inside = (x >= vcm - vr) & (x <= vcm + vr)
    figs = {"gain_error_pct": float(max(gerr, key=abs)),
            "thr_hi_err_V": float(fit.t_hi - (vcm + vr / 4)), "thr_lo_err_V": float(fit.t_lo - (vcm - vr / 4)),
            "dac_step_err_LSB": float(max(step_hi, step_lo, key=abs) / 2 / lsb),
            "residue_peak_V": float(np.max(np.abs(r[inside] - vcm))),
            "residue_offset_V": float(fit.a[0])}
    return fit, figs


def _case_points(data: dict, ctx: dict, periods: np.ndarray, i: int) -> tuple[np.ndarray, np.ndarray]:
    ck = clock_times(ctx)
    vdd = float(ctx["vdd_V"])
    t = periods * ck["T"] + ck["t_p2_end"]
    d = _bit(data, f"v(dp1_{i})", t, vdd) - _bit(data, f"v(dn1_{i})", t, vdd)
    r = np.interp(t, data["time"], np.real(data[f"v(r1_{i})"]))
    return d, r


def composed_linearity(fit: StageFit, vcm: float, vr: float, n: int = 1 << 15) -> dict:
    """DNL/INL (LSB) and missing codes of the stage-composed converter: a fine sweep of the range through
    six copies of the fitted stage and the ideal 2-bit flash."""
    x = np.linspace(vcm - 1.03 * vr, vcm + 1.03 * vr, n)  # 3 % beyond the range: the end codes' transitions
    code = model_codes(x, [fit] * N_STAGES, (vcm - vr / 2, vcm, vcm + vr / 2))
    return linearity(x, code)


def sine_enob(data: dict, ctx: dict, fit: StageFit, i: int) -> tuple[float, float, np.ndarray]:
    """(ENOB, ideal quantiser's ENOB on the same source samples, codes) of case i's sine: stage 1 measured,
    stages 2..6 the fitted transfer, the ideal flash."""
    vcm, vr = float(ctx["vcm_V"]), float(ctx["vr_V"])
    ck = clock_times(ctx)
    m = int(next(c for j, c in enumerate(ctx["cases"]) if j == i).get("m", ctx["n_cycles"]))
    j = int(ctx.get("n_warm", 0)) + int(ctx["n_ramp"]) + int(ctx["n_settle"]) + np.arange(int(ctx["n_sine"]))
    d1, r1 = _case_points(data, ctx, j, i)
    code = model_codes(None, [fit] * (N_STAGES - 1), (vcm - vr / 2, vcm, vcm + vr / 2), first=(d1, r1))
    x = np.interp(j * ck["T"] + ck["t_sample"], data["time"], np.real(data[f"v(src{i})"]))
    return enob_bits(sndr_dB(code, m)), enob_bits(sndr_dB(ideal_code(x, vcm, vr), m)), code


def pipe_stage(data: dict, ctx: dict) -> dict:
    """Figures of the stage bench: stage 1's static transfer (gain error %, threshold errors V, DAC step
    error LSB, residue peak V), the stage-composed converter's DNL/INL (LSB) and missing codes (count),
    each case's ENOB (bits) from the sine, and, with protected cases, the largest source resistance
    (Ω, over the cases at the bench's tone n_cycles) and input frequency (Hz, over the cases at
    R_S = fin_r_ohm) whose ENOB stays within enob_drop_bits of the bare case at the same frequency (0 when
    the first case of the sweep already falls short)."""
    vcm, vr = float(ctx["vcm_V"]), float(ctx["vr_V"])
    fit, out = stage_fit_from_ramp(data, ctx, 0)
    lin = composed_linearity(fit, vcm, vr)
    out.update({k: v for k, v in lin.items() if not isinstance(v, np.ndarray)})
    enob = {}
    for i, c in enumerate(ctx["cases"]):
        e, e_ideal, _ = sine_enob(data, ctx, fit, i)
        lab = case_label(c, ctx)
        enob[i] = e
        out[f"enob_{lab}_bits"] = e
        out[f"enob_ideal_{lab}_bits"] = e_ideal
    out["enob_bits"] = enob[0]
    out["sndr_dB"] = enob[0] * 6.02 + 1.76
    cases = list(ctx["cases"])
    drop = float(ctx.get("enob_drop_bits", 0.5))
    prot = [(i, c) for i, c in enumerate(cases) if c.get("esd")]
    if prot:
        bare = {int(c.get("m", ctx["n_cycles"])): enob[i] for i, c in enumerate(cases) if not c.get("esd")}
        fs, m0 = float(ctx["fs_Hz"]), int(ctx["n_cycles"])
        r_fin = float(ctx.get("fin_r_ohm", -1.0))
        by_r, by_f = {}, {}
        for i, c in prot:
            m = int(c.get("m", m0))
            ok = enob[i] >= bare[m] - drop
            if m == m0:  # the source-resistance sweep: cases at the bench's tone
                by_r.setdefault(float(c["r_ohm"]), []).append(ok)
            if float(c["r_ohm"]) == r_fin:  # the frequency sweep: cases at fin_r_ohm
                by_f.setdefault(fs * m / int(ctx["n_sine"]), []).append(ok)
            out[f"enob_loss_{case_label(c, ctx)}_bits"] = bare[m] - enob[i]
        if by_r:
            out["r_src_max_ohm"] = _largest_ok(by_r)
        if by_f:
            out["fin_max_Hz"] = _largest_ok(by_f)
        out["enob_worst_protected_bits"] = min(enob[i] for i, _ in prot)
    return out


def _largest_ok(by: dict) -> float:
    """Largest key up to which every case (ascending keys) is within the limit; 0 when the first is not."""
    best = 0.0
    for k in sorted(by):
        if not all(by[k]):
            break
        best = k
    return best


# ---- the full-chain bench (benches/pipe_chain.spice.j2) ----

def sine_fit(y: np.ndarray, n_cycles: int) -> np.ndarray:
    """Least-squares sine of known frequency (n_cycles per record) plus offset fitted to y; returns the fit."""
    k = np.arange(len(y))
    w = 2 * np.pi * n_cycles / len(y)
    A = np.stack([np.cos(w * k), np.sin(w * k), np.ones_like(k, dtype=float)], axis=1)
    coef, *_ = np.linalg.lstsq(A, np.asarray(y, dtype=float), rcond=None)
    return A @ coef


def chain_codes(data: dict, ctx: dict) -> tuple[np.ndarray, np.ndarray]:
    """(output codes, source samples in V) of the full-chain sine test."""
    ck = clock_times(ctx)
    j = int(ctx["n_settle"]) + np.arange(int(ctx["n_samples"]))
    d, f = chain_decisions(data, ctx, j)
    x = np.interp(j * ck["T"] + ck["t_sample"], data["time"], np.real(data["v(src)"]))
    return corrected_code(d, f), x


def pipe_chain(data: dict, ctx: dict) -> dict:
    """Full-chain sine test: SNDR (dB) and ENOB (bits) of the corrected codes, the ideal quantiser's ENOB on the
    same source samples, code errors (count of samples more than code_error_LSB off the best-fit sine of the
    codes) and the largest deviation from that fit (LSB)."""
    vcm, vr = float(ctx["vcm_V"]), float(ctx["vr_V"])
    m = int(ctx["n_cycles"])
    code, x = chain_codes(data, ctx)
    s = sndr_dB(code, m)
    dev = np.abs(code - sine_fit(code, m))
    lim = float(ctx.get("code_error_LSB", 2.0))
    return {"sndr_dB": s, "enob_bits": enob_bits(s), "enob_ideal_bits": enob_bits(sndr_dB(ideal_code(x, vcm, vr), m)),
            "code_errors": float(np.sum(dev > lim)), "fit_dev_max_LSB": float(dev.max()),
            "code_min": float(code.min()), "code_max": float(code.max())}
