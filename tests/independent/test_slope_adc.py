"""slope_adc: an independent check of every row of specs/slope_adc.yaml that has a bench (issue 52).

Each check runs plain ngspice decks of its own (tests/independent/decks/slope_adc_*.spice: no jinja, nothing from
benches/, their own stimulus; every figure is read here in Python from the waveforms or operating points) and holds
the kit's figure for the same row and corner (`Ledger.kit`: tests.faultcheck.measure in CI's form, i.e. CI's
short-form runs from the cache) to it. The block has the schematic view only; the `_ext` rows put the extracted
esd_in_1v8 in front of it.

  rows                              kit (benches/, src/nazap/slope.py)        here
  inl, offset, gain_error,          slope_code_test: 75 frames in one         slope_adc_codes: one transient per held
  input_range, code_errors,         transient, the input moved by a PWL in    input from the DC operating point (RST
  conversion_time                   each reset, gear 20 ns; counts from       high), gear 2 ns; 19 code centres (1.5,
                                    RST's fall to CMP's rise; 17 levels       12.5 .. 252.5 every 15, 254.5, 255.5) and
                                    evenly from code 1.5 to 254.5; best fit   a bottom patch (-0.6 .. 4 by 0.1 LSB,
                                    and endpoint line over them; then the     4.25 .. 9.5 by 0.25); own crossing reader,
                                    first codes every 0.1 LSB from -1.5 LSB;  own fits; conversion time = the reset's
                                    conversion time = 1 us + fitted count     end + this fit's count at 256, and read
                                    at 256 x 20 ns                            directly from a 0.75 V frame
  dnl, missing_codes                PCHIP of input against count over the     code widths from the bottom patch's
                                    17 levels, the first codes' widths from   transitions (codes 1 .. ~9, where the
                                    their transitions, and the ramp's rise    comparator starts near its trip point)
                                    per clock period from code 0              and the unloaded ramp's rise per clock
                                                                              period above them (slope_adc_frames)
  supply_current                    -I(VDD) averaged over the first 19        -I(VDD) averaged over 16 whole 10 us
                                    frames                                    frames of their own (codes 8 .. 248)
  threshold_mc, ramp_gain_mc        meas: ramp at CMP's edge - 0.5 V; slope   the kit's draws (seed0 + k), read here:
                                    from the 0.3 / 0.45 V crossing times      the ramp's line over the 200 ns before
                                                                              CMP's edge; a least-squares slope over
                                                                              0.28 .. 0.46 V
  r_src_max_protected(_ext),        a conversion behind each R_S (1 ohm ..    DC operating points of esd_in_1v8 + the
  r_src_half_lsb_protected(_ext),   1 Mohm) and level, the count against      ADC at 11 levels: the leakage the pad
  err_100k/1M_protected             R_S = 1 ohm's                             draws, I R / (1 + g R) in counts at this
                                                                              file's fitted slope, the kit's rules on
                                                                              the spec's grid of R_S

Corners: only corners CI's short form runs for the row (src/nazap/short_form.py ci_corners, checked by
test_cases_are_ci_corners), so the kit's figure is CI's: the typical corner and, per row, the corner the datasheet
records nearest its limit or failing (datasheets/slope_adc.md 'Worst corners'): inl ss/27 °C/1.62 V (0.75 LSB at
the first codes' centres), dnl ss/27 °C/1.62 V and sf/125 °C/1.98 V (the largest, 0.72 LSB), code_errors
sf/125 °C/1.98 V (two, failing), offset fs/125 °C/1.62 V (lowest, nearest -1 LSB), gain_error and conversion_time
hh/-40 °C/1.62 V (+12.4 %, 6.77 us), supply_current ss/125 °C/1.98 V. missing_codes and input_range run at
ff/125 °C/1.98 V (extreme set), where the source-resistance rows need this file's fitted slope too. The Monte Carlo
rows run CI's 20 runs at all three of their corners (cheap), run by run, and their worst and sigma. The
source-resistance rows have ff/125 °C/1.98 V alone.

What this check found (issue 52): the kit's code test sampled 17 levels 15.8 codes apart and reported DNL 0.014 LSB
at typical (0.062 at ss/27 °C/1.62 V). The converter's first codes are narrow: a conversion of an input within ~2 LSB
of the ramp's reset level starts with the comparator near its trip point, not saturated, and decides sooner (the
count's delay term, ~1 count, builds up over the first 2 LSB). Code 1 is 0.35 LSB wide at typical and 0.32 at
ss/27 °C/1.62 V, code 2 0.75: |DNL| 0.65-0.72 LSB, past the 0.5 LSB limit. The kit's bench now converts the first
codes every 0.1 LSB too (docs/slope_adc_analysis.md §4, §5) and agrees with this file within 0.01 LSB; the rows dnl
and code_errors fail there (unmet slope-adc-first-codes).

Tolerances (TOL) are argued beside each entry; every one catches a factor of 2, a sign flip and a minimum reported
for a maximum where the figure can show it (the planted faults in `check` and `check_equal`, rejected in every
run; test_code_counting_bites shows this file's counters catch one code error and one missing code).

Cost (CPU s, one ngspice at a time, measured): slope_adc_codes 5.1-5.5 s a corner x 6, slope_adc_frames 2.2-2.3 s
x 5, slope_adc_mc 3.5-4.1 s x 3 (20 runs each), slope_adc_leak 0.5 s (schematic protection) + 0.9 s (extracted):
55 CPU s for the file, in the ledger.
"""
from __future__ import annotations

