"""esd_in_1v8: an independent check of every row of specs/esd_in_1v8.yaml that has a bench (issue 22 §1).

Each check runs a plain ngspice deck of its own (tests/independent/decks/esd_in_1v8_*.spice: no jinja, nothing shared
with benches/, its own stimulus and its own measurement, read here in Python) on the schematic and on the extracted
view and holds the kit's figure for the same row, corner and view (`tests.faultcheck.measure`: the kit's bench
through its own cache) to it. What each deck does differently from the kit's bench is said in the deck.

  rows                                   kit (benches/)                        here
  pad_pos, core_pos, pad_neg, core_neg,  1.33 A current source, gear,         a 50 ohm TLP (two shots, V at 1.33 A
  pad_pos_plateau                        meas max/min over the pulse          interpolated, window 70-90 %) for the
                                                                              plateau; the row's current for the
                                                                              turn-on alone, trapezoidal, 20 ps
  *_step (time-step checks)              the figure's change when the step    the kit's figure against this file's
                                         halves                               converged one: its error must not
                                                                              exceed the change it reports
  leakage, leakage_in_range,             one DC sweep, junction currents      DC operating points of seven copies,
  r_src_leak_limit, forward_current,     summed (KCL against I(PAD))          each held at one voltage; the end of a
  leakage_kcl                                                                 slow transient; KCL at the pins
  pad_cap                                AC at 1 MHz                          AC at 100 kHz, and a +-1 V/us triangle
  bandwidth_*, bw_share_*, bw_split_     AC sweep and meas, parts from AC     AC read in Python, a step's rise time
  check, bandwidth_cost                  admittances at 1 MHz                 and first moment, triangles (C, R_S)
  code_errors/missing_codes/dnl/inl_     a 128-sample ramp                    a windowed staircase (levels settled
  protected                                                                   before each decision)
  r_src_max, inl_at_30k/100k_protected   slow ramps behind each resistance,   the settled decision offset behind R,
                                         the RC lag removed                   extrapolated from 5 periods

Corners: each check runs at corners CI's short form already runs for the row on that view (src/nazap/short_form.py:
esd_in_1v8's base set extreme_leakage, and COSTLY's corners for the ADC rows), so the kit's figure is CI's (cache).
CASES says why each extreme corner. The ADC rows run at ff/125 °C/1.98 V only (both views), where the protection's
leakage is largest and the INL worst (the code rows' CI corners are ff/125 °C with ss/-40 °C (schematic) or ll/27 °C
(extracted), the sweep rows' ff/125 °C alone; the typical corner is not among them): a second ADC corner costs
23-55 CPU s, outside the file's 180 CPU s.

Tolerances (TOL) are tight enough to catch a factor of 2, a swapped edge or sign and a minimum for a maximum, unless
the comment says why the row cannot show it. Every comparison and each deck's CPU time are written to
build/independent/esd_in_1v8_checks.json.
"""
from __future__ import annotations

import itertools
import math
import re

import numpy as np
import pytest

from nazap import pdk, short_form
from nazap.blocks import load_block
from nazap.corners import by_name
from tests.conftest import needs_ngspice, needs_pdk
from tests.independent.harness import DECKS, Ledger, agree, cases, coverage_problems

pytestmark = [needs_ngspice, needs_pdk]

BLOCK = "esd_in_1v8"
SCH, EXT = "schematic", "extracted"
TT = "tt_27C_nom"
LSB, VREFN = 0.075, 0.3
T_CLK = 20e-9

_STRESS = ("pad_pos", "core_pos", "pad_neg", "core_neg", "pad_pos_plateau")
_STEP = ("pad_pos_step", "pad_pos_plateau_step", "core_pos_step", "pad_neg_step", "core_neg_step")
_LEAK = ("leakage", "forward_current", "leakage_in_range", "r_src_leak_limit", "leakage_kcl")
_BW = ("bandwidth_protected", "bandwidth_unprotected", "bandwidth_cost", "bw_share_c_pad", "bw_share_c_core",
       "bw_share_r_s", "bw_share_c_adc", "bw_split_check")
_CODES = ("code_errors_protected", "missing_codes_protected", "dnl_protected", "inl_protected")
_SWEEP = ("r_src_max_protected", "inl_at_30k_protected", "inl_at_100k_protected")

