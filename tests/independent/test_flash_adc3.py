"""flash_adc3: an independent check of every row of specs/flash_adc3.yaml that has a bench (issue 52).

Each check runs a plain ngspice deck of its own (tests/independent/decks/flash_adc3_*.spice: no jinja, nothing shared
with benches/, its own stimulus and its own measurement, read here in Python) on the schematic view (the block has no
layout) and holds the kit's figure for the same row and corner (Ledger.kit / kit_rows: CI's short form, from its
cache) to it. What each deck does differently from the kit's bench is said in the deck.

  rows                                kit (benches/)                       here
  offset_mc, hysteresis_mc            the comparator alone, a 1 mV/cycle   the comparator alone, on the kit's draws:
                                      ramp up and down, the flips' mean    the second decision at a fixed input after
                                      and difference                       a low and after a high first one, each
                                                                           threshold bisected (16-24 uV)
  bandwidth                           AC, meas of vdb(core) at -3 dB       AC read in Python; a 10 mV step's rise
  enob, sndr                          the codes' FFT (rectangular window)  the same record, own numerics and read-out,
                                                                           a four-parameter least-squares sine fit
  code_errors, missing_codes, dnl,    a 128-sample ramp, first sample at   each transition bisected with the input
  inl, input_range                    or above each transition             held (0.3 mV), then the kit's ramp read-out
                                                                           predicted from them
  inl_mc, dnl_mc                      the servo loop of IEEE 1241          the same bisection on the kit's draws
  r_src_max, inl_at_30k, inl_at_100k  ramp segments behind each R, the     the cause measured apart: the converter's
                                      RC lag removed, transitions at the   kick current (input held), its settled
                                      midpoint of bracketing samples       offset at the decision behind R || C_in,
                                                                           added to the bisected transitions, and the
                                                                           kit's segment read-out predicted

Corners (CASES says why each extreme): only corners CI's short form runs for the row (src/nazap/short_form.py), so
the kit's figure is CI's (cache). The source-sweep rows at ff/125 °C/1.98 V alone: the worse of CI's two leakage-worst
corners in every sweep (INL 0.29 / 0.20 LSB at 30 / 100 kohm against 0.20 / 0.11 at 1.62 V), and the transitions deck
already runs there for the code rows (a second corner would cost another 34 CPU s). The servo Monte Carlo at
typical alone (CI runs it there only), its first three runs (22 CPU s a run).

Cost (CPU s, one ngspice at a time, measured on this machine): offset Monte Carlo 2 x 20 runs 58, transitions
2 x 23, sine 2 x 23, bandwidth 2 x 2, kick 11, servo Monte Carlo 3 runs 65: about 230 s.

What the checks found in the kit (issue 52), each mended there:
- hysteresis_mc: the kit's 2-13 mV were its bench's numerics (reltol 1e-3, 0.4 ns steps): its bench at reltol 1e-4
  and 0.1 ns, as it now runs, reads 0.05-2 mV (the ramp's 1 mV step) on the same draws, and this file's thresholds
  after a low and after a high decision differ by -0.6..+0.2 mV. The same numerics moved the kit's offset_mc by up to
  3.7 mV in single runs. offset_mc is held run by run through the slope, the rms and a 4 mV bound on any run, and by
  sigma and the extreme runs (TOL, OFFSET_*).
- inl_mc, dnl_mc: the kit's servo took each transition's first step on the code of the previous transition's last
  decision (always below k, so always up by 0.25 LSB); it then reached only 0.126 LSB below its start and clamped a
  transition with a DNL below about -0.126 LSB: run 0 at typical read INL 0.130 / DNL 0.127 LSB where the bisection
  finds 0.193 / 0.211. The servo now holds the input for its first period of each transition.
- sndr, enob agree (same codes); the kit's FFT counted the Nyquist bin's power twice (19.00 dB at ff/125 °C where its
  own codes fit to 19.31 dB); nazap.pipeline.sndr_dB weights it as half a bin now.

Every comparison and each deck's CPU time go to build/independent/flash_adc3_checks.json.
"""
from __future__ import annotations

import itertools
import math
import re
import resource

import numpy as np
import pytest

from nazap import short_form
from nazap.blocks import load_block
from tests.conftest import needs_ngspice, needs_pdk
from tests.independent.harness import Ledger, agree, cases, coverage_problems, outside_ci_corners, run_mc_deck

pytestmark = [needs_ngspice, needs_pdk]

BLOCK = "flash_adc3"
SCH = "schematic"
TT = "tt_27C_nom"
MC_RUNS_CI = 20  # CI's short Monte Carlo: the kit's per-run figures come from its cache
SPEC = load_block(BLOCK)
P_CODE = SPEC.benches["adc_code_test"].params
P_OFFSET = SPEC.benches["comparator_offset"].params
P_SERVO = SPEC.benches["adc_servo"].params
VREFN, VREFP = float(P_CODE["vrefn_V"]), float(P_CODE["vrefp_V"])
LSB = (VREFP - VREFN) / 8
IDEAL = VREFN + LSB * np.arange(1, 8)
V_REF_OFFSET = float(P_OFFSET["v_ref_V"])  # the offset decks' reference (0.6 V in flash_adc3_offset_mc.spice)
RAMP_STEP_V = 2 * float(P_OFFSET["span_V"]) / int(P_OFFSET["n_cycles"])  # the kit's offset ramp: 1 mV a cycle

_OFFSET = ("offset_mc", "hysteresis_mc")
_CODES = ("code_errors", "missing_codes", "dnl", "inl", "input_range")
_SINE = ("enob", "sndr")
_SWEEP = ("r_src_max", "inl_at_30k", "inl_at_100k")
_SERVO = ("inl_mc", "dnl_mc")

CASES: list[tuple[str, str, str, tuple[str, ...]]] = [
    # comparator offset: ss/-40 °C/1.62 V, of CI's two extreme Monte Carlo corners the one nearest the +-30 mV limit
    # (worst 16.5 mV over 40 runs against 15.0 at ff/125 °C; the typical corner's 23 mV is the nearest of all)
    *[("offset", SCH, c, _OFFSET) for c in (TT, "ss_m40C_low")],
    # bandwidth: hh/27 °C, the lowest of CI's corners (350.7 MHz against 392-393 MHz: MIM +12 %)
    *[("bandwidth", SCH, c, ("bandwidth",)) for c in (TT, "hh_27C_nom")],
    # sine: ff/125 °C/1.98 V, the lowest ENOB (2.86 bits against 2.94-3.00)
    *[("sine", SCH, c, _SINE) for c in (TT, "ff_125C_high")],
    # code test: ff/125 °C/1.98 V, the largest INL (0.165 LSB against 0.075-0.090) and the widest input range
    *[("codes", SCH, c, _CODES) for c in (TT, "ff_125C_high")],
    # source sweep: ff/125 °C/1.98 V alone (module docstring)
    ("sweep", SCH, "ff_125C_high", _SWEEP),
    # servo Monte Carlo: typical alone (CI's only corner for it; the nearest the 1/2 LSB limit of CI's 20 runs)
    ("servo", SCH, TT, _SERVO),
]