import functools
import math
import resource
from pathlib import Path

import numpy as np
import pytest

from nazap.bench import chunk_seed, neighbour_netlist
from nazap.blocks import load_block
from nazap.corners import by_name
from tests.conftest import needs_ngspice, needs_pdk
from tests.independent.harness import Ledger, agree, cases, coverage_problems, outside_ci_corners, run_deck, run_mc_deck

pytestmark = [needs_ngspice, needs_pdk]

BLOCK = "slope_adc"
SCH = "schematic"
TT = "tt_27C_nom"
FF_HOT = "ff_125C_high"
VREFN_V = 0.25
LSB_V = 0.5 / 256
T_CLK_S = 1 / 50e6
MC_RUNS_CI = 20  # CI's short form (--mc-runs 20): the kit's Monte Carlo runs it caches

_CODE_ROWS = ("inl", "offset", "gain_error", "conversion_time", "input_range", "code_errors", "missing_codes")
_RSRC = ("r_src_max_protected", "r_src_half_lsb_protected", "err_100k_protected", "err_1M_protected")
_RSRC_EXT = ("r_src_max_protected_ext", "r_src_half_lsb_protected_ext")
_MC = ("threshold_mc", "ramp_gain_mc")

CASES: list[tuple[str, str, str, tuple[str, ...]]] = [
    ("codes", SCH, TT, _CODE_ROWS),
    # nearest its limit over the 63 corners: 0.75 LSB at the first codes' centres (the comparator's delay term
    # building up over the first 2 LSB, docs/slope_adc_analysis.md §4)
    ("codes", SCH, "ss_27C_low", ("inl",)),
    # the two code errors at the sf corners (inputs 0.7 LSB above VREFN read 0 where the line says 2), the worst of
    # them, and the largest DNL of the 63 corners
    ("codes", SCH, "sf_125C_high", ("code_errors",)),
    # the lowest offset (-0.02 LSB, 0.98 LSB from the -1 LSB limit): the delay term smallest, hot and fast
    ("codes", SCH, "fs_125C_low", ("offset",)),
    # the largest gain error (+12.4 %: MIM high, current low) and with it the longest conversion (6.77 us)
    ("codes", SCH, "hh_m40C_low", ("gain_error", "conversion_time")),
    # counts of 0 everywhere, input_range reported: the extreme corner where the source-resistance rows need the fit
    ("codes", SCH, FF_HOT, ("code_errors", "missing_codes", "input_range")),
    ("dnl", SCH, TT, ("dnl",)), ("dnl", SCH, "ss_27C_low", ("dnl",)), ("dnl", SCH, "sf_125C_high", ("dnl",)),
    # the highest supply current of the 63 corners (17.1 uA)
    ("supply", SCH, TT, ("supply_current",)), ("supply", SCH, "ss_125C_high", ("supply_current",)),
    *[("mc", SCH, c, _MC) for c in (TT, "ss_m40C_low", FF_HOT)],
    ("rsrc", SCH, FF_HOT, _RSRC), ("rsrc", SCH, FF_HOT, _RSRC_EXT),
]