CASES: list[tuple[str, str, str, tuple[str, ...]]] = [
    # pad stress (the bench depends on section and temperature): ss/-40 °C, where the schematic's turn-on overshoot
    # is largest (3.71 V against a 3.32 V plateau: peak and plateau furthest apart) and CORE highest in the set
    *[("stress", v, c, _STRESS + _STEP) for v in (SCH, EXT) for c in (TT, "ss_m40C_low")],
    # leakage: ff/125 °C/1.62 V, the leakage-worst corner where the old fixed 0-1.8 V sweep stood PAD 0.18 V over
    # VDD (450 nA forward read as leakage): a sweep that overruns VDD shows there
    *[("leakage", v, c, _LEAK) for v in (SCH, EXT) for c in (TT, "ff_125C_low")],
    # pad capacitance: ss/-40 °C/1.62 V, the largest (least reverse bias, slow junctions)
    *[("cap", v, c, ("pad_cap",)) for v in (SCH, EXT) for c in (TT, "ss_m40C_low")],
    # bandwidth: hh/27 °C, the lowest protected bandwidth of the set (R and C high: 105 MHz schematic, 79 MHz
    # extracted against the 67.5 MHz limit) and the largest share of the protection
    *[("bandwidth", v, c, _BW) for v in (SCH, EXT) for c in (TT, "hh_27C_nom")],
    # ADC rows: ff/125 °C/1.98 V (module docstring)
    *[("adc", v, "ff_125C_high", _CODES + _SWEEP) for v in (SCH, EXT)],
]

TOL: dict = {  # row -> (rel, abs) for assert_agree
    # plateau: the TLP's quasi-static V at 1.33 A (interpolated between two shots 0.1 A apart) against the kit's
    # highest V over 46-406 ns: seen < 0.05 %. The peak: the same current, another integrator: seen < 0.1 %.
    # 1 % tells the schematic's overshoot (3.50 V) from its plateau (3.32 V) and catches a factor of 2 or a sign.
    "pad_pos": (0.01, 0.0), "pad_pos_plateau": (0.01, 0.0), "core_pos": (0.01, 0.0),
    "pad_neg": (0.01, 0.0), "core_neg": (0.01, 0.0),
    # leakage: the same models at the same points (operating points, not a sweep): seen < 0.01 % on the schematic.
    # The extracted view's branch currents carry a floating-point floor of a few pA (the kit reads 2.2 pA at
    # typical where the junctions carry 0.78 pA; this file 0.7-1.1 pA): 3 pA there. At typical on the extracted
    # view the figures are the floor's; the leakage-worst corner (nA) holds them to 2 %.
    "leakage": (0.02, 0.0), "forward_current": (0.02, 0.0), "leakage_in_range": (0.02, 0.0),
    ("leakage", EXT): (0.02, 3e-12), ("forward_current", EXT): (0.02, 3e-12),
    ("leakage_in_range", EXT): (0.02, 3e-12),
    # 37.5 mV / the in-range leakage: as leakage_in_range; on the extracted view below 100x the floor (typical:
    # 0.65 pA) only its order is checked (r_src_leak_limit's limit, 300 kohm, is five decades lower)
    "r_src_leak_limit": (0.02, 0.0),
    # a bench self-check (true value 0): the kit's KCL error (aA schematic, pA extracted) against this file's KCL at
    # the pins; the planted fault it guards against (the PDK's diode rs) is 190 uA. 10 pA absolute.
    "leakage_kcl": (0.25, 1e-11),
    # the triangle's C and the AC's agree to 6 digits; the kit's AC at 1 MHz: seen identical
    "pad_cap": (0.01, 0.0),
    # -3 dB from this file's AC (log interpolation) against the kit's meas: seen < 0.1 %
    "bandwidth_protected": (0.01, 0.0), "bandwidth_unprotected": (0.01, 0.0),
    # shares from triangles (C_pad, C_core, R_S) and the bare step's first moment (C_adc, +1 % against the AC's:
    # the ADC's internal resistances add to the moment): seen within 0.5 points; 0.3 points absolute catches a
    # doubled small share (c_core: 0.6 %)
    "bw_share_c_pad": (0.05, 0.3), "bw_share_c_core": (0.10, 0.3), "bw_share_r_s": (0.03, 0.0),
    "bw_share_c_adc": (0.03, 0.0), "bandwidth_cost": (0.03, 0.0),
    # Elmore against -3 dB in %: this file's C_adc is ~1 % high (above), which moves the figure by ~1 point
    "bw_split_check": (0.0, 1.5),
}