TOL: dict = {  # row -> (rel, abs) for Ledger.check / assert_agree
    # per run: the kit's ramp reads each flip at the first 1 mV step past it, so its mean of the two flips lies
    # within +-0.5 mV of the thresholds' mean; this file's thresholds are good to 0.2 mV (reltol 1e-5, 0.02 ns).
    # 1 mV (one ramp step) absolute, 25 % relative. The kit's own numerics break it in single runs (the module
    # docstring): the per-run rule of test_comparator_offset_mc says how those runs are held.
    "offset_mc": (0.25, RAMP_STEP_V),
    # per run the rule of test_comparator_hysteresis_mc (a range, HYST_*), over the runs the mean; this entry is
    # the mean's: the kit's mean lies one ramp step above this file's (the rule above the test), within 0.5 mV
    "hysteresis_mc": (0.25, 0.5e-3),
    # AC against AC (different sweep points, interpolation in Python): seen within 0.01 %
    "bandwidth": (0.01, 0.0),
    # the same 64 codes here and in the kit's run (seen identical at both corners); this file's four-parameter fit
    # against the kit's FFT, which counted the Nyquist bin's power twice until issue 52 mended it (19.36 against
    # 19.00 dB at ff/125 °C from the same codes: 1.9 %, 0.06 bit); one code flipped by either side's numerics moves SNDR by 0.2-0.4 dB
    "sndr": (0.04, 0.0), "enob": (0.05, 0.0),
    # per run: the servo's resolution (mean of two decisions 1/64 LSB apart: +-0.008 LSB), the kit's numerics
    # (its transitions move up to 1.6 mV between reltol 1e-3 and 1e-4: 0.021 LSB) and this file's (1 mV: 0.013
    # LSB): 0.03 LSB (2.2 mV) on a transition; DNL, a difference of two, 0.035 (seen 0.022 in run 2). A DNL of
    # 0.09 LSB halved is caught by 0.001 LSB only: on figures under ~0.07 LSB a halving cannot show
    "inl_mc": (0.25, 0.03), "dnl_mc": (0.25, 0.035),
}

# rows judged against the figures this file predicts the kit's ramp can read from this file's transitions (one of
# them, or a count that must be equal): their rule is in test_code_rows and test_source_sweep
PREDICTED = _CODES + _SWEEP

# this file's transitions against the kit's ramp: this file's numerics (within 1 mV of reltol 1e-4 and 0.1 ns
# steps) and the kit's (reltol 1e-3, 1 ns steps: rerun at reltol 1e-4 and 0.1 ns its ramp reads one transition of 7 a
# step later at typical, 0.2 mV from a grid input; its servo's transitions move up to 1.6 mV between the two), and the
# ramp's motion during the decision (0.3 mV/ns). The kit's reading is predicted for every transition within +-DELTA.
DELTA_CODE_V = 2.5e-3
# behind R add the kick model: its settled offset lies within 0.4 mV of a direct transient at 30 kohm (-23.8 against
# -23.4 mV at code 3), and the transitions behind R it gives lie within the kit's CI sweep's brackets at ff/125 °C
# (30 and 100 kohm) but one, 3.8 mV above (transition 2 at 100 kohm, down-ramp)
DELTA_SWEEP_V = 6e-3

LEDGER = Ledger(BLOCK, TOL)
RECORD, TIMES = LEDGER.checks, LEDGER.times
_write_record = LEDGER.fixture()
kit = LEDGER.kit
check = LEDGER.check
record = LEDGER.record
_RUNS: dict = {}  # (deck, corner, tag) -> Run: decks shared by several checks run once


def deck(name: str, corner: str, extra: str = ""):
    """Ledger.deck on the schematic view, once per deck, corner and extra lines."""
    key = (name, corner, extra)
    if key not in _RUNS:
        _RUNS[key] = LEDGER.deck(name, corner, SCH, extra)
    return _RUNS[key]


def mc_deck(name: str, row: str, corner: str, runs: int, extra: str = ""):
    """harness.run_mc_deck (the kit's Monte Carlo section and seeds for the row at the corner), once; its CPU time
    (the children's user + system, s) goes into the ledger."""
    key = (name, corner, row, runs, extra)
    if key not in _RUNS:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run = run_mc_deck(name, BLOCK, row, corner, SCH, runs, extra)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        TIMES.append((name, f"{corner}:{row}", SCH, (after.ru_utime - before.ru_utime) +
                      (after.ru_stime - before.ru_stime)))
        _RUNS[key] = run
    return _RUNS[key]


def kit_mc(row: str, corner: str) -> list[float]:
    """The kit's per-run figures of a Monte Carlo row at a corner (CI's 20 runs), in the row's unit."""
    rows = _OFFSET if row in _OFFSET else _SERVO
    rr = LEDGER.kit_rows(rows, corner, SCH, MC_RUNS_CI)[row]
    assert not rr.errors, f"kit {row} at {corner}: {rr.errors}"
    return list(rr.mc_values[corner])


def wrdata(path) -> dict[str, np.ndarray]:
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames: {column name: values}."""
    lines = path.read_text().splitlines()
    data = np.loadtxt(lines[1:], ndmin=2)
    return {n: data[:, j] for j, n in enumerate(lines[0].split())}


# ---------------------------------------------------------------------------------------------------------------
# comparator offset and hysteresis (Monte Carlo)
# ---------------------------------------------------------------------------------------------------------------
OFFSET_RMS_V = 2e-3  # run by run: rms of kit - this file over the 20 runs (seen 1.1-1.6 mV: the kit's numerics)
OFFSET_RUN_MAX_V = 4e-3  # and no run further apart than this (seen 3.7 mV at most)
OFFSET_SLOPE = 0.10  # the kit's runs against this file's: least-squares slope within 1 +- this (seen 0.97-1.03)
OFFSET_SIGMA_REL = 0.15  # sigma over the runs (seen within 6 %: the kit's numerics add ~1.3 mV rms to 7-8.5 mV)


def thresholds(run) -> tuple[np.ndarray, np.ndarray]:
    """(thresholds after a low first decision, after a high one) of each run, V, from the deck's MC lines."""
    rows = [r.split() for r in re.findall(r"^MC .*$", run.stdout, re.M)]
    assert rows and all(r[4].startswith("1") for r in rows), f"a bisection window missed its threshold: {rows}"
    return np.array([float(r[2]) for r in rows]), np.array([float(r[3]) for r in rows])