TOL: dict = {  # row -> (rel, abs) for assert_agree
    # INL: the largest |INL| over this file's code centres (19 + 9 in the bottom patch) against the kit's 17 levels.
    # The kit's counts carry its 20 ns step's error (-0.046 .. +0.013 count against converged ones at its own levels,
    # measured at four corners) and its levels miss the plateau that follows the bottom codes' step: seen -15 % at
    # typical, +4 % at fs/125 °C/1.98 V. 20 %.
    "inl": (0.20, 0.0),
    # DNL: this file's widths resolve to ~0.03 LSB (0.1 LSB steps, linear interpolation): 0.05 LSB or 15 %
    "dnl": (0.15, 0.05),
    # best fit over evenly spread code centres against the kit's: the kit's counts sit 0.01-0.05 count below the
    # converged ones (its 20 ns step): seen -0.012 .. -0.046 LSB. 0.06 LSB absolute (the figure is ~0 at
    # fs/125 °C/1.62 V, where no factor can show; at typical 1.06 LSB a factor of 2 or a sign is 1 LSB off)
    "offset": (0.10, 0.06),
    # the fits' slopes: seen within 0.018 % (absolute, in %); 0.05 % absolute, 10 %
    "gain_error": (0.10, 0.05),
    # seen within 0.02 %: the same line at 256
    "conversion_time": (0.01, 0.0), "input_range": (0.01, 0.0),
    # 16 frames of its own against the kit's 19 (the comparator's second stage draws 5 uA until CMP's edge, so the
    # average follows the inputs' mean code, 128 in both): seen within 1.2 %
    "supply_current": (0.03, 0.0),
    # the kit's draws, run by run: seen within 0.08 mV (its 20 ns step: ~0.05 count of ramp at CMP's edge); the
    # neighbouring seed's run is 0.3-21 mV away
    "threshold_mc": (0.05, 2e-4),
    # a least-squares slope over 0.28-0.46 V against the kit's two crossings: seen within 0.005 %
    "ramp_gain_mc": (0.05, 0.02),
    # DC leakage x R against the kit's count differences: seen -2.5 .. -5 % (the kit's counts move by ~0.005 count
    # with its step), 0.01 LSB absolute for that noise. The largest over the three levels: the leakage differs by 4 %
    # between them (3.20-3.33 nA, reverse currents near saturation), so the smallest level's error reported for the
    # largest stays within 10 % and cannot show (recorded as such in the ledger)
    "err_100k_protected": (0.10, 0.01), "err_1M_protected": (0.10, 0.01),
    # the kit's log interpolation between its grid's points applied to this file's errors: seen -3.5 %
    "r_src_half_lsb_protected": (0.10, 0.0), "r_src_half_lsb_protected_ext": (0.10, 0.0),
}
EQUAL = ("code_errors", "missing_codes", "r_src_max_protected", "r_src_max_protected_ext")  # compared for equality


# ---------------------------------------------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------------------------------------------
LEDGER = Ledger(BLOCK, TOL)  # the kit's figures, every comparison and deck time: build/independent/
RECORD, TIMES = LEDGER.checks, LEDGER.times
_write_record = LEDGER.fixture()
kit = LEDGER.kit


def _cases(check: str) -> list:
    return cases(CASES, check)


def vdd_of(corner: str) -> float:
    """The corner's supply, V."""
    return by_name(corner).vdd_V(load_block(BLOCK).vdd_nominal_V)


def reject(row: str, corner: str, mine: float, planted: float, what: str) -> None:
    """A planted fault (the kit's figure as a faulty kit would report it) must fail the row's comparison."""
    rel, abs_ = TOL[row]
    RECORD.append({"row": row, "view": SCH, "corner": corner, "planted": what, "value": planted,
                   "independent": mine, "rejected": not agree(mine, planted, rel, abs_)})
    assert not agree(mine, planted, rel, abs_), (
        f"{BLOCK} {row} at {corner}: the planted fault '{what}' ({planted:g}) passes against {mine:g} (tolerance "
        f"{rel:.1%} or {abs_:g}): the check would not catch it")


def check(row: str, corner: str, mine: float, kit_value: float, note: str = "", smallest: float | None = None) -> None:
    """The kit's figure within TOL of this file's; the same comparison rejects the kit's figure doubled, halved and
    with its sign flipped (where the figure exceeds twice the absolute tolerance: a figure of ~0 has no factor to
    show) and, for a largest-of-a-set row, the set's smallest (`smallest`) unless the set lies within the tolerance."""
    try:
        LEDGER.check(row, SCH, corner, mine, kit_value, note)
    except AssertionError as e:
        raise AssertionError(f"{e}{': ' + note if note else ''}") from None
    rel, abs_ = TOL[row]
    if abs(kit_value) > 2 * abs_:
        for planted, what in ((2 * kit_value, "x2"), (0.5 * kit_value, "x0.5"), (-kit_value, "sign flip")):
            reject(row, corner, mine, planted, what)
    if smallest is not None:
        if agree(mine, smallest, rel, abs_):
            RECORD.append({"row": row, "view": SCH, "corner": corner, "planted": "min for max", "value": smallest,
                           "independent": mine, "rejected": None, "note": "the set lies within the tolerance"})
        else:
            reject(row, corner, mine, smallest, "min for max")


def check_equal(row: str, corner: str, mine: float, kit_value: float, note: str, planted: dict[str, float]) -> None:
    """A count or a grid value: the kit's figure equal to this file's; each planted value must differ."""
    LEDGER.record(row, SCH, corner, mine, kit_value, mine == kit_value, note + " (must be equal)")
    for what, value in planted.items():
        RECORD.append({"row": row, "view": SCH, "corner": corner, "planted": what, "value": value,
                       "independent": mine, "rejected": value != mine})
        assert value != mine, f"{BLOCK} {row} at {corner}: the planted fault '{what}' ({value:g}) equals {mine:g}"