# ---------------------------------------------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------------------------------------------
LEDGER = Ledger(BLOCK, TOL)  # the kit's figures, every comparison and deck time: build/independent/
RECORD, TIMES = LEDGER.checks, LEDGER.times
_write_record = LEDGER.fixture()


def _cases(check: str) -> list:
    return cases(CASES, check)


_kit_rows = LEDGER.kit_rows


kit = LEDGER.kit


def tol(row: str, view: str) -> tuple[float, float]:
    return TOL.get((row, view), TOL[row])


check = LEDGER.check


record = LEDGER.record


deck = LEDGER.deck


def include(path: str) -> str:
    return f".include {pdk.ROOT / path}"


def wrdata(path) -> dict[str, np.ndarray]:
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames: {column name: values}."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    return {n: data[:, j] for j, n in enumerate(names)}


# ---------------------------------------------------------------------------------------------------------------
# pad stress: TLP plateau and the turn-on
# ---------------------------------------------------------------------------------------------------------------
I_STRESS = 1.33


def tlp_at_current(f: dict, pol: str, what: str, i_target: float) -> float:
    """V(what) at exactly i_target (signed), interpolated between the two TLP shots (I, V)."""
    i1, i2 = f[f"i_tlp1_{pol}"], f[f"i_tlp2_{pol}"]
    v1, v2 = f[f"v_{what}_tlp1_{pol}"], f[f"v_{what}_tlp2_{pol}"]
    assert abs(i2 - i_target) < 0.05 * I_STRESS, f"the second TLP shot missed {i_target} A: {i2} A"
    return v1 + (v2 - v1) * (i_target - i1) / (i2 - i1)


def stress_figures(run) -> dict[str, float]:
    """This file's figures of the pad stress rows from the deck's two TLP shots and its turn-on runs."""
    out = {}
    for pol, sgn in (("1", 1.0), ("-1", -1.0)):
        on = wrdata(run.folder / f"turnon_{pol}.txt")
        pad, core = on["v(pad)"], on["v(core)"]
        pk_pad = sgn * float(np.max(sgn * pad))
        pk_core = sgn * float(np.max(sgn * core))
        pl_pad = tlp_at_current(run.figures, pol, "pad", sgn * I_STRESS)
        pl_core = tlp_at_current(run.figures, pol, "core", sgn * I_STRESS)
        name = "pos" if sgn > 0 else "neg"
        # over the whole pulse: the turn-on (0-30 ns) or the plateau, whichever is further out
        out[f"pad_{name}"] = sgn * max(sgn * pk_pad, sgn * pl_pad)
        out[f"core_{name}"] = sgn * max(sgn * pk_core, sgn * pl_core)
        out[f"pad_{name}_plateau"] = pl_pad
        out[f"pad_{name}_turnon_peak"] = pk_pad
    return out


STEP_OF = {"pad_pos_step": "pad_pos", "pad_pos_plateau_step": "pad_pos_plateau", "core_pos_step": "core_pos",
           "pad_neg_step": "pad_neg", "core_neg_step": "core_neg"}
# this file's converged references: their own accuracy (the TLP interpolation, the turn-on's integrator), in %
REF_ACCURACY_PCT = 0.05


def check_stress(view: str, corner: str, rows: tuple[str, ...], rail: str) -> dict:
    run = deck(f"{BLOCK}_stress.spice", corner, view, include(f"design/{rail}/{rail}.spice"))
    mine = stress_figures(run)
    for row in rows:
        if row in STEP_OF:
            continue
        check(row, view, corner, mine[row], kit(row, corner, view, rows))
    # the time-step rows: the kit's figure (the finer of its two runs) against this file's converged one. Its
    # error must not exceed the change it reports (plus this file's own accuracy), and stay under 1 %: a step
    # check that understates the figure's error, or a figure read from the coarse run, fails here.
    for row, fig in STEP_OF.items():
        if row not in rows:
            continue
        k_fig, k_step = kit(fig, corner, view, rows), kit(row, corner, view, rows)
        err = 100 * abs(k_fig - mine[fig]) / abs(mine[fig])
        record(row, view, corner, err, k_step, err <= k_step + REF_ACCURACY_PCT and k_step < 1.0,
               f"the kit's {fig} is {err:.3g} % from this file's converged figure; it reports a change of "
               f"{k_step:.3g} % when its step halves (its error must not exceed that + {REF_ACCURACY_PCT} %)")
    return mine