def offset_figures(run) -> tuple[np.ndarray, np.ndarray]:
    """(offset V, hysteresis V) of each run: the thresholds' mean minus the reference; the threshold after a low
    decision (the up-ramp's flip) minus the one after a high decision (the down-ramp's)."""
    after_low, after_high = thresholds(run)
    return (after_low + after_high) / 2 - V_REF_OFFSET, after_low - after_high


def offset_run(corner: str):
    return mc_deck("flash_adc3_offset_mc.spice", "offset_mc", corner, MC_RUNS_CI)


def offset_problems(mine: np.ndarray, theirs: np.ndarray) -> list[str]:
    """What fails in the kit's offsets (V) against this file's, run by run: the least-squares slope, the rms and
    the largest difference; sigma, the highest and the lowest run (each at offset_mc's tolerance)."""
    rel, abs_ = TOL["offset_mc"]
    out = []
    slope = float(mine @ theirs / (mine @ mine))
    diff = theirs - mine
    rms = float(np.sqrt(np.mean(diff ** 2)))
    if abs(slope - 1) > OFFSET_SLOPE:
        out.append(f"slope of the kit's runs against these {slope:.3f} (1 +- {OFFSET_SLOPE})")
    if rms > OFFSET_RMS_V:
        out.append(f"rms difference {rms * 1e3:.2f} mV (> {OFFSET_RMS_V * 1e3:g} mV)")
    worst = int(np.argmax(np.abs(diff) - np.maximum(rel * np.abs(mine), OFFSET_RUN_MAX_V)))
    if abs(diff[worst]) > max(rel * abs(mine[worst]), OFFSET_RUN_MAX_V):
        out.append(f"run {worst}: {theirs[worst] * 1e3:.2f} mV against {mine[worst] * 1e3:.2f} mV here")
    s_mine, s_kit = float(np.std(mine, ddof=1)), float(np.std(theirs, ddof=1))
    if not agree(s_mine, s_kit, OFFSET_SIGMA_REL):
        out.append(f"sigma {s_kit * 1e3:.2f} mV against {s_mine * 1e3:.2f} mV here")
    for name, f in (("highest", np.max), ("lowest", np.min)):
        if not agree(float(f(mine)), float(f(theirs)), rel, abs_):
            out.append(f"{name} run {f(theirs) * 1e3:.2f} mV against {f(mine) * 1e3:.2f} mV here")
    return out


@pytest.mark.parametrize("view,corner,rows", cases(CASES, "offset"))
def test_comparator_offset_mc(view, corner, rows):
    """offset_mc, run by run on the kit's 20 draws (V): the kit's runs against this file's (slope, rms, each run),
    sigma and the highest and lowest run; the kit's run k + 1 against this file's run k must fail the same rule."""
    mine, _ = offset_figures(offset_run(corner))
    theirs = np.array(kit_mc("offset_mc", corner))
    assert len(mine) == len(theirs) == MC_RUNS_CI and len(set(mine.round(6))) == MC_RUNS_CI, (mine, theirs)
    for k in range(MC_RUNS_CI):  # each run at the per-run tolerance, recorded (the rule below holds them)
        rel, abs_ = TOL["offset_mc"]
        RECORD.append({"row": "offset_mc", "view": view, "corner": corner, "independent": float(mine[k]),
                       "kit": float(theirs[k]), "rel": rel, "abs": abs_,
                       "ok": bool(agree(mine[k], theirs[k], rel, abs_)), "note": f"run {k} (per-run tolerance)"})
    shifted = offset_problems(mine[:-1], theirs[1:])
    assert shifted, "the kit's runs shifted by one seed agree with this file's: the draws tell nothing apart"
    problems = offset_problems(mine, theirs)
    record("offset_mc", view, corner, float(np.std(mine, ddof=1)), float(np.std(theirs, ddof=1)), not problems,
           f"sigma here / kit; run by run: {'; '.join(problems) or 'slope, rms, each run, extremes within the rule'}")


# The kit's ramp rises (falls) 1 mV a clock cycle and reads each flip at the first decision past the threshold that
# the decision before it set: the up flip at the first sample at or above the threshold after a low decision, the
# down flip at the first at or below the one after a high decision, so that its hysteresis is this file's h plus
# 0..2 ramp steps (the two thresholds' phases against the clock's samples), plus the ramp's motion over the
# decision's delay (its read-out: 0.05 mV at typical, up to 0.3 mV at ss/-40 °C/1.62 V), give or take the kit's
# numerics against this file's on the difference of the two thresholds (reltol 1e-4 and 0.1 ns against 1e-5 and
# 0.02 ns; they move both thresholds together by up to 4 mV, offset_mc, their difference by far less: the kit's runs
# less this file's spread by the phases' +-0.66 mV alone, seen at both corners). Per run the kit's figure lies in
# [h - HYST_BELOW_V, h + 2 steps + HYST_ABOVE_V]; over the runs the phases spread evenly, so that the kit's mean lies
# one ramp step above this file's (seen within 0.03 mV at both corners; the runs' spread puts sigma at 0.12 mV on
# the mean), held within 0.5 mV (TOL): a hysteresis read at twice its value (+0.7..0.9 mV on the mean) or in the
# other sense (-1.4..-1.7 mV) fails, which the per-run range alone (a figure of about one ramp step) would not show;
# one read at half its value (-0.35..-0.43 mV) does not.
HYST_BELOW_V = 0.5e-3  # the numerics on the difference of the two thresholds
HYST_ABOVE_V = 0.35e-3 + 0.5e-3  # the read-out at its largest, and the numerics