def _deck(name: str, corner: str, extra: str = "", tag: str = ""):
    """run_deck for this block, its CPU time (the children's user + system, s) in the ledger."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = run_deck(name, BLOCK, corner, SCH, extra, tag=tag)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    TIMES.append((name + (f"[{tag}]" if tag else ""), corner, SCH,
                  (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)))
    return run


def read_plots(path: Path) -> list[dict[str, np.ndarray]]:
    """Every plot of an ngspice binary raw file written with `set appendwrite` (real data), as {vector: values}."""
    data = path.read_bytes()
    pos, out = 0, []
    while pos < len(data):
        cut = data.index(b"Binary:\n", pos)
        lines = data[pos:cut].decode().splitlines()
        nvar = int(next(ln for ln in lines if ln.startswith("No. Variables")).split(":")[1])
        npts = int(next(ln for ln in lines if ln.startswith("No. Points")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [ln.split()[1] for ln in lines[first:first + nvar]]
        size = 8 * nvar * npts
        arr = np.frombuffer(data[cut + 8:cut + 8 + size], dtype=np.float64).reshape(npts, nvar)
        out.append({n: arr[:, j].copy() for j, n in enumerate(names)})
        pos = cut + 8 + size
    return out


def first_crossing(t: np.ndarray, y: np.ndarray, level: float, t_from: float, rising: bool = True) -> float:
    """Time (s) of the first crossing of `level` by y after t_from (upward, or downward when not rising), linear
    between the two samples around it; NaN when there is none."""
    s = y - level if rising else level - y
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) & (t[1:] > t_from))[0]
    if not idx.size:
        return math.nan
    i = int(idx[0])
    return float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


def conversion(plot: dict, vdd: float) -> tuple[float, float, float, float]:
    """One conversion's (input V, count, ramp start s, CMP edge s): the ramp starts where RST falls through VDD/2;
    the count is (CMP's first rise through VDD/2 after it - the start) / 20 ns (real-valued); -inf when CMP is
    already high at the start (the input below the ramp's start plus the threshold: code 0), +inf with no edge."""
    t = plot["time"]
    t0 = first_crossing(t, plot["v(rst)"], vdd / 2, 0.0, rising=False)
    vin = float(np.interp(t0, t, plot["v(in)"]))
    if np.interp(t0, t, plot["v(cmp)"]) > vdd / 2:
        return vin, -math.inf, t0, math.nan
    te = first_crossing(t, plot["v(cmp)"], vdd / 2, t0)
    return vin, (te - t0) / T_CLK_S if math.isfinite(te) else math.inf, t0, te


def to_codes(counts: np.ndarray) -> np.ndarray:
    """The 8-bit code of real-valued counts: whole clock periods counted, 0 below the start, 255 at most."""
    return np.floor(np.clip(np.nan_to_num(counts, posinf=1e9, neginf=-1.0), 0.0, 255.5)).astype(int)


# ---------------------------------------------------------------------------------------------------------------
# the code test (slope_adc_codes) and the whole frames (slope_adc_frames)
# ---------------------------------------------------------------------------------------------------------------
LIN_CODES = tuple(12.5 + 15 * j for j in range(17)) + (254.5,)  # the deck's linearity set beyond the bottom patch
FIT_CODES = (1.5,) + LIN_CODES  # evenly spread over codes 1-254: the best fit's inputs


def _is_centre(x: np.ndarray, of=None) -> np.ndarray:
    """Inputs (in LSB above VREFN) at a code centre (k + 0.5) within 0.01 LSB; among `of` when given."""
    near = np.abs(x - (np.floor(x) + 0.5)) < 0.01
    if of is not None:
        near &= np.array([any(abs(v - c) < 0.01 for c in of) for v in x])
    return near


def transitions(x: np.ndarray, c: np.ndarray, top: int = 12) -> dict[int, float]:
    """Input (LSB above VREFN) at which the count first reaches k, for k = 1 .. top, over inputs x (ascending) with
    counts c: linear between two conversions; where the count jumps from code 0's -inf (CMP high at the start) to
    k or more, the midpoint of the two inputs."""
    out = {}
    for k in range(1, top + 1):
        up = np.nonzero((c[1:] >= k) & ~(c[:-1] >= k))[0]
        if not up.size:
            continue
        j = int(up[0])
        if not math.isfinite(c[j]):
            out[k] = 0.5 * (x[j] + x[j + 1])
        else:
            out[k] = float(x[j] + (k - c[j]) * (x[j + 1] - x[j]) / (c[j + 1] - c[j]))
    return out


@functools.lru_cache(maxsize=None)
def code_test(corner: str) -> dict:
    """This file's code-test figures at a corner from slope_adc_codes: offset (LSB), gain error (%), best-fit line
    (a counts + b counts/LSB), the endpoint line's slope, |INL| (LSB) per code centre, the bottom patch's transitions
    and code widths (LSB of the endpoint line), code errors and non-monotonic pairs (counts)."""
    vdd = vdd_of(corner)
    run = _deck("slope_adc_codes.spice", corner)
    lin = [conversion(p, vdd) for p in read_plots(run.folder / "lin.raw")]
    bot = [conversion(p, vdd) for p in read_plots(run.folder / "bottom.raw")]
    assert len(lin) == len(LIN_CODES) + 1 and len(bot) == 69, (len(lin), len(bot))
    xl = np.array([(v - VREFN_V) / LSB_V for v, *_ in lin])
    cl = np.array([c for _, c, *_ in lin])
    xb = np.array([(v - VREFN_V) / LSB_V for v, *_ in bot])
    cb = np.array([c for _, c, *_ in bot])
    assert np.all(np.diff(xb) > 0), "the bottom patch's inputs are not ascending"
    x_all, c_all = np.r_[xb, xl], np.r_[cb, cl]
    # code centres 1.5 .. 254.5 (codes 1-254): INL over all of them, the best fit over the evenly spread ones
    cen = _is_centre(x_all) & (x_all > 1) & (x_all < 255)
    assert np.all(np.isfinite(c_all[cen])), f"a conversion in codes 1-254 without a count at {corner}"
    o = np.argsort(x_all[cen])
    xc, cc = x_all[cen][o], c_all[cen][o]
    fit = _is_centre(xc, FIT_CODES)
    assert fit.sum() == len(FIT_CODES), fit.sum()
    b, a = np.polyfit(xc[fit], cc[fit], 1)
    end_slope = (cc[-1] - cc[0]) / (xc[-1] - xc[0])
    inl = (cc - (cc[0] + end_slope * (xc - xc[0]))) / end_slope
    tr = transitions(xb, cb)
    widths = {k: (tr[k + 1] - tr[k]) * end_slope for k in sorted(tr) if k + 1 in tr}
    errors = int(np.sum(np.abs(to_codes(c_all) - to_codes(a + b * x_all)) > 1))
    return {"offset_LSB": float(a), "gain_error_pct": float((b - 1) * 100), "a": float(a), "b": float(b),
            "end_slope": float(end_slope), "x_centres": xc, "inl": inl, "inl_max_LSB": float(np.max(np.abs(inl))),
            "transitions": tr, "widths": widths, "code_errors": errors,
            "non_monotonic": int(np.sum(np.diff(cc) <= 0)), "x_all": x_all, "c_all": c_all,
            "input_range_V": 256 * LSB_V / b}


@functools.lru_cache(maxsize=None)
def frames(corner: str) -> dict:
    """This file's whole-frame figures at a corner from slope_adc_frames: the supply current averaged over the 16
    frames (A), the reset's end (s), the 0.75 V conversion's CMP edge from the frame's start (s), and the unloaded
    ramp's rise in each of the 256 clock periods after its start (V)."""
    vdd = vdd_of(corner)
    run = _deck("slope_adc_frames.spice", corner)
    fr = read_plots(run.folder / "frames.raw")
    assert len(fr) == 16
    i_avg = [-np.trapezoid(p["i(vdd)"], p["time"]) / (p["time"][-1] - p["time"][0]) for p in fr]
    t_rst = [first_crossing(p["time"], p["v(rst)"], vdd / 2, 0.0, rising=False) for p in fr]
    (full,) = read_plots(run.folder / "fullscale.raw")
    v_full, count_full, _, t_edge = conversion(full, vdd)
    (ramp,) = read_plots(run.folder / "ramp.raw")
    t0 = first_crossing(ramp["time"], ramp["v(rst)"], vdd / 2, 0.0, rising=False)
    t_clk = t0 + np.arange(257) * T_CLK_S
    assert ramp["time"][-1] > t_clk[-1]
    assert np.interp(t_clk[-1], ramp["time"], ramp["v(cmp)"]) < vdd / 2, "CMP rose within the ramp frame's 256 periods"
    rise = np.diff(np.interp(t_clk, ramp["time"], ramp["v(xa.ramp)"]))
    return {"i_vdd_A": float(np.mean(i_avg)), "t_reset_end_s": float(np.mean(t_rst)), "v_full_V": v_full,
            "t_full_edge_s": t_edge, "count_full": count_full, "ramp_rise_V": rise}


def bottom_codes(ct: dict) -> list[int]:
    """The codes whose width the bottom patch resolves (both transitions inside it)."""
    return sorted(ct["widths"])


def dnl_figures(ct: dict, fr: dict) -> dict:
    """|DNL| (LSB) per code over codes 1-254: the bottom patch's code widths (codes 1 .. K) and above them the
    ramp's rise in the code's clock period against its mean over codes 1-254; and the missing codes (width <= 0)."""
    k_top = max(bottom_codes(ct))
    assert min(bottom_codes(ct)) == 1, f"code 1's width not resolved: transitions {ct['transitions']}"
    rise = fr["ramp_rise_V"]
    ramp_dnl = rise[1:255] / rise[1:255].mean() - 1  # codes 1..254
    per_code = {k: ct["widths"][k] - 1 for k in bottom_codes(ct)}
    per_code.update({k: float(ramp_dnl[k - 1]) for k in range(k_top + 1, 255)})
    missing = sum(1 for k in bottom_codes(ct) if ct["widths"][k] <= 0) + int(np.sum(rise[k_top + 1:255] <= 0)) \
        + ct["non_monotonic"]
    worst = max(per_code, key=lambda k: abs(per_code[k]))
    return {"dnl_max_LSB": abs(per_code[worst]), "worst_code": worst, "per_code": per_code, "missing_codes": missing,
            "ramp_dnl_max_LSB": float(np.max(np.abs(ramp_dnl[k_top:]))),
            "dnl_above_code_2": max(abs(v) for k, v in per_code.items() if k > 2)}


@pytest.mark.parametrize("view,corner,rows", _cases("codes"))
def test_code_rows(view, corner, rows):
    ct = code_test(corner)
    for row in rows:
        k = kit(row, corner, view, _CODE_ROWS)
        if row == "inl":
            at = ct["x_centres"][np.argmax(np.abs(ct["inl"]))]
            check(row, corner, ct["inl_max_LSB"], k, f"largest at code {at:.1f}",
                  smallest=float(np.min(np.abs(ct["inl"][1:-1]))))  # the endpoints' INL is 0 by construction
        elif row in ("offset", "gain_error", "input_range"):
            key = {"offset": "offset_LSB", "gain_error": "gain_error_pct", "input_range": "input_range_V"}[row]
            check(row, corner, ct[key], k)
        elif row == "conversion_time":
            fr = frames(corner)
            fitted = fr["t_reset_end_s"] + (ct["a"] + 256 * ct["b"]) * T_CLK_S
            # the 0.75 V conversion read directly: the same figure within one count (INL at the top, ~0.1 count)
            assert abs(fr["t_full_edge_s"] - fitted) < T_CLK_S, (fr["t_full_edge_s"], fitted)
            check(row, corner, fitted, k, f"read directly from a 0.75 V frame: {fr['t_full_edge_s']:.5g} s")
        elif row == "code_errors":
            check_equal(row, corner, float(ct["code_errors"]), k,
                        f"{len(ct['c_all'])} conversions against this file's best-fit line",
                        {"one counted code error": k + 1})
        elif row == "missing_codes":
            d = dnl_figures(ct, frames(corner))
            check_equal(row, corner, float(d["missing_codes"]), k,
                        f"code widths 1-{max(bottom_codes(ct))} from the bottom patch (narrowest "
                        f"{min(ct['widths'].values()):.3f} LSB), the ramp's steps above",
                        {"one missing code": k + 1})


@pytest.mark.parametrize("view,corner,rows", _cases("dnl"))
def test_dnl(view, corner, rows):
    """dnl: this file's largest |DNL| over codes 1-254 (module docstring: the kit's figure misses the bottom
    codes' widths and fails here)."""
    ct = code_test(corner)
    d = dnl_figures(ct, frames(corner))
    widths = ", ".join(f"{k}: {w:.3f}" for k, w in sorted(ct["widths"].items()))
    check("dnl", corner, d["dnl_max_LSB"], kit("dnl", corner, view, _CODE_ROWS + ("dnl",)),
          f"largest at code {d['worst_code']}; code widths (LSB) {widths}; the ramp's steps above code "
          f"{max(bottom_codes(ct))}: {d['ramp_dnl_max_LSB']:.4f}; above code 2: {d['dnl_above_code_2']:.3f}")


@pytest.mark.parametrize("view,corner,rows", _cases("supply"))
def test_supply_current(view, corner, rows):
    check("supply_current", corner, frames(corner)["i_vdd_A"], kit("supply_current", corner, view, _CODE_ROWS))


def test_code_counting_bites():
    """This file's counters catch what the kit's 0 stands for: a conversion two codes off the line is one code
    error; a code whose transitions coincide is one missing code; a ramp that stalls for a clock period is one
    missing code (planted in this file's typical figures)."""
    ct = dict(code_test(TT))
    fr = dict(frames(TT))
    assert ct["code_errors"] == 0 and dnl_figures(ct, fr)["missing_codes"] == 0
    x, c = ct["x_all"], ct["c_all"].copy()
    j = int(np.argmin(np.abs(x - 127.5)))
    c[j] += 2.0
    assert int(np.sum(np.abs(to_codes(c) - to_codes(ct["a"] + ct["b"] * x)) > 1)) == 1
    w = dict(ct["widths"])
    w[3] = 0.0
    assert dnl_figures({**ct, "widths": w}, fr)["missing_codes"] == 1
    rise = fr["ramp_rise_V"].copy()
    rise[100] = 0.0
    assert dnl_figures(ct, {**fr, "ramp_rise_V": rise})["missing_codes"] == 1


# ---------------------------------------------------------------------------------------------------------------
# Monte Carlo: the kit's draws
# ---------------------------------------------------------------------------------------------------------------
def mc_figures(path: Path, vdd: float) -> tuple[np.ndarray, np.ndarray]:
    """Per run: the threshold (V: the ramp's least-squares line over the 200 ns before CMP's edge, at the edge, minus
    the input) and the ramp gain (%: the design slope, 1 LSB per clock period, over the ramp's least-squares slope
    between 0.28 and 0.46 V before CMP's edge, minus 1)."""
    th, gain = [], []
    for p in read_plots(path):
        t, ramp = p["time"], p["v(xa.ramp)"]
        t0 = first_crossing(t, p["v(rst)"], vdd / 2, 0.0, rising=False)
        te = first_crossing(t, p["v(cmp)"], vdd / 2, t0)
        m = (t > te - 200e-9) & (t < te - 20e-9)
        k, q = np.polyfit(t[m], ramp[m], 1)
        th.append(k * te + q - float(np.interp(te, t, p["v(in)"])))
        m = (ramp > 0.28) & (ramp < 0.46) & (t > t0) & (t < te - 50e-9)
        slope, _ = np.polyfit(t[m], ramp[m], 1)
        gain.append((LSB_V / T_CLK_S / slope - 1) * 100)
    return np.array(th), np.array(gain)


def reject_shifted_seed(row: str, corner: str, mine: float, next_run: float) -> None:
    """Planted seed fault: the kit's runs shifted by one seed (its run k + 1 against this run k); rejected unless the
    two draws happen to lie within the tolerance of each other (recorded as such)."""
    rel, abs_ = TOL[row]
    if agree(mine, next_run, rel, abs_):
        RECORD.append({"row": row, "view": SCH, "corner": corner, "planted": "seed shifted", "value": next_run,
                       "independent": mine, "rejected": None, "note": "neighbouring draws within the tolerance"})
        return
    reject(row, corner, mine, next_run, "seed shifted")


@pytest.mark.parametrize("view,corner,rows", _cases("mc"))
def test_monte_carlo(view, corner, rows):
    """threshold_mc, ramp_gain_mc on the kit's 20 draws at the corner: run by run, then the worst (largest and
    smallest) and sigma; the kit's runs shifted by one seed are rejected."""
    spec = load_block(BLOCK)
    seeds = {r: chunk_seed(int(spec.row(r).montecarlo["seed"]), BLOCK, spec.row(r).bench, corner) for r in rows}
    assert len(set(seeds.values())) == 1, f"the rows draw different seeds, one run cannot serve both: {seeds}"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = run_mc_deck("slope_adc_mc.spice", BLOCK, rows[0], corner, view, MC_RUNS_CI)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    TIMES.append(("slope_adc_mc.spice", corner, view,
                  (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)))
    th, gain = mc_figures(run.folder / "mc.raw", vdd_of(corner))
    for row, mine in (("threshold_mc", th), ("ramp_gain_mc", gain)):
        rr = LEDGER.kit_rows((row,), corner, view, MC_RUNS_CI)[row]
        assert not rr.errors, f"kit {row} at {corner}: {rr.errors}"
        theirs = np.array(rr.mc_values[corner], dtype=float)
        assert len(mine) == len(theirs) == MC_RUNS_CI, (len(mine), len(theirs))
        assert len(set(np.round(mine, 9))) == MC_RUNS_CI, f"{row}: runs drew the same sample: {mine}"
        for k in range(MC_RUNS_CI):
            check(row, corner, float(mine[k]), float(theirs[k]), f"run {k}")
            if k + 1 < MC_RUNS_CI:
                reject_shifted_seed(row, corner, float(mine[k]), float(theirs[k + 1]))
        # every run repeated: the extremes and the spread; the smallest reported for the largest is rejected
        check(row, corner, float(mine.max()), float(theirs.max()), "largest of the runs", smallest=float(mine.min()))
        check(row, corner, float(mine.min()), float(theirs.min()), "smallest of the runs")
        check(row, corner, float(mine.std(ddof=1)), float(theirs.std(ddof=1)), "sigma of the runs")


# ---------------------------------------------------------------------------------------------------------------
# source resistance behind esd_in_1v8: the leakage the pad draws
# ---------------------------------------------------------------------------------------------------------------
def leak_errors(run, b: float, levels: list[float], r_grid: list[float]) -> np.ndarray:
    """Count error (counts) at each source resistance (rows) and level (columns): the pad's DC leakage I at the
    level (interpolated on the deck's 11 operating points, A) through R, less what the pad's own move returns
    (g = dI/dV: I R / (1 + g R)), at this file's fitted slope b (counts per LSB), against R = the grid's first."""
    f = run.figures
    v = np.array([f[f"v_pad_{k}"] for k in range(11)])
    i = np.array([f[f"i_pad_{k}"] for k in range(11)])
    assert np.all(np.diff(v) > 0) and np.all(i > 0), f"the pad does not draw leakage at every level: {i}"
    g = np.gradient(i, v)
    il, gl = np.interp(levels, v, i), np.interp(levels, v, g)
    dv = np.array([[il[j] * r / (1 + gl[j] * r) for j in range(len(levels))] for r in r_grid])
    return np.abs(dv - dv[0]) * b / LSB_V


def sweep_rules(errs: np.ndarray, r_grid: list[float]) -> tuple[float, float]:
    """The rows' rules on this file's errors: the largest R of the grid up to which no level moves 0.5 count or more
    (ohm), and the R at which the largest error reaches 0.5 count, interpolated on log R between the grid's points
    around it (ohm)."""
    worst = errs.max(axis=1)
    r_max = r_grid[0]
    for r, e in zip(r_grid, worst):
        if e >= 0.5:
            break
        r_max = r
    k = int(np.nonzero(worst >= 0.5)[0][0])
    assert k > 0, "0.5 count exceeded at the grid's first resistance"
    f = (0.5 - worst[k - 1]) / (worst[k] - worst[k - 1])
    return r_max, float(np.exp(np.log(r_grid[k - 1]) + f * (np.log(r_grid[k]) - np.log(r_grid[k - 1]))))


def _esd_view(rows: tuple[str, ...]) -> str:
    """The view of esd_in_1v8 in front of the ADC in the rows' bench (its `esd_view` parameter)."""
    spec = load_block(BLOCK)
    return spec.benches[spec.row(rows[0]).bench].params["esd_view"]


@pytest.mark.parametrize("view,corner,rows", [pytest.param(v, c, rows, id=f"{v}-{c}-esd_{_esd_view(rows)}")
                                              for k, v, c, rows in CASES if k == "rsrc"])
def test_source_resistance(view, corner, rows):
    spec = load_block(BLOCK)
    bench = spec.benches[spec.row(rows[0]).bench]
    esd_view = _esd_view(rows)
    levels, r_grid = list(bench.params["levels_V"]), [float(r) for r in bench.params["r_src_ohm"]]
    run = _deck("slope_adc_leak.spice", corner, f".include {neighbour_netlist('esd_in_1v8', esd_view)}", tag=esd_view)
    b = code_test(corner)["b"]
    errs = leak_errors(run, b, levels, r_grid)
    r_max, r_half = sweep_rules(errs, r_grid)
    # the leakage is first order in R: I R in LSB, 0.5 LSB reached at this R (the rule's log interpolation sits
    # below it: the error is linear in R, not in log R)
    r_linear = 0.5 / errs.max(axis=1)[-1] * r_grid[-1]
    note = f"esd_in_1v8 {esd_view}: leakage {run.figures['i_pad_5'] * 1e9:.3f} nA at 0.5 V; 0.5 count at " \
           f"{r_linear / 1e3:.0f} kohm (linear)"
    for row in rows:
        k = kit(row, corner, view, rows)
        if row.startswith("r_src_max"):
            check_equal(row, corner, r_max, k, note + f"; errors {np.round(errs.max(axis=1), 3).tolist()}",
                        {"x2": 2 * k, "min for max": r_grid[0]})
        elif row.startswith("r_src_half"):
            check(row, corner, r_half, k, note)
        else:
            r = {"err_100k_protected": 100e3, "err_1M_protected": 1e6}[row]
            e = errs[r_grid.index(r)]
            check(row, corner, float(e.max()), k, note + f"; per level {np.round(e, 4).tolist()}",
                  smallest=float(e.min()))


# ---------------------------------------------------------------------------------------------------------------
# coverage
# ---------------------------------------------------------------------------------------------------------------
COVERED = {**{r: "test_code_rows" for r in _CODE_ROWS}, "dnl": "test_dnl", "supply_current": "test_supply_current",
           **{r: "test_monte_carlo" for r in _MC}, **{r: "test_source_resistance" for r in _RSRC + _RSRC_EXT}}


def test_every_row_with_a_bench_is_covered():
    """Every row of the spec with a bench has a check here on the schematic view, at corners the row is measured
    at, with a tolerance or an equality rule."""
    problems = coverage_problems(BLOCK, COVERED, CASES, globals(), lambda row: row in TOL or row in EQUAL,
                                 views=("schematic",))
    assert not problems, problems


def test_cases_are_ci_corners():
    """Each check runs where CI's short form measures the row (its figure is CI's, from the cache)."""
    out = outside_ci_corners(BLOCK, SCH, CASES)
    assert not out, f"checked where CI does not run the row: {out}"