@pytest.mark.parametrize("view,corner,rows", _cases("stress"))
def test_pad_stress(view, corner, rows):
    check_stress(view, corner, rows, "esd_clamp_1v8")


# ---------------------------------------------------------------------------------------------------------------
# leakage
# ---------------------------------------------------------------------------------------------------------------
def leakage_figures(run) -> dict[str, float]:
    """The leakage rows from the deck's operating points: k = 0..2 the rails' span (0, VDD/2, VDD), 3..5 the input
    range (its ends and middle), 6 VDD + 0.18 V."""
    f = run.figures
    span = [abs(f[f"i_pad_{k}"]) for k in range(0, 3)]
    in_range = max(abs(f[f"i_pad_{k}"]) for k in range(3, 6))
    return {"leakage": max(span), "leakage_in_range": in_range, "r_src_leak_limit": 0.5 * LSB / in_range,
            "forward_current": f["i_pad_6"], "leakage_kcl": max(f[f"kcl_{k}"] for k in range(7)),
            "at_vdd": f["i_pad_2"], "tran_end": f["i_tran_end"]}


def check_leakage(view: str, corner: str, rows: tuple[str, ...]) -> dict:
    run = deck(f"{BLOCK}_leakage.spice", corner, view)
    mine = leakage_figures(run)
    vdd = by_name(corner).vdd_V(load_block(BLOCK).vdd_nominal_V)
    assert math.isclose(run.figures["v_2"], vdd, rel_tol=1e-9), "the deck's top point is not the corner's VDD"
    # the slow transient's end (PAD held at VDD) against the operating point at VDD: the leakage is DC
    rel, abs_ = tol("leakage", view)
    assert agree(mine["at_vdd"], mine["tran_end"], rel, abs_), (mine["at_vdd"], mine["tran_end"])
    floor = tol("leakage_in_range", view)[1]
    for row in rows:
        if row == "r_src_leak_limit" and mine["leakage_in_range"] < 100 * floor:
            # below the extracted view's floor the limit is 37.5 mV over noise: the order is checked
            k = kit(row, corner, view, rows)
            record(row, view, corner, mine[row], k, k >= 300e3 and 0.01 < k / mine[row] < 100,
                   "in-range leakage under 100x the current floor: both far above 300 kohm, within 100x")
            continue
        check(row, view, corner, mine[row], kit(row, corner, view, rows))
    return mine


@pytest.mark.parametrize("view,corner,rows", _cases("leakage"))
def test_leakage(view, corner, rows):
    check_leakage(view, corner, rows)


# ---------------------------------------------------------------------------------------------------------------
# pad capacitance
# ---------------------------------------------------------------------------------------------------------------
def check_cap(view: str, corner: str) -> None:
    run = deck(f"{BLOCK}_cap.spice", corner, view)
    c_tri, c_ac = run.figures["c_tri_F"], run.figures["c_ac_F"]
    assert agree(c_ac, c_tri, 0.01), f"triangle {c_tri:g} F against AC {c_ac:g} F"
    check("pad_cap", view, corner, c_tri, kit("pad_cap", corner, view), note=f"AC at 100 kHz: {c_ac:.6g} F")


@pytest.mark.parametrize("view,corner,rows", _cases("cap"))
def test_pad_cap(view, corner, rows):
    check_cap(view, corner)


# ---------------------------------------------------------------------------------------------------------------
# bandwidth and its split
# ---------------------------------------------------------------------------------------------------------------
def f_3db(f: np.ndarray, h: np.ndarray) -> float:
    """-3.0103 dB frequency of |h| (normalised to its first point), interpolated in log f."""
    db = 20 * np.log10(h / h[0])
    i = int(np.nonzero(db <= -3.0103)[0][0])
    x0, x1 = math.log10(f[i - 1]), math.log10(f[i])
    return 10 ** (x0 + (-3.0103 - db[i - 1]) * (x1 - x0) / (db[i] - db[i - 1]))


def step_response(t: np.ndarray, v: np.ndarray, t0: float = 10e-9) -> tuple[float, float]:
    """(10-90 % rise time, first moment) of a step applied at t0 (the response normalised to its end)."""
    v0, v1 = float(np.interp(t0 - 1e-12, t, v)), float(v[-1])
    m = t >= t0
    tt, y = t[m], (v[m] - v0) / (v1 - v0)
    mono = np.maximum.accumulate(y)
    rise = float(np.interp(0.9, mono, tt) - np.interp(0.1, mono, tt))
    return rise, float(np.trapezoid(1.0 - y, tt))