def hysteresis_range(mine: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """(lowest, highest) hysteresis (V) the kit's ramp can read in each run, from this file's (the rule above)."""
    return mine - HYST_BELOW_V, mine + 2 * RAMP_STEP_V + HYST_ABOVE_V


def hysteresis_problems(mine: np.ndarray, theirs: np.ndarray) -> list[str]:
    """What fails in the kit's hysteresis runs (V) against this file's: a run outside the range its ramp can read,
    and the mean over the runs away from this file's plus one ramp step (TOL)."""
    lo, hi = hysteresis_range(mine)
    out = [f"run {k}: {theirs[k] * 1e3:.2f} mV outside [{lo[k] * 1e3:.2f}, {hi[k] * 1e3:.2f}] mV"
           for k in np.nonzero((theirs < lo) | (theirs > hi))[0]]
    rel, abs_ = TOL["hysteresis_mc"]
    if not agree(float(np.mean(mine) + RAMP_STEP_V), float(np.mean(theirs)), rel, abs_):
        out.append(f"mean {np.mean(theirs) * 1e3:.2f} mV against this file's {np.mean(mine) * 1e3:.2f} mV + one "
                   f"ramp step")
    return out


@pytest.mark.parametrize("view,corner,rows", cases(CASES, "offset"))
def test_comparator_hysteresis_mc(view, corner, rows):
    """hysteresis_mc (V): each of the kit's runs within the range this file's run predicts for the kit's ramp, and
    the kit's mean over the runs one ramp step above this file's (the rule above)."""
    _, hyst = offset_figures(offset_run(corner))
    theirs = np.array(kit_mc("hysteresis_mc", corner))
    assert len(theirs) == len(hyst) == MC_RUNS_CI, (hyst, theirs)
    lo, hi = hysteresis_range(hyst)
    for k in range(MC_RUNS_CI):  # each run recorded; the rule below holds them and the mean
        RECORD.append({"row": "hysteresis_mc", "view": view, "corner": corner, "independent": float(hyst[k]),
                       "kit": float(theirs[k]), "ok": bool(lo[k] <= theirs[k] <= hi[k]),
                       "note": f"run {k}: the kit's ramp reads within [{lo[k] * 1e3:.2f}, {hi[k] * 1e3:.2f}] mV"})
    problems = hysteresis_problems(hyst, theirs)
    record("hysteresis_mc", view, corner, float(np.mean(hyst) + RAMP_STEP_V), float(np.mean(theirs)), not problems,
           f"mean here + one ramp step / kit; run by run: {'; '.join(problems) or 'every run within its range'}")


# ---------------------------------------------------------------------------------------------------------------
# bandwidth
# ---------------------------------------------------------------------------------------------------------------
def f_3db(f: np.ndarray, h: np.ndarray) -> float:
    """-3.0103 dB frequency (Hz) of |h| against its value at the sweep's first point, interpolated in log f."""
    db = 20 * np.log10(h / h[0])
    i = int(np.nonzero(db <= -3.0103)[0][0])
    x0, x1 = math.log10(f[i - 1]), math.log10(f[i])
    return 10 ** (x0 + (-3.0103 - db[i - 1]) * (x1 - x0) / (db[i] - db[i - 1]))


def rise_bandwidth(t: np.ndarray, v: np.ndarray, t0: float) -> float:
    """ln 9 / (2 pi t_r) (Hz) of a step applied at t0: t_r the 10-90 % rise of the response normalised to its end."""
    m = t >= t0
    y = np.maximum.accumulate((v[m] - v[m][0]) / (v[-1] - v[m][0]))
    t_r = float(np.interp(0.9, y, t[m]) - np.interp(0.1, y, t[m]))
    return math.log(9) / (2 * math.pi * t_r)


@pytest.mark.parametrize("view,corner,rows", cases(CASES, "bandwidth"))
def test_bandwidth(view, corner, rows):
    run = deck("flash_adc3_bandwidth.spice", corner)
    ac = wrdata(run.folder / "bw_ac.txt")
    step = wrdata(run.folder / "bw_step.txt")
    f_ac = f_3db(ac["frequency"], ac["h"])
    f_step = rise_bandwidth(step["time"], step["v(core)"], 1e-9)
    # one dominant pole (100 ohm into 4 pF): the step's rise gives the AC's -3 dB
    assert agree(f_ac, f_step, 0.02), f"AC {f_ac:.6g} Hz against the step's {f_step:.6g} Hz"
    check("bandwidth", view, corner, f_ac, kit("bandwidth", corner, view), f"step rise: {f_step:.6g} Hz")


# ---------------------------------------------------------------------------------------------------------------
# sine test
# ---------------------------------------------------------------------------------------------------------------
P_SINE = SPEC.benches["adc_sine"].params
N_SINE, CYCLES_SINE, SETTLE_SINE = int(P_SINE["n_samples"]), int(P_SINE["n_cycles"]), int(P_SINE["n_settle"])


def sine_fit_sndr(y: np.ndarray, cycles: float) -> tuple[float, float]:
    """(SINAD in dB, fitted cycles in the record) of samples y by the four-parameter least-squares sine fit (IEEE Std
    1241: amplitude, phase, offset and frequency, Newton steps from `cycles`): the fitted sine's power over the
    residual's mean square."""
    n = np.arange(len(y))
    w = 2 * math.pi * cycles / len(y)
    for _ in range(50):
        a, b, c = np.linalg.lstsq(np.c_[np.cos(w * n), np.sin(w * n), np.ones(len(y))], y, rcond=None)[0]
        basis = np.c_[np.cos(w * n), np.sin(w * n), np.ones(len(y)), n * (-a * np.sin(w * n) + b * np.cos(w * n))]
        a, b, c, dw = np.linalg.lstsq(basis, y, rcond=None)[0]
        w += dw
        if abs(dw) < 1e-13:
            break
    basis = np.c_[np.cos(w * n), np.sin(w * n), np.ones(len(y))]
    coef = np.linalg.lstsq(basis, y, rcond=None)[0]
    resid = y - basis @ coef
    return 10 * math.log10((coef[0] ** 2 + coef[1] ** 2) / 2 / float(np.mean(resid ** 2))), w * len(y) / (2 * math.pi)


def sine_codes(run) -> np.ndarray:
    """The 64 kept codes of the sine deck: B2 B1 B0 read 19 ns after each decision began."""
    w = wrdata(run.folder / "sine.txt")
    t_clk = 1.0 / float(P_SINE["fs_Hz"])
    t_dec = 0.5 * t_clk + (SETTLE_SINE + np.arange(N_SINE)) * t_clk
    half = float(np.max(w["v(b2)"])) / 2
    bits = [np.interp(t_dec + 19e-9, w["time"], w[f"v(b{k})"]) > half for k in (2, 1, 0)]
    return (bits[0] * 4 + bits[1] * 2 + bits[2]).astype(float)


@pytest.mark.parametrize("view,corner,rows", cases(CASES, "sine"))
def test_sine(view, corner, rows):
    codes = sine_codes(deck("flash_adc3_sine.spice", corner))
    sndr, cycles = sine_fit_sndr(codes, CYCLES_SINE)
    assert abs(cycles - CYCLES_SINE) < 0.05, f"the fit wandered to {cycles} cycles"
    assert len(set(codes)) == 8, f"the full-scale sine does not reach every code: {codes}"
    enob = (sndr - 1.76) / 6.02
    check("sndr", view, corner, sndr, kit("sndr", corner, view, _SINE), f"fit {cycles:.4f} cycles")
    check("enob", view, corner, enob, kit("enob", corner, view, _SINE))


# ---------------------------------------------------------------------------------------------------------------
# transitions (bisection) and the code test's rows
# ---------------------------------------------------------------------------------------------------------------
NOMINAL = ".csparam mc = 0\n.csparam nruns = 1\n.csparam seed0 = 0"


def transitions(run) -> list[dict]:
    """Per run of the transitions deck: {'t': the 7 transitions (V), 'bad': trials whose code was neither k-1 nor k,
    'bad_centre': centre conversions not reading k-1, 'codes': the codes seen}."""
    rows = [r.split()[1:] for r in re.findall(r"^TR .*$", run.stdout, re.M)]
    out = []
    for r in sorted({int(float(x[0])) for x in rows}):
        mine = sorted((x for x in rows if int(float(x[0])) == r), key=lambda x: int(float(x[1])))
        assert [int(float(x[1])) for x in mine] == list(range(1, 8)), mine
        out.append({"t": np.array([float(x[2]) for x in mine]),
                    "bad": sum(int(float(x[3])) for x in mine), "bad_centre": sum(int(float(x[4])) for x in mine),
                    "codes": {int(float(c)) for x in mine for c in (x[5], x[6])}})
    return out


def first_at_or_above(grid: np.ndarray, lo: float, hi: float) -> list[float]:
    """The grid inputs a ramp may read a transition at when it lies in [lo, hi]: the first at or above each end and
    every one between."""
    i0, i1 = int(np.searchsorted(grid, lo, side="left")), int(np.searchsorted(grid, hi, side="left"))
    return [float(g) for g in grid[i0:min(i1, len(grid) - 1) + 1]]


def code_test_grid() -> np.ndarray:
    """The inputs (V) at which the kit's code test decides: its ramp v_start..v_stop over n + 1 periods, decisions
    half a period into each."""
    n, a, b = int(P_CODE["n_samples"]), float(P_CODE["v_start_V"]), float(P_CODE["v_stop_V"])
    return a + (b - a) * (np.arange(n) + 0.5) / (n + 1)


def reading_sets(cands: list[list[float]]) -> dict[str, np.ndarray]:
    """The figures a ramp can report, over every choice of each transition's candidate reading (V): its largest
    |INL| and |DNL| (LSB) and its input range (V), each as the sorted array of distinct values."""
    inl, dnl, rng = set(), set(), set()
    for combo in itertools.product(*cands):
        tr = np.array(combo)
        inl.add(round(float(np.max(np.abs(tr - IDEAL)) / LSB), 9))
        dnl.add(round(float(np.max(np.abs(np.diff(tr) / LSB - 1))), 9))
        rng.add(round(float((tr[-1] - tr[0]) * 8 / 6), 9))
    return {"inl": np.array(sorted(inl)), "dnl": np.array(sorted(dnl)), "input_range": np.array(sorted(rng))}


READ_TOL = {"inl": 2e-3, "dnl": 2e-3, "input_range": 2e-4}  # LSB, LSB, V: the grids' own digits (C_in to 1e-5)


def readable(value: float, possible: np.ndarray, tol: float) -> bool:
    """Whether a reported figure is one the ramp can give (within tol of one of `possible`)."""
    return bool(np.min(np.abs(possible - value)) <= tol)


def nearest(value: float, possible: np.ndarray) -> float:
    return float(possible[int(np.argmin(np.abs(possible - value)))])


def predicted_code_errors(t: np.ndarray, grid: np.ndarray) -> tuple[int, int]:
    """(code errors, missing codes) the kit's rule finds on its ramp inputs `grid` for a converter with transitions
    t: a code off by more than one, or off by one further than 1/2 LSB from the nearest ideal transition; the ideal
    codes in the range that never appear."""
    code = np.searchsorted(np.sort(t), grid, side="right")
    ideal = np.clip(np.floor((grid - VREFN) / LSB), 0, 7).astype(int)
    dist = np.abs((grid - VREFN) / LSB - np.clip(np.round((grid - VREFN) / LSB), 1, 7))
    errors = int(np.sum((np.abs(code - ideal) > 1) | ((code != ideal) & (dist > 0.5))))
    return errors, len(set(ideal.tolist()) - set(code.tolist()))


def code_rows_mine(tr: dict) -> dict[str, np.ndarray]:
    """This file's prediction of each code-test row as the kit's ramp must read it: the possible figures."""
    grid = code_test_grid()
    cands = [first_at_or_above(grid, x - DELTA_CODE_V, x + DELTA_CODE_V) for x in tr["t"]]
    errors, missing = predicted_code_errors(tr["t"], grid)
    errors += tr["bad"] + tr["bad_centre"]
    missing = max(missing, 8 - len(tr["codes"]))
    return {**reading_sets(cands), "code_errors": np.array([float(errors)]),
            "missing_codes": np.array([float(missing)])}


def transitions_run(corner: str) -> dict:
    (tr,) = transitions(deck("flash_adc3_transitions.spice", corner, NOMINAL))
    return tr


@pytest.mark.parametrize("view,corner,rows", cases(CASES, "codes"))
def test_code_rows(view, corner, rows):
    tr = transitions_run(corner)
    assert np.all(np.diff(tr["t"]) > 0), f"transitions not monotonic: {tr['t']}"
    pred = code_rows_mine(tr)
    inl_here = (tr["t"] - IDEAL) / LSB
    for row in _CODES:
        possible = pred[row]
        k = kit(row, corner, view, _CODES)
        record(row, view, corner, nearest(k, possible), k, readable(k, possible, READ_TOL.get(row, 0.0)),
               f"the kit's ramp can read {[round(float(v), 5) for v in possible]} for this file's transitions "
               f"{[round(float(x), 5) for x in tr['t']]} V (INL {[round(float(x), 3) for x in inl_here]} LSB, +-"
               f"{DELTA_CODE_V * 1e3:g} mV)")


# ---------------------------------------------------------------------------------------------------------------
# source resistance
# ---------------------------------------------------------------------------------------------------------------
def sweep_params() -> dict:
    """The kit's source sweep as CI runs it (SHORT_BENCH over the spec's parameters)."""
    p = dict(SPEC.benches["adc_source_sweep"].params)
    p.update(short_form.SHORT_BENCH.get((BLOCK, SCH), {}).get("adc_source_sweep", {}))
    return p


def kick_offsets(run, r_list: list[float]) -> dict[float, np.ndarray]:
    """{R: the settled offset V(core) - V(source) (V) just before a decision behind R, for each code 0..7}: the
    converter's input current over one period with the input held (its mean removed: no DC path into the bare
    input), through R || C_in in periodic steady state (tau dx/dt = -x - R i, x(T) = x(0))."""
    w = wrdata(run.folder / "kick.txt")
    t, i = w["time"], w["i_in"]
    c_in = run.figures["c_in_F"]
    out = {r: np.zeros(8) for r in r_list}
    for code in range(8):
        t0 = 10e-9 + 20e-9 * (2 + 3 * code)  # the third decision at the code's level, and its period
        t1 = t0 + 20e-9
        m = (t > t0) & (t < t1)
        tt = np.r_[t0, t[m], t1]
        ii = np.r_[np.interp(t0, t, i), i[m], np.interp(t1, t, i)]
        ii = ii - np.trapezoid(ii, tt) / (t1 - t0)
        h = np.diff(tt)
        for r in r_list:
            a = np.exp(-h / (r * c_in))
            drive = (1 - a) * (-r) * (ii[:-1] + ii[1:]) / 2
            x = 0.0
            for ak, dk in zip(a, drive):
                x = x * ak + dk
            out[r][code] = x / (1 - float(np.prod(a)))
        vdd_half = float(np.max(w["v(b2)"])) / 2
        seen = sum(wt << s for wt, s in ((np.interp(t1 - 1e-9, t, w[f"v(b{b})"]) > vdd_half, b) for b in (0, 1, 2)))
        assert seen == code, f"the kick deck's level for code {code} read {seen}"
    return out


def sweep_reference(p: dict, c_in: float) -> list[tuple[float, np.ndarray, int]]:
    """Per segment of the kit's sweep: (R, the reference input at each decision (V): the source through R C_in,
    closed form for its piecewise linear ramps, direction +1 up / -1 down)."""
    t_clk = 1.0 / float(p["fs_Hz"])
    a, b = float(p["v_start_V"]), float(p["v_stop_V"])
    y, out = a, []
    for j, (n, r) in enumerate(zip(p["n_samples"], p["r_list_ohm"])):
        x0, x1 = (a, b) if j % 2 == 0 else (b, a)
        dur = n * t_clk
        s, tau = (x1 - x0) / dur, float(r) * c_in
        td = (np.arange(n) + 0.5) * t_clk
        out.append((float(r), x0 + s * td - s * tau + (y - x0 + s * tau) * np.exp(-td / tau), 1 if x1 > x0 else -1))
        y = x1 - s * tau + (y - x0 + s * tau) * math.exp(-dur / tau)
    return out


def midpoint_readings(grid: np.ndarray, lo: float, hi: float) -> list[float]:
    """The readings the kit's segment rule gives a transition in [lo, hi]: the midpoint of the last input below it
    and the first at or above it (inputs sorted)."""
    g = np.sort(grid)
    i0, i1 = int(np.searchsorted(g, lo, side="left")), int(np.searchsorted(g, hi, side="left"))
    return [float((g[i - 1] + g[i]) / 2) for i in range(max(i0, 1), min(i1, len(g) - 1) + 1)]


def behind(tr: np.ndarray, x: dict[float, np.ndarray], r: float, direction: int, slope_tau_V: float) -> np.ndarray:
    """The transitions (V, in the lag-removed reference) behind R: this file's at 100 ohm less the settled decision
    offset's change from 100 ohm, that offset taken at the level the ramp's RC memory averages over (the
    transition less slope x R C_in, up or down) between the code centres (the code below a transition going up,
    the one above going down)."""
    centres = VREFN + (np.arange(8) + 0.5) * LSB
    lagged = tr - direction * slope_tau_V
    return tr - (np.interp(lagged, centres, x[r]) - np.interp(lagged, centres, x[100.0]))


def sweep_prediction(tr: np.ndarray, kick_run) -> dict:
    """Per segment of the kit's sweep: the transitions behind its R, the (low, high) of its largest |INL| and |DNL|
    as the kit reads them, and the predicted code errors and missing codes."""
    p = sweep_params()
    r_list = [float(r) for r in p["r_list_ohm"]]
    x = kick_offsets(kick_run, sorted(set(r_list) | {100.0}))
    c_in = kick_run.figures["c_in_F"]
    t_clk = 1.0 / float(p["fs_Hz"])
    out = {}
    for (r, ref, direction), n in zip(sweep_reference(p, c_in), p["n_samples"]):
        slope = (float(p["v_stop_V"]) - float(p["v_start_V"])) / (n * t_clk)
        t_r = behind(tr, x, r, direction, slope * r * c_in)
        cands = [midpoint_readings(ref, v - DELTA_SWEEP_V, v + DELTA_SWEEP_V) for v in t_r]
        sets = reading_sets(cands)
        errors, missing = predicted_code_errors(t_r, ref)
        out[r] = {"t": t_r, "inl": sets["inl"], "dnl": sets["dnl"], "errors": errors, "missing": missing,
                  "step_LSB": float(np.median(np.abs(np.diff(ref)))) / LSB}
    return out


def r_src_max_predicted(pred: dict) -> float:
    """The largest R (ohm) of the kit's grid up to which every segment is clean (no code error or missing code,
    |INL| and |DNL| <= 1/2 LSB) by this file's prediction; each segment must be decided (its whole INL and DNL range
    on one side of 1/2 LSB)."""
    best = 0.0
    for r in sorted(pred):
        p = pred[r]
        sound = p["errors"] == 0 and p["missing"] == 0
        clean_hi = sound and p["inl"][-1] <= 0.5 and p["dnl"][-1] <= 0.5
        clean_lo = sound and p["inl"][0] <= 0.5 and p["dnl"][0] <= 0.5
        assert clean_hi == clean_lo, f"this file's prediction does not decide the segment at {r:g} ohm: {p}"
        if not clean_hi:
            break
        best = r
    return best


@pytest.mark.parametrize("view,corner,rows", cases(CASES, "sweep"))
def test_source_sweep(view, corner, rows):
    tr = transitions_run(corner)["t"]
    pred = sweep_prediction(tr, deck("flash_adc3_kick.spice", corner))
    x_note = {r: [round(float(v), 4) for v in p["t"]] for r, p in pred.items()}
    for row, r in (("inl_at_30k", 30e3), ("inl_at_100k", 100e3)):
        possible = pred[r]["inl"]
        k = kit(row, corner, view, _SWEEP)
        record(row, view, corner, nearest(k, possible), k, readable(k, possible, READ_TOL["inl"]),
               f"the kit's segment ({pred[r]['step_LSB']:.3f} LSB a sample) can read "
               f"{[round(float(v), 4) for v in possible]} LSB for the transitions behind {r:g} ohm {x_note[r]} V "
               f"(+-{DELTA_SWEEP_V * 1e3:g} mV)")
    best = r_src_max_predicted(pred)
    k = kit("r_src_max", corner, view, _SWEEP)
    record("r_src_max", view, corner, best, k, k == best,
           "largest clean R of the kit's grid by this file's prediction; |INL| ranges " +
           ", ".join(f"{r:g}: {p['inl'][0]:.3f}..{p['inl'][-1]:.3f}" for r, p in pred.items()))


# ---------------------------------------------------------------------------------------------------------------
# servo Monte Carlo (inl_mc, dnl_mc)
# ---------------------------------------------------------------------------------------------------------------
SERVO_RUNS = 3  # of the kit's 20 at typical (22 CPU s a run here)


def servo_reach_LSB() -> tuple[float, float]:
    """(below, above) the start of a transition (LSB) the kit's servo can reach: its first step is decided on the
    previous transition's last code, always below k, so always up; the rest can go either way."""
    n, s0, q, sf = (int(P_SERVO["periods_per_transition"]), float(P_SERVO["step0_LSB"]),
                    float(P_SERVO["step_ratio"]), float(P_SERVO["step_final_LSB"]))
    steps = [max(s0 * q ** m, sf) for m in range(n)]
    return sum(steps[1:]) - steps[0], sum(steps)


def servo_in_reach(t: np.ndarray, margin_LSB: float = 0.03) -> bool:
    """Whether each of these transitions (V) lies within the kit servo's reach of its start (the ideal level plus
    the previous transition's error), with a margin for the servo's last steps and numerics. Transition 1 is
    servoed from a decision at its own start, so its first step goes towards it: its reach is the whole sum."""
    below, above = servo_reach_LSB()
    start = IDEAL + np.r_[0.0, t[:-1] - IDEAL[:-1]]
    d = (t - start) / LSB
    lowest = np.r_[-above, np.full(6, -below)]
    return bool(np.all(d > lowest + margin_LSB) and np.all(d < above - margin_LSB))


def servo_figures(t: np.ndarray) -> dict[str, float]:
    inl = (t - IDEAL) / LSB
    return {"inl_mc": float(np.max(np.abs(inl))), "dnl_mc": float(np.max(np.abs(np.diff(t) / LSB - 1)))}


def servo_runs() -> list[dict]:
    return transitions(mc_deck("flash_adc3_transitions.spice", "inl_mc", TT, SERVO_RUNS, ".csparam mc = 1"))


@pytest.mark.parametrize("view,corner,rows", cases(CASES, "servo"))
def test_servo_monte_carlo(view, corner, rows):
    """inl_mc and dnl_mc on the kit's first runs (LSB), run by run, where this file's transitions lie within the
    kit's servo's reach (the others are test_servo_monte_carlo_every_run's); the kit's run k + 1 against this
    file's run k is recorded (test_figure_checks_bite rejects it)."""
    runs = servo_runs()
    assert len(runs) == SERVO_RUNS and len({tuple(r["t"].round(6)) for r in runs}) == SERVO_RUNS
    held = 0
    for row in rows:
        theirs = kit_mc(row, corner)
        for k, r in enumerate(runs):
            mine = servo_figures(r["t"])[row]
            if not servo_in_reach(r["t"]):
                RECORD.append({"row": row, "view": view, "corner": corner, "independent": mine, "kit": theirs[k],
                               "ok": None, "note": f"run {k}: a transition beyond the kit servo's reach "
                                                   f"(test_servo_monte_carlo_every_run)"})
                continue
            check(row, view, corner, mine, theirs[k], f"run {k}")
            held += 1
            rel, abs_ = TOL[row]
            if agree(mine, theirs[k + 1], rel, abs_):  # neighbouring draws may happen to lie close: recorded
                RECORD.append({"row": row, "view": view, "corner": corner, "planted": "seed shifted",
                               "independent": mine, "kit": theirs[k + 1], "rejected": None,
                               "note": f"the kit's run {k + 1} lies within the tolerance of this file's run {k}"})
            else:
                RECORD.append({"row": row, "view": view, "corner": corner, "planted": "seed shifted",
                               "independent": mine, "kit": theirs[k + 1], "rejected": True})
    assert held, "no run of this file lies within the kit servo's reach: nothing held"


@pytest.mark.parametrize("view,corner,rows", cases(CASES, "servo"))
def test_servo_monte_carlo_every_run(view, corner, rows):
    runs = servo_runs()
    for row in rows:
        theirs = kit_mc(row, corner)
        for k, r in enumerate(runs):
            check(row, view, corner, servo_figures(r["t"])[row], theirs[k], f"run {k} (every run)")


# ---------------------------------------------------------------------------------------------------------------
# the checks bite: planted faults in the kit's figures
# ---------------------------------------------------------------------------------------------------------------
def _offset_pair(corner: str = TT) -> tuple[np.ndarray, np.ndarray]:
    mine, _ = offset_figures(offset_run(corner))
    return mine, np.array(kit_mc("offset_mc", corner))


@pytest.mark.parametrize("fault", ["half", "x2", "sign flip", "min for max", "seed shifted"])
def test_offset_check_bites(fault):
    """offset_mc's rule fails on the kit's runs halved (the bench bug of the case c-adc-bench-breaks), doubled,
    negated, with its lowest run reported as its highest, and shifted by one seed; it passes on them as they are."""
    mine, theirs = _offset_pair()
    assert not offset_problems(mine, theirs)
    planted = {"half": theirs / 2, "x2": 2 * theirs, "sign flip": -theirs,
               "min for max": np.where(theirs == theirs.max(), theirs.min(), theirs),
               "seed shifted": np.r_[theirs[1:], theirs[:1]]}[fault]
    assert offset_problems(mine, planted), f"offset_mc: the planted fault '{fault}' passes"


@pytest.mark.parametrize("fault", ["x2", "sign flip"])
def test_hysteresis_check_bites(fault):
    """hysteresis_mc's rule fails on the kit's runs doubled and negated at both corners it runs at; it passes on them
    as they are. Halved they pass (the rule above the test says why)."""
    for corner in (TT, "ss_m40C_low"):
        _, mine = offset_figures(offset_run(corner))
        theirs = np.array(kit_mc("hysteresis_mc", corner))
        assert not hysteresis_problems(mine, theirs)
        planted = {"x2": 2 * theirs, "sign flip": -theirs}[fault]
        assert hysteresis_problems(mine, planted), f"hysteresis_mc at {corner}: the planted fault '{fault}' passes"


def _figure_pairs() -> dict[str, tuple[float, np.ndarray | float, dict[str, float]]]:
    """{row: (the kit's figure, this file's figure or the figures the kit's ramp can read, further planted faults)}
    at typical (the servo: its first run held) and the sweep's corner, from the decks the checks ran."""
    out = {}
    tr = transitions_run(TT)["t"]
    pred = code_rows_mine(transitions_run(TT))
    read = np.array([first_at_or_above(code_test_grid(), x, x)[0] for x in tr])  # as the kit's ramp reads them
    smallest = {"inl": float(np.min(np.abs(read - IDEAL)) / LSB),
                "dnl": float(np.min(np.abs(np.diff(read) / LSB - 1)))}
    for row in _CODES:
        out[row] = (kit(row, TT, SCH, _CODES), pred[row],
                    {"min for max": smallest[row]} if row in smallest else {})
    run = deck("flash_adc3_bandwidth.spice", TT)
    ac = wrdata(run.folder / "bw_ac.txt")
    out["bandwidth"] = (kit("bandwidth", TT, SCH), f_3db(ac["frequency"], ac["h"]), {})
    sndr, _ = sine_fit_sndr(sine_codes(deck("flash_adc3_sine.spice", TT)), CYCLES_SINE)
    out["sndr"] = (kit("sndr", TT, SCH, _SINE), sndr, {})
    out["enob"] = (kit("enob", TT, SCH, _SINE), (sndr - 1.76) / 6.02, {})
    corner = next(c for k, _, c, _ in CASES if k == "sweep")
    sweep = sweep_prediction(transitions_run(corner)["t"], deck("flash_adc3_kick.spice", corner))
    c_in = deck("flash_adc3_kick.spice", corner).figures["c_in_F"]
    refs = {r: ref for r, ref, _ in sweep_reference(sweep_params(), c_in)}
    for row, r in (("inl_at_30k", 30e3), ("inl_at_100k", 100e3)):
        read = np.array([midpoint_readings(refs[r], v, v)[0] for v in sweep[r]["t"]])  # as the kit's segment reads
        out[row] = (kit(row, corner, SCH, _SWEEP), sweep[r]["inl"],
                    {"min for max": float(np.min(np.abs(read - IDEAL)) / LSB)})
    out["r_src_max"] = (kit("r_src_max", corner, SCH, _SWEEP), np.array([r_src_max_predicted(sweep)]), {})
    runs = servo_runs()
    k = next(i for i, r in enumerate(runs) if servo_in_reach(r["t"]))
    t = runs[k]["t"]
    least = {"inl_mc": float(np.min(np.abs(t - IDEAL)) / LSB), "dnl_mc": float(np.min(np.abs(np.diff(t) / LSB - 1)))}
    for row in _SERVO:
        theirs = kit_mc(row, TT)
        out[row] = (theirs[k], servo_figures(t)[row], {"min for max": least[row], "seed shifted": theirs[k + 1]})
    return out


def _holds(row: str, kit_value: float, mine) -> bool:
    """Whether a row's rule holds the kit's figure: one of the figures the kit's ramp can read, or within TOL."""
    if isinstance(mine, np.ndarray):
        return readable(kit_value, mine, READ_TOL.get(row, READ_TOL["inl"] if row.startswith("inl") else 0.0))
    rel, abs_ = TOL[row]
    return agree(mine, kit_value, rel, abs_)


def test_figure_checks_bite():
    """Each row's rule holds the kit's real figure and rejects it doubled, halved and negated (a count of 0 has
    none of these: it is planted as 1); for the rows reporting a largest |INL| or |DNL|, the smallest one in its
    place (of the readings the kit's ramp gives this file's transitions, or of this file's servo run); for the servo
    rows, the kit's next run (its seed shifted by one)."""
    failed = []
    for row, (k, mine, more) in _figure_pairs().items():
        assert _holds(row, k, mine), f"{row}: the real figure {k} fails against {mine}"
        planted = {"x2": 2 * k, "x0.5": 0.5 * k, "sign flip": -k} if k else {"one": 1.0}
        planted.update(more)
        failed += [f"{row} {name} ({v:.6g}) passes against {mine}" for name, v in planted.items()
                   if _holds(row, v, mine)]
    assert not failed, failed


def test_reading_predictions_bite():
    """The predicted ramp read-outs move with the transitions: one transition moved by a code-test step changes the
    predicted INL; a transition just above a grid input is read on the next one."""
    g = code_test_grid()
    t = np.array([g[np.searchsorted(g, x)] - 1e-6 for x in IDEAL])  # just below a grid input each
    exact = [first_at_or_above(g, x, x) for x in t]
    assert all(len(c) == 1 for c in exact)
    moved = t.copy()
    moved[0] += 2e-6  # just above that grid input: read one step later
    assert first_at_or_above(g, moved[0], moved[0])[0] > exact[0][0]
    base = reading_sets(exact)["inl"]
    shifted = reading_sets([[c[0] + (g[1] - g[0])] for c in exact[:1]] + exact[1:])["inl"]
    assert len(base) == len(shifted) == 1 and base[0] != shifted[0]


# ---------------------------------------------------------------------------------------------------------------
# coverage
# ---------------------------------------------------------------------------------------------------------------
COVERED = {
    "offset_mc": "test_comparator_offset_mc, test_offset_check_bites",
    "hysteresis_mc": "test_comparator_hysteresis_mc",
    "bandwidth": "test_bandwidth", "enob": "test_sine", "sndr": "test_sine",
    **{r: "test_code_rows" for r in _CODES},
    **{r: "test_source_sweep" for r in _SWEEP},
    **{r: "test_servo_monte_carlo, test_servo_monte_carlo_every_run" for r in _SERVO},
}


def test_every_row_with_a_bench_is_covered():
    """Every row of the spec with a bench has a check here on the schematic view (the block has no layout), at
    corners the row is measured at, with a tolerance or a rule of its own."""
    problems = coverage_problems(BLOCK, COVERED, CASES, globals(), lambda row: row in TOL or row in PREDICTED,
                                 views=(SCH,))
    assert not problems, problems


def test_cases_are_ci_corners():
    """Each check runs where CI's short form measures the row (its figure is CI's, from the cache)."""
    out = outside_ci_corners(BLOCK, SCH, CASES)
    assert not out, f"checked where CI does not run the row: {out}"