def triangle_fit(t: np.ndarray, v: np.ndarray, i: np.ndarray, corners: tuple[float, ...], lo: float, hi: float,
                 guard: float = 5e-9) -> tuple[float, float]:
    """(C, g) of i = g v + C dv/dt + i0, least squares over [lo, hi] without guard around the triangle's corners."""
    dv = np.gradient(v, t)
    m = (t > lo) & (t < hi)
    for c in corners:
        m &= np.abs(t - c) > guard
    a = np.c_[v[m], dv[m], np.ones(int(m.sum()))]
    (g, c_, _), *_ = np.linalg.lstsq(a, i[m], rcond=None)
    return float(c_), float(g)


R_SRC = 100.0


def bandwidth_figures(run_bw, run_split) -> dict[str, float]:
    ac = wrdata(run_bw.folder / "bw_ac.txt")
    f_prot, f_bare = f_3db(ac["frequency"], ac["ha"]), f_3db(ac["frequency"], ac["hb"])
    st = wrdata(run_bw.folder / "bw_step.txt")
    rise_p, moment_p = step_response(st["time"], st["v(corea)"])
    rise_b, moment_b = step_response(st["time"], st["v(adcb)"])
    tri = wrdata(run_split.folder / "split_tri.txt")
    c_pad, g_pad = triangle_fit(tri["time"], tri["v(padp)"], tri["ip"], (150e-9,), 50e-9, 250e-9)
    c_core, g_core = triangle_fit(tri["time"], tri["v(corec)"], tri["ic"], (150e-9,), 50e-9, 250e-9)
    r_s = 1.0 / g_pad
    c_adc = moment_b / R_SRC  # the bare input is R_src into C_adc: its first moment is R_src C_adc
    terms = {"pad": R_SRC * c_pad, "core": (R_SRC + r_s) * c_core, "r_s": r_s * c_adc, "adc": R_SRC * c_adc}
    tau = sum(terms.values())
    return {"bandwidth_protected": f_prot, "bandwidth_unprotected": f_bare,
            "f_rise_protected": math.log(9) / (2 * math.pi * rise_p), "f_rise_bare": math.log(9) / (2 * math.pi * rise_b),
            "moment_protected": moment_p, "tau_split": tau, "r_s": r_s, "r_s_core_side": 1.0 / g_core,
            "bw_share_c_pad": 100 * terms["pad"] / tau, "bw_share_c_core": 100 * terms["core"] / tau,
            "bw_share_r_s": 100 * terms["r_s"] / tau, "bw_share_c_adc": 100 * terms["adc"] / tau,
            "bandwidth_cost": 100 - 100 * terms["adc"] / tau,
            "bw_split_check": 100 * (1 / (2 * math.pi * tau) / f_prot - 1)}


@pytest.mark.parametrize("view,corner,rows", _cases("bandwidth"))
def test_bandwidth_and_split(view, corner, rows):
    adc = include("design/flash_adc3/flash_adc3.spice")
    mine = bandwidth_figures(deck(f"{BLOCK}_bandwidth.spice", corner, view, adc),
                             deck(f"{BLOCK}_split.spice", corner, view))
    # the step agrees with the AC (one dominant pole each: the rise time's ln 9 / 2 pi), and the split's tau with
    # the step's first moment (the Elmore delay it stands for), and R_S seen from either side
    assert agree(mine["bandwidth_protected"], mine["f_rise_protected"], 0.03), mine
    assert agree(mine["bandwidth_unprotected"], mine["f_rise_bare"], 0.03), mine
    assert agree(mine["moment_protected"], mine["tau_split"], 0.03), mine
    assert agree(mine["r_s"], mine["r_s_core_side"], 0.01), mine
    for row in rows:
        check(row, view, corner, mine[row], kit(row, corner, view, rows))


# ---------------------------------------------------------------------------------------------------------------
# ADC rows
# ---------------------------------------------------------------------------------------------------------------
STAIR_STEP, STAIR_HALF = 0.075, 0.375  # LSB: the transition windows of the staircase


def staircase() -> list[tuple[float, str]]:
    """The deck's input levels, one per clock period: a warm-up period, then each code centre and, between two
    centres, the window of the transition between them (ideal +- STAIR_HALF LSB in STAIR_STEP LSB steps)."""
    n = int(round(2 * STAIR_HALF / STAIR_STEP)) + 1
    seq = [(VREFN + 0.5 * LSB - 0.1, "w")]
    for c in range(8):
        seq.append((VREFN + (c + 0.5) * LSB, f"c{c}"))
        if c < 7:
            seq += [(VREFN + (c + 1 - STAIR_HALF + i * STAIR_STEP) * LSB, f"t{c + 1}") for i in range(n)]
    return seq


def _deck_levels(text: str) -> list[float]:
    body = re.search(r"^Vstair src 0 pwl\((.*?)\)", text, re.M | re.S).group(1).replace("\n+", " ")
    toks = body.split()
    vals = [float(v) for v in toks[1::2]]
    return [vals[0]] + vals[2::2]  # the first point, then the value after each level's edge


def stair_codes(run) -> tuple[np.ndarray, np.ndarray, list[str]]:
    w = wrdata(run.folder / "stair.txt")
    seq = staircase()
    t_dec = 10e-9 + np.arange(len(seq)) * T_CLK
    vin = np.interp(t_dec, w["time"], w["v(src)"])
    half = float(w["v(vdd)"][0]) / 2
    bits = [np.interp(t_dec + 8e-9, w["time"], w[f"v(b{k})"]) > half for k in (2, 1, 0)]
    return vin, bits[0] * 4 + bits[1] * 2 + bits[2] * 1, [tag for _, tag in seq]


def transitions(vin: np.ndarray, code: np.ndarray, tags: list[str]) -> tuple[list[tuple[float, float]], int, int]:
    """Each transition's bracket (last input below it, first at or above it), the code errors (a code centre not
    read as its code, or a window not monotonic between its two codes) and the missing codes."""
    brackets, errors = [], 0
    for c in range(8):
        errors += int(np.sum(code[[t == f"c{c}" for t in tags]] != c))
    for k in range(1, 8):
        m = np.array([t in (f"t{k}", f"c{k - 1}", f"c{k}") for t in tags])
        v, cd = vin[m], code[m]
        o = np.argsort(v, kind="stable")
        v, cd = v[o], cd[o]
        errors += int(np.sum((cd != k - 1) & (cd != k)))
        above = np.nonzero(cd >= k)[0]
        assert above.size and above[0] > 0, f"transition {k} outside its window (|INL| > {STAIR_HALF + 0.5} LSB)"
        i = int(above[0])
        errors += int(np.sum(cd[i:] < k))  # not monotonic
        brackets.append((float(v[i - 1]), float(v[i])))
    missing = 8 - len(set(int(x) for x in code[[t != "w" for t in tags]]))
    return brackets, errors, missing


def kit_grid(n: int = 128, v_start: float = 0.2, v_stop: float = 1.0) -> np.ndarray:
    """The inputs at which the kit's code test decides (its ramp v_start..v_stop over n + 1 periods, decisions half
    a period into each): its transition is the first of these at or above the true one."""
    return v_start + (v_stop - v_start) * (np.arange(n) + 0.5) / (n + 1)


def kit_code_test_range(brackets: list[tuple[float, float]], eps: float = 0.01) -> dict[str, tuple[float, float]]:
    """The kit's INL and DNL (largest |.|, LSB) as its 128-sample ramp must read them for transitions within these
    brackets: each transition lands on the first grid input at or above it; (min, max) over the candidates."""
    g = kit_grid()
    cands = []
    for lo, hi in brackets:
        first = int(np.searchsorted(g, lo, side="right"))  # first grid point above lo
        last = int(np.searchsorted(g, hi, side="left"))    # first grid point at or above hi
        cands.append(sorted(set(g[first:last + 1])))
    inl, dnl = [], []
    for combo in itertools.product(*cands):
        tr = np.array(combo)
        inl.append(float(np.max(np.abs((tr - (VREFN + LSB * np.arange(1, 8))) / LSB))))
        dnl.append(float(np.max(np.abs(np.diff(tr) / LSB - 1.0))))
    return {"inl_protected": (min(inl) - eps, max(inl) + eps), "dnl_protected": (min(dnl) - eps, max(dnl) + eps)}


R_SWEEP = (30e3, 100e3, 300e3)


def kit_sweep_grid(view: str) -> list[float]:
    """The source resistances (ohm) of the kit's sweep as the kit's figures compared here ran it: CI's form
    (src/nazap/short_form.py SHORT_BENCH, the harness's kit figures) where it has one, else the spec's."""
    bench = "adc_source_sweep_protected"
    short = short_form.SHORT_BENCH.get((BLOCK, view), {}).get(bench, {})
    return list(short.get("r_list_ohm", load_block(BLOCK).benches[bench].params["r_list_ohm"]))


# the kit's sweep: its segments' sample counts over 1.05 V (specs/esd_in_1v8.yaml), the read-out's midpoint error
KIT_SWEEP_STEP_LSB = {30e3: 1.05 / 64 / LSB, 100e3: 1.05 / 160 / LSB, 300e3: 1.05 / 320 / LSB}
MODEL_LSB = 0.03  # the extrapolated offset's own error, LSB (seen: 30 against 100 kohm figures within 1 mV)


def settled_offsets(run, c_in: float) -> dict[float, tuple[float, float]]:
    """The decision-instant offset V(CORE) - V(source) once settled, behind each R, at 0.375 and 0.825 V: the last
    printed value plus the geometric rest of its approach, with the ratio exp(-T / (R C_in))."""
    out = {}
    for r in R_SWEEP:
        tag = f"{int(r / 1e3)}k"
        vals = []
        for v in ("0.375", "0.825"):
            d = [run.figures[f"d_{tag}_{v}_{k}"] for k in range(5)]
            q = math.exp(-T_CLK / (r * c_in))
            vals.append(d[-1] + (d[-1] - d[-2]) * q / (1 - q))
        out[r] = tuple(vals)
    return out


def inl_behind(brackets, offsets: tuple[float, float]) -> np.ndarray:
    """INL (LSB) of each transition behind a source resistance whose settled decision offset is `offsets` at 0.375
    and 0.825 V (linear between): the source must rise by -offset more to reach the same decision."""
    mid = np.array([(a + b) / 2 for a, b in brackets])
    off = np.interp(mid, [0.375, 0.825], list(offsets))
    return (mid - off - (VREFN + LSB * np.arange(1, 8))) / LSB


def check_adc(view: str, corner: str, rows: tuple[str, ...]) -> None:
    run = deck(f"{BLOCK}_adc.spice", corner, view, include("design/flash_adc3/flash_adc3.spice"))
    vin, code, tags = stair_codes(run)
    brackets, errors, missing = transitions(vin, code, tags)
    half_step = STAIR_STEP * LSB / 2
    if "code_errors_protected" in rows:
        check_count("code_errors_protected", view, corner, errors, rows)
    if "missing_codes_protected" in rows:
        check_count("missing_codes_protected", view, corner, missing, rows)
    ranges = kit_code_test_range(brackets)
    for row in ("inl_protected", "dnl_protected"):
        if row in rows:
            lo, hi = ranges[row]
            k = kit(row, corner, view, rows)
            record(row, view, corner, (lo + hi) / 2, k, lo <= k <= hi,
                   f"the kit's 128-sample ramp must read {lo:.4f}..{hi:.4f} LSB for this file's transitions "
                   f"{[round((a + b) / 2, 5) for a, b in brackets]} V (+-{half_step * 1e3:.2f} mV)")
    # the source-resistance rows
    offsets = settled_offsets(run, run.figures["c_in_F"])
    inl0 = inl_behind(brackets, (0.0, 0.0))
    for r, tag in ((30e3, "inl_at_30k_protected"), (100e3, "inl_at_100k_protected")):
        if tag not in rows:
            continue
        mine = float(np.max(np.abs(inl_behind(brackets, offsets[r]))))
        tol = KIT_SWEEP_STEP_LSB[r] / 2 + STAIR_STEP / 2 + MODEL_LSB
        k = kit(tag, corner, view, rows)
        record(tag, view, corner, mine, k, abs(k - mine) <= tol,
               f"settled offset {offsets[r][0] * 1e3:.1f} / {offsets[r][1] * 1e3:.1f} mV at 0.375 / 0.825 V; "
               f"tolerance {tol:.3f} LSB (the kit's segment step / 2, this file's, the extrapolation)")
    if "r_src_max_protected" in rows:
        # every resistance of the kit's grid (100 ohm .. 300 kohm) keeps |INL| and |DNL| under 1/2 LSB with margin
        # by this file's figures (10 kohm lies between 100 ohm and 30 kohm: its node half recovers each period),
        # so the kit's largest clean resistance must be the top of the grid it ran (CI's form stops at 100 kohm)
        worst = max([float(np.max(np.abs(inl0)))] + [float(np.max(np.abs(inl_behind(brackets, offsets[r]))))
                                                     for r in R_SWEEP])
        dnl_worst = max(float(np.max(np.abs(np.diff(inl_behind(brackets, offsets[r]))))) for r in R_SWEEP)
        margin = KIT_SWEEP_STEP_LSB[30e3] / 2 + STAIR_STEP / 2 + MODEL_LSB
        assert worst + margin < 0.5 and dnl_worst + 2 * margin < 0.5 and errors == 0, \
            f"this file's figures do not decide r_src_max: |INL| {worst:.3f}, |DNL| {dnl_worst:.3f} LSB"
        k = kit("r_src_max_protected", corner, view, rows)
        top = max(kit_sweep_grid(view))
        record("r_src_max_protected", view, corner, top, k, k == top,
               f"largest |INL| over 100 ohm .. 300 kohm {worst:.3f} LSB, |DNL| {dnl_worst:.3f} LSB")


def check_count(row: str, view: str, corner: str, mine: int, rows) -> None:
    k = kit(row, corner, view, rows)
    record(row, view, corner, float(mine), k, float(mine) == k, "counts must be equal")


@pytest.mark.parametrize("view,corner,rows", _cases("adc"))
def test_adc_rows(view, corner, rows):
    check_adc(view, corner, rows)


def test_adc_deck_holds_the_staircase():
    """The deck's PWL levels are staircase()'s, in order (the read-out pairs each decision with its level)."""
    levels = _deck_levels((DECKS / f"{BLOCK}_adc.spice").read_text())
    want = [v for v, _ in staircase()]
    assert len(levels) == len(want) and np.allclose(levels, want, atol=1e-6), (len(levels), len(want))


def test_kit_grid_reading_is_right():
    """The predicted read-out of the kit's ramp bites: a transition just above a grid input is read on the next one,
    one just at or below it on that one; an ambiguous bracket gives both candidates."""
    g = kit_grid()
    ideal = VREFN + LSB * np.arange(1, 8)
    on_grid = [g[np.searchsorted(g, x)] for x in ideal]  # the first grid input at or above each ideal transition
    exact = [(x - 1e-9, x) for x in on_grid]
    lo, hi = kit_code_test_range(exact, eps=0.0)["inl_protected"]
    want = max(abs(x - y) / LSB for x, y in zip(on_grid, ideal))
    assert math.isclose(lo, want, abs_tol=1e-9) and math.isclose(hi, want, abs_tol=1e-9)
    j = int(np.searchsorted(g, ideal[0]))
    above = [(g[j] + 1e-9, g[j] + 2e-9)] + exact[1:]  # transition 1 just above a grid input: read one step later
    lo2, hi2 = kit_code_test_range(above, eps=0.0)["inl_protected"]
    assert math.isclose(lo2, max(want, abs(g[j + 1] - ideal[0]) / LSB), abs_tol=1e-9) and math.isclose(lo2, hi2)
    wide = [(g[j] - 1e-9, g[j] + 1e-9)] + exact[1:]  # straddles a grid input: g[j] or g[j + 1]
    lo3, hi3 = kit_code_test_range(wide, eps=0.0)["inl_protected"]
    assert lo3 < hi3 or math.isclose(lo3, hi3)


# ---------------------------------------------------------------------------------------------------------------
# coverage and cost
# ---------------------------------------------------------------------------------------------------------------
COVERED = {**{r: "test_pad_stress" for r in _STRESS + _STEP}, **{r: "test_leakage" for r in _LEAK},
           "pad_cap": "test_pad_cap", **{r: "test_bandwidth_and_split" for r in _BW},
           **{r: "test_adc_rows" for r in _CODES + _SWEEP}}


def test_every_row_with_a_bench_is_covered():
    """Every row of the spec with a bench has a check here on both views, at corners the row is measured at, with a
    tolerance or a rule of its own."""
    problems = coverage_problems(BLOCK, COVERED, CASES, globals(),
                                 lambda row: row in TOL or row in STEP_OF or row in _CODES + _SWEEP)
    assert not problems, problems
