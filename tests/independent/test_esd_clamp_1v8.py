"""Independent checks of every reported row of esd_clamp_1v8 (issue 22 §1).

Each row of specs/esd_clamp_1v8.yaml with a bench is re-measured by a plain ngspice deck of
tests/independent/decks/clamp_1v8_*.spice (its own stimulus, its own ammeter, its own reading of the waveform, here
in Python) and compared with the kit's figure for the same row, corner and view (tests.faultcheck.measure). The kit's
benches were read only for WHAT they measure (definition, instant, amplitude); every deck says HOW it differs.

Corners. Every check runs on both views at two corners (CASES below), chosen among the corners CI's short form
already runs for that row and view (src/nazap/short_form.py: `extreme`, or the COSTLY corners), so the kit's figure
is the one CI computes anyway (the runner's cache shares it). Where the short form runs a row at a single corner on
the extracted view (the fire rows: ff/125 °C/1.98 V; the trigger rows: typical), the check runs there alone; where it
runs the release rows on the extracted view at ss and ff 125 °C/1.98 V only (no typical), the check runs at those
two. Each CASES entry says why its extreme corner.

Monte Carlo rows (leakage_mc, leakage_mc_global, release_mc, release_mc_global): the method of the matching corner
check applied to the kit's own draws. ngspice draws a sample from its seed (`setseed`, then `mc_source` re-reads the
netlist), and the kit's run k at a corner uses the seed nazap.bench.chunk_seed(seed, block, bench, corner) + k; the
deck repeats runs 0..n-1 with those seeds and each run is compared with the kit's run of the same index: a
seed-handling fault (every run alike, runs shifted, a section without mismatch) shows as a run that disagrees.

Tolerances (TOL below, with the expected difference argued per row) are tight enough to catch a factor of 2, a
swapped edge, a swapped sign and a minimum reported for a maximum, unless a comment says why a fault cannot show at
that row (e.g. a ratio that is flat over its window, or a worst case chosen among ties).
"""
from __future__ import annotations

import math
import re
import time
from pathlib import Path

import numpy as np
import pytest

from nazap import pdk
from nazap.bench import dut_netlist
from nazap.blocks import load_block
from nazap.corners import by_name, corner_set
from tests.conftest import needs_ngspice, needs_pdk
from tests.independent.harness import Ledger, agree, assert_agree, cases, coverage_problems, run_deck
from tests.independent.harness import run_mc_deck as harness_mc_deck

pytestmark = [needs_ngspice, needs_pdk]

BLOCK = "esd_clamp_1v8"
SCH, EXT = "schematic", "extracted"
TT = "tt_27C_nom"
MC_RUNS_CI = 20  # the kit's Monte Carlo figures are taken from CI's short form (--mc-runs 20): its cache


# ---------------------------------------------------------------------------------------------------------------
# Which check runs where: (check, view, corner, rows). The extreme corner of each, argued.
# ---------------------------------------------------------------------------------------------------------------
_RC = ("rc_constant", "timer_rc_constant")
_TURN_ON = ("turn_on_time", "turn_on_peak", "hold_voltage", "hold_gate")
_TLP = ("clamped_voltage", "tlp_voltage")
_OVERSHOOT = ("overshoot_3v0_current", "overshoot_3v0_droop", "overshoot_3v0_release", "overshoot_3v6_current",
              "overshoot_3v6_droop", "overshoot_3v6_release")
_TRIGGER = ("overshoot_trigger_V", "overshoot_trigger_edge")
_PU_SLOW = ("power_up_10us", "power_up_1ms")
_PU_RELEASE = ("power_up_release", "power_up_release_ramp")
_GLITCH = ("glitch_fire_current", "glitch_release", "glitch_release_worst_V")
_POWERED = ("powered_hbm_current", "powered_hbm_release", "powered_hbm_peak", "powered_pulse_current",
            "powered_pulse_release")

CASES: list[tuple[str, str, str, tuple[str, ...]]] = [
    # RC constants: by hand at all five `extreme` corners (no simulation: the kit's figures are CI's); the step
    # response at ff/125 °C/1.98 V, where the resistor's TC moves tau most (-22 % from 25 °C): a missing TC shows.
    *[("rc_hand", v, c.name, _RC) for v in (SCH, EXT) for c in corner_set("extreme")],
    *[("rc_step", v, c, _RC) for v in (SCH, EXT) for c in (TT, "ff_125C_high")],
    # turn-on (unpowered; the bench depends on section and temperature): ss/-40 °C, where the peak is highest on both
    # views (1.46 / 1.58 V against 1.32 / 1.44 V typical) and VDD settles from an overshoot inside the 6 ns rise
    # (t_on 1.5 ns against 4.1 ns): the band-crossing logic is tested on another shape.
    *[("turn_on", v, c, _TURN_ON) for v in (SCH, EXT) for c in (TT, "ss_m40C_low")],
    # TLP: the corner where the clamped voltage is highest on each view (schematic ss/-40 °C 2.71 V, the 0.25 ns
    # pad spike; extracted ff/125 °C 2.70 V, the end of the 6 ns rise)
    ("tlp", SCH, TT, _TLP), ("tlp", SCH, "ss_m40C_low", _TLP),
    ("tlp", EXT, TT, _TLP), ("tlp", EXT, "ff_125C_high", _TLP),
    # overshoots: ss/-40 °C/1.62 V, where 3.0 V is nearest the trigger threshold (3.02 V: the "does not fire"
    # figure is tested at its edge), the 3.6 V current highest (2.64 / 2.42 A) and the release current negative
    # (the clamp's internal capacitances still give charge back 10 us after): a sign test
    *[("overshoot", v, c, _OVERSHOOT) for v in (SCH, EXT) for c in (TT, "ss_m40C_low")],
    # trigger thresholds: schematic at ss/-40 °C/1.62 V (the lowest amplitude threshold, 3.02 V); on the extracted
    # view at typical (one of CI's three corners there, short_form _CLAMP_EXT: reported rows, 50-90 CPU s a corner)
    ("trigger", SCH, TT, _TRIGGER), ("trigger", SCH, "ss_m40C_low", _TRIGGER), ("trigger", EXT, TT, _TRIGGER),
    # power-up: ff/125 °C/1.98 V, where the 10 us and 1 ms peaks (leakage and fast devices), the fire current and
    # the release current (the leakage floor) are all largest in the extreme set; on the extracted view the fire
    # rows are checked at ff/125 °C and the release rows at ss and ff 125 °C (among CI's corners there: short_form
    # _CLAMP_EXT, _CLAMP_RELEASE_EXT)
    ("power_up", SCH, TT, _PU_SLOW + ("power_up_fire_current",) + _PU_RELEASE),
    ("power_up", SCH, "ff_125C_high", _PU_SLOW + ("power_up_fire_current",) + _PU_RELEASE),
    ("power_up", EXT, TT, _PU_SLOW),
    ("power_up", EXT, "ff_125C_high", _PU_SLOW + ("power_up_fire_current",) + _PU_RELEASE),
    ("power_up", EXT, "ss_125C_high", _PU_RELEASE),
    ("fire_ramp", SCH, TT, ("power_up_fire_ramp",)), ("fire_ramp", SCH, "ff_125C_high", ("power_up_fire_ramp",)),
    ("fire_ramp", EXT, "ff_125C_high", ("power_up_fire_ramp",)),
    # powered events: ss/125 °C/1.98 V, where rev B stayed latched (issue 20: a hold that outlives its cause shows
    # there); on the extracted view CI runs them at ss and ff 125 °C/1.98 V only
    ("glitch", SCH, TT, _GLITCH), ("glitch", SCH, "ss_125C_high", _GLITCH),
    ("glitch", EXT, "ss_125C_high", _GLITCH), ("glitch", EXT, "ff_125C_high", _GLITCH),
    ("powered", SCH, TT, _POWERED), ("powered", SCH, "ss_125C_high", _POWERED),
    ("powered", EXT, "ss_125C_high", _POWERED), ("powered", EXT, "ff_125C_high", _POWERED),
    # leakage: ff/125 °C/1.98 V, the leakage-worst corner of the extreme set (2.9e-7 A against 6.7e-10 typical)
    *[("leakage", v, c, ("leakage",)) for v in (SCH, EXT) for c in (TT, "ff_125C_high")],
    # Monte Carlo: one corner each (the brief's "one corner, a small run count"): the corner of the row's own set
    # nearest its limit (leakage_mc: ff/125 °C, leakage_mc_global: tt/125 °C/1.98 V, release_mc: ss/125 °C,
    # release_mc_global: its only corner, tt/125 °C/1.98 V)
    *[("leakage_mc", v, "ff_125C_high", ("leakage_mc",)) for v in (SCH, EXT)],
    *[("leakage_mc", v, "tt_125C_high", ("leakage_mc_global",)) for v in (SCH, EXT)],
    *[("release_mc", v, "ss_125C_high", ("release_mc",)) for v in (SCH, EXT)],
    *[("release_mc", v, "tt_125C_high", ("release_mc_global",)) for v in (SCH, EXT)],
]


def _cases(check: str) -> list:
    return cases(CASES, check)


# ---------------------------------------------------------------------------------------------------------------
# Tolerances: (rel, abs) per row, and the expected difference of the independent method
# ---------------------------------------------------------------------------------------------------------------
TOL: dict = {  # row, or (row, view) where the views differ
    # step response against the AC -3 dB point: one pole, the same tau (seen: < 0.3 %). A missing resistor TC is
    # -22 % at 125 °C; the detector for the timer a factor 4.7.
    "rc_constant": (0.03, 0.0), "timer_rc_constant": (0.03, 0.0),
    # by hand against the AC figure: the gates counted as Cox W L (an off pfet's is less) put the hand figure
    # above, seen +0.6 % (detector) and +2.6..+3.4 % (timer, whose gate load is 7 % of its MIM); 5 % still catches
    # a missing TC (-17 % at -40 °C, -22 % at 125 °C), a missing R/C corner (hh: +25 %) and a schematic figure
    # reported for the extracted one (-6 % detector, -9 % timer)
    "rc_constant_hand": (0.05, 0.0), "timer_rc_constant_hand": (0.05, 0.0),
    # Norton equivalent of the kit's generator: the same circuit, another integration method (trapezoidal) and
    # step; seen < 1 % on t_on (the band crossing read between time points), < 0.2 % on the peak. Planted in
    # test_turn_on: the band logic on the falling edge (0.6-1.1 ns) and the pulse's lowest VDD for its peak.
    "turn_on_time": (0.05, 0.0), "turn_on_peak": (0.02, 0.0), "hold_voltage": (0.01, 0.0),
    # gate / VDD is flat at 1.000 over the hold window (gate driven to VDD): a min reported for the max cannot
    # show here, a gate that drops out (< 0.99) does.
    "hold_gate": (0.0, 0.01),
    # 500 ohm TLP source against the ideal current: 1.33 A on the plateau within 0.03 %; at the 0.25 ns pad spike
    # (schematic; ~50 mA flowing then) up to 10 % less current: the spike reads ~2 % lower (seen 2.2 % at tt). The
    # quasi-static voltage is 14-22 % below the clamped one on the schematic: caught by 4 %. On the extracted view
    # the peak is the end of the 6 ns rise (1.33 A from both sources) and only 1.5 % above the plateau: 1 % there.
    "clamped_voltage": (0.04, 0.0), ("clamped_voltage", EXT): (0.01, 0.0), "tlp_voltage": (0.01, 0.0),
    # stiff-rail overshoots: the same event (a series step source), VSS-pin ammeter; seen < 0.5 % on the currents.
    # The 3.0 V current (~1 mA, no trigger) against the 3.6 V one (~2.5 A) is three decades apart.
    "overshoot_3v0_current": (0.03, 0.0), "overshoot_3v6_current": (0.03, 0.0),
    # the droop 10 us after is below the solver's voltage tolerance (vntol 1 uV) in both: ~0. 1 mV catches a read
    # during the overshoot (-1.2 / -1.8 V), VDD for the droop, and stays 20x inside the 20 mV limit.
    "overshoot_3v0_droop": (0.0, 1e-3), "overshoot_3v6_droop": (0.0, 1e-3),
    # currents 10 us after (0.2-300 nA, of either sign at -40 °C): seen < 0.5 %; 30 pA floor for the solver's
    # current tolerance at sub-nA figures (a sign flip of a -0.24 nA figure is 0.48 nA off)
    "overshoot_3v0_release": (0.10, 3e-11), "overshoot_3v6_release": (0.10, 3e-11),
    # staircase (20 mV steps, first firing step: <= 20 mV above the threshold) against the kit's bisection (its
    # value <= 12.5 mV above): within 20 mV of each other
    "overshoot_trigger_V": (0.0, 0.03),
    # staircase of edges 5 % apart (first firing edge: <= 5 % below the boundary) against the kit's bisection
    # (<= 3.6 % below): within 5 %
    "overshoot_trigger_edge": (0.06, 0.0),
    # own ramps; the 10 us peak read on a 20 ns step (the kit: 5 ns): seen within 1 %. The kit's power-up benches
    # keep gmin 1e-12 (+13 pA schematic, +0.44 nA extracted at DC): up to 1 % of the 1 ms figure.
    "power_up_10us": (0.05, 0.0), "power_up_1ms": (0.05, 0.0), "power_up_fire_current": (0.03, 0.0),
    # current 20 us after the ramp: gmin 1e-15 here, 1e-12 (ngspice's default) in the kit's power-up release bench:
    # +13 pA on the schematic (1.5 % at typical), +0.48 nA on the extracted view (0.5 % at 125 °C, where CI runs it
    # there; ~66 % of the typical figure, where it does not: a finding, reported); 30 pA floor for the schematic's
    "power_up_release": (0.05, 3e-11),
    # false-position crossing of 1 mA (bracket < 1 %) against the kit's bisection (its value <= 0.9 % below)
    "power_up_fire_ramp": (0.03, 0.0),
    # glitches in one transient, each from the state its predecessor left 10 us after (released): the 200 ns
    # figures seen within 0.5 % of the kit's fresh starts, the 10 ns ones within 2 %
    "glitch_fire_current": (0.03, 0.0), "glitch_release": (0.05, 3e-11),
    # physical HBM network (+2.8 % current amplitude), reltol 1e-3 and trtol 20 for it: seen within 1.3 % (the
    # clamp relaxation-oscillates through the discharge: its peak is sampled differently by the two runs)
    "powered_hbm_current": (0.05, 0.0), "powered_hbm_release": (0.05, 3e-11),
    # VDD's highest point during the HBM (the oscillation's spikes): the same physical network against the kit's
    # ideal current, 3 %: a factor of 2, the supply (min) reported for the peak or the sign would fail
    "powered_hbm_peak": (0.03, 0.0),
    # Norton equivalent of the kit's pulse: seen < 0.2 %
    "powered_pulse_current": (0.03, 0.0), "powered_pulse_release": (0.05, 3e-11),
    # leakage: operating point without the kit's nodeset, and the end of a slow transient: seen < 0.05 %
    "leakage": (0.02, 0.0),
    # Monte Carlo, run by run on the same draw: seen < 0.01 %; neighbouring runs differ by 0.2-15 % at these
    # corners, so the kit's runs shifted by one seed are planted (test_*_monte_carlo) and fail
    "leakage_mc": (0.001, 0.0), "leakage_mc_global": (0.001, 0.0),
    "release_mc": (0.001, 0.0), "release_mc_global": (0.001, 0.0),
}
# the worst-case choice rows (report only): the kit's choice must be a worst case by this file's figures within
# TIE (relative); where this file's worst beats every other candidate by more than TIE, it must be the kit's choice
TIE = {"power_up_release_ramp": 0.01, "glitch_release_worst_V": 0.001}


# ---------------------------------------------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------------------------------------------
LEDGER = Ledger(BLOCK)  # the kit's figures, every comparison and deck time: build/independent/
RECORD, TIMES = LEDGER.checks, LEDGER.times
_write_record = LEDGER.fixture()


_kit_rows = LEDGER.kit_rows


kit = LEDGER.kit


def tol(row: str, view: str) -> tuple[float, float]:
    return TOL.get((row, view), TOL[row])


def check(row: str, view: str, corner: str, independent: float, kit_value: float, note: str = "",
          tol_key: str | None = None) -> None:
    """The kit's figure within TOL of the independent one; and the same comparison rejects the kit's figure doubled,
    halved and with its sign flipped (wherever the figure is larger than the absolute tolerance: a droop of ~0 V
    has no sign to flip). tol_key: another TOL entry (a second method of the same row)."""
    rel, abs_ = tol(tol_key or row, view)
    RECORD.append({"row": row, "view": view, "corner": corner, "independent": independent, "kit": kit_value,
                   "rel": rel, "abs": abs_, "ok": agree(independent, kit_value, rel, abs_), "note": note})
    assert_agree(f"{BLOCK} {row} at {corner} ({view}){' ' + note if note else ''}", independent, kit_value, rel, abs_)
    if abs(kit_value) > 2 * abs_:
        for planted, what in ((2 * kit_value, "x2"), (0.5 * kit_value, "x0.5"), (-kit_value, "sign flip")):
            reject(row, view, corner, independent, planted, what, tol_key)


def reject(row: str, view: str, corner: str, independent: float, planted: float, what: str,
           tol_key: str | None = None) -> None:
    """A planted fault (the kit's figure as a faulty kit would report it) must fail the row's comparison."""
    rel, abs_ = tol(tol_key or row, view)
    RECORD.append({"row": row, "view": view, "corner": corner, "planted": what, "value": planted,
                   "independent": independent, "rejected": not agree(independent, planted, rel, abs_)})
    assert not agree(independent, planted, rel, abs_), (
        f"{BLOCK} {row} at {corner} ({view}): the planted fault '{what}' ({planted:g}) passes against "
        f"{independent:g} (tolerance {rel:.1%} or {abs_:g}): the check would not catch it")


def reject_min_for_max(row: str, view: str, corner: str, largest: float, smallest: float) -> None:
    """The smallest figure of a set reported for its largest: rejected, unless the set's figures lie within the
    row's tolerance of one another (then no comparison can tell them apart; recorded as such)."""
    rel, abs_ = tol(row, view)
    if agree(largest, smallest, rel, abs_):
        RECORD.append({"row": row, "view": view, "corner": corner, "planted": "min for max", "value": smallest,
                       "independent": largest, "rejected": None, "note": "the set lies within the tolerance"})
        return
    reject(row, view, corner, largest, smallest, "min for max")


def check_choice(row: str, view: str, corner: str, mine: dict, kit_choice: float) -> None:
    """A worst-case choice (the candidate with the largest figure): the kit's choice must be among this file's
    worst within TIE[row], and must be this file's worst where that is clear of the others by more than TIE."""
    tie = TIE[row]
    ranked = sorted(mine.items(), key=lambda kv: -kv[1])
    best, top = ranked[0]
    clear = len(ranked) < 2 or ranked[1][1] < top - tie * abs(top)
    matches = [k for k in mine if math.isclose(k, kit_choice, rel_tol=1e-6)]
    ok = bool(matches) and (mine[matches[0]] >= top - tie * abs(top)) and (not clear or matches[0] == best)
    RECORD.append({"row": row, "view": view, "corner": corner, "independent": best, "kit": kit_choice, "tie": tie,
                   "clear": clear, "candidates": {str(k): v for k, v in mine.items()}, "ok": ok})
    assert ok, (f"{BLOCK} {row} at {corner} ({view}): the kit chose {kit_choice:g}, this file's worst is {best:g} "
                f"({'clear' if clear else 'within ' + format(tie, '.1%') + ' of the next'}); candidates {mine}")


def deck(name: str, corner: str, view: str, extra: str = ""):
    t0 = time.perf_counter()
    run = run_deck(name, BLOCK, corner, view, extra)
    TIMES.append((name, corner, view, time.perf_counter() - t0))
    return run


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """An ngspice binary raw file (real, one plot) as {vector name: values}."""
    data = path.read_bytes()
    cut = data.index(b"Binary:\n")
    lines = data[:cut].decode().splitlines()
    nvar = int(next(ln for ln in lines if ln.startswith("No. Variables")).split(":")[1])
    npts = int(next(ln for ln in lines if ln.startswith("No. Points")).split(":")[1])
    first = lines.index("Variables:") + 1
    names = [ln.split()[1] for ln in lines[first:first + nvar]]
    arr = np.frombuffer(data[cut + 8:cut + 8 + 8 * nvar * npts], dtype=np.float64).reshape(npts, nvar)
    return {n: arr[:, j].copy() for j, n in enumerate(names)}


def at(t: np.ndarray, y: np.ndarray, when: float) -> float:
    assert t[0] <= when <= t[-1], f"{when:g} s outside the run (0..{t[-1]:g} s)"
    return float(np.interp(when, t, y))


def peak(t: np.ndarray, y: np.ndarray, lo: float, hi: float) -> float:
    """Largest sample in [lo, hi]."""
    idx = np.nonzero((t >= lo) & (t <= hi))[0]
    assert idx.size, f"no time point in [{lo:g}, {hi:g}] s"
    return float(y[idx].max())


def vdd_of(corner: str) -> float:
    return by_name(corner).vdd_V(load_block(BLOCK).vdd_nominal_V)


# ---------------------------------------------------------------------------------------------------------------
# RC constants by hand: R and C from the design (or extracted) netlist and the PDK's parameters of the corner
# ---------------------------------------------------------------------------------------------------------------
COX_F_PER_UM2 = 8.3e-15  # thin (1.8 V) gate oxide, ~4.15 nm: eps_ox / t_ox


def _corner_parameters(section: str) -> dict[str, float]:
    """The PDK's corner parameters the corner library includes (parameters_res/cap/fet_*.spice), each as its
    corner value a + corner_factor * b with corner_factor = 1 (the Monte Carlo terms are off)."""
    lib = pdk.corner_lib(section).read_text()
    assert re.search(r"^\.param corner_factor=1\s*$", lib, re.M), "corner library without corner_factor=1"
    out: dict[str, float] = {}
    for inc in re.findall(r"^\.include\s+(\S*/parameters_(?:res|cap|fet)_\w+\.spice)", lib, re.M):
        for name, a, b in re.findall(r"^\.param\s+(\w+)\s*=\s*\{\s*([-+\d.eE]+)\s*\+\s*corner_factor\s*\*\s*"
                                     r"([-+\d.eE]+)\s*\}", Path(inc).read_text(), re.M):
            out[name] = float(a) + float(b)
    return out


def _pdk_model_text() -> str:
    """The PDK's own (uncorrected) resistor and capacitor model files, beside the parameter files the corner
    library includes."""
    lib = pdk.corner_lib("tt").read_text()
    folder = next(Path(p).parent for p in re.findall(r"^\.include\s+(\S+)", lib, re.M)
                  if p.endswith("/parameters_res_nom.spice"))
    return (folder / "models_resistors.spice").read_text() + (folder / "models_capacitors.spice").read_text()


def _netlist_devices(path: Path) -> list[tuple[str, list[str], str, dict[str, float]]]:
    """(name, terminals, model, params) of the X lines of the block's netlist."""
    out = []
    for line in path.read_text().splitlines():
        toks = line.split()
        if not toks or toks[0][0] not in "Xx":
            continue
        k = next(i for i, tk in enumerate(toks) if tk.startswith("sky130_fd_pr__"))
        params = {kk.lower(): float(vv) for kk, vv in (p.split("=", 1) for p in toks[k + 1:] if "=" in p)}
        out.append((toks[0], toks[1:k], toks[k], params))
    return out


def _extracted_caps(path: Path, node: str) -> float:
    """Sum of the extracted netlist's C lines between `node` (any of its subnodes) and another net."""
    total = 0.0
    for line in path.read_text().splitlines():
        toks = line.split()
        if len(toks) >= 4 and toks[0][0] in "Cc":
            a, b = (x.split(".")[0] for x in toks[1:3])
            if (a == node) != (b == node):
                total += float(toks[3])
    return total


def tau_by_hand(corner: str, view: str, res: str, cap: str, node: str) -> tuple[float, dict]:
    """tau = R(T) * C of the detector (XRdet, XCdet, node ndet) or the timer (XRtim, XCtim, node ntim).

    R: the PDK's xhigh_po equations (models_resistors.spice): the body rs (l - 0.0592) / (w - 0.056 + 2 polycd -
    0.0672 (0.69 - w)) with its model's TC (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom 25 °C: ngspice drops it,
    the kit's model layer puts it back) and the substrate voltage factor at V(sub, r1) = -VDD; two heads of
    188.2 / (that width + 1.41) * sw_poly_head_res with theirs (tc1 -4.3e-4, tc2 -1.3e-5). C: the MIM's
    ca (W + dw)(L + dw), half the resistor's poly-to-substrate capacitance (the end at the node), the gates on the
    node as Cox W L, and on the extracted view the node's extracted capacitances. The rs, polycd, head, ca, dw and
    fox factors are the corner's (its parameter files, read through the kit's corner library)."""
    c = by_name(corner)
    spec = load_block(BLOCK)
    p = _corner_parameters(c.section)
    text = _pdk_model_text()
    for s in ("leff = {l-0.0592}", "weff = {w-0.056+2*sw_polycd}",
              "rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}",
              "rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}",
              "tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25",
              "reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25", "sub2 = 41.26e-3", "sub3 = 8.697e-3",
              "sub5 = 39.86", "crpf_precision = 1.06e-04", "carea = {sw_cap_mim_ca*wc*lc"):
        assert s in text, f"the PDK's model text no longer holds {s!r}: update tau_by_hand"
    path = dut_netlist(spec, view)
    devs = _netlist_devices(path)
    r_dev = next(d for d in devs if d[0] == res)
    c_dev = next(d for d in devs if d[0] == cap)
    assert r_dev[2] == "sky130_fd_pr__res_xhigh_po_0p35" and c_dev[2] == "sky130_fd_pr__cap_mim_m3_1", (r_dev, c_dev)
    w, length = 0.35, r_dev[3]["l"]
    rs = p["sw_sky130_fd_pr__res_xhigh_po_rs"]
    wcc = w - 0.056 + 2 * p["sw_polycd"] - 0.0672 * max(0.69 - w, 0.0)
    dt = c.temp_C - 25.0
    body = rs * (length - 0.0592) / wcc * (1 + (-1.47e-3 - 5e-7 * rs) * dt + 2.7e-6 * dt * dt)
    v_sub = -spec.vdd_nominal_V  # the kit's RC bench biases VDD at the nominal supply at every corner
    sub1, sub2, sub3, sub4, sub5 = 1.2, 41.26e-3, 8.697e-3, 24.0, 39.86
    body *= (sub1 + sub2 * math.tanh(sub3 * (min(2 * v_sub, sub4) + sub5))) / (sub1 + sub2 * math.tanh(sub3 * sub5))
    head = 188.2 / (wcc + 1.41) * p["sw_poly_head_res"] * (1 - 4.3e-4 * dt - 1.3e-5 * dt * dt)
    r_total = body + 2 * head
    dw = p["sw_cap_mim_dw"] * 1e6
    c_mim = p["sw_cap_mim_ca"] * (c_dev[3]["w"] + dw) * (c_dev[3]["l"] + dw)
    weff = w - 0.056 + 2 * p["sw_polycd"]
    c_poly = 0.5 * weff * (length + 2.08) * 1.06e-4 * 1e-12 * p["sw_fox_poly_cap"]
    gates = sum(d[3]["w"] * d[3]["l"] for d in devs if "fet" in d[2] and d[1][1].split(".")[0] == node)
    c_gate = COX_F_PER_UM2 * gates
    c_ext = _extracted_caps(path, node) if view == EXT else 0.0
    c_total = c_mim + c_poly + c_gate + c_ext
    return r_total * c_total, {"R": r_total, "C_mim": c_mim, "C_poly": c_poly, "C_gate": c_gate, "C_ext": c_ext}


# ---------------------------------------------------------------------------------------------------------------
# the checks
# ---------------------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("view,corner,rows", _cases("rc_hand"))
def test_rc_constants_by_hand(view, corner, rows):
    """rc_constant, timer_rc_constant: R (with the TC) and C computed from the netlist and the PDK's parameters."""
    for row, (res, cap, node) in zip(rows, (("XRdet", "XCdet", "ndet"), ("XRtim", "XCtim", "ntim"))):
        tau, parts = tau_by_hand(corner, view, res, cap, node)
        check(row, view, corner, tau, kit(row, corner, view, _RC), f"by hand {parts}", tol_key=row + "_hand")


def _tau_from_step(t: np.ndarray, v: np.ndarray, vs: np.ndarray) -> tuple[float, float]:
    """(tau from the 63.2 % crossing, tau from the log slope between the 30 % and 80 % crossings) of a node's
    response to the 20 mV step on VDD at 1 us (1 ns edge, taken from its middle)."""
    x = (v - v[0]) / (vs[-1] - vs[0])

    def cross(level: float) -> float:
        k = int(np.nonzero(x >= level)[0][0])
        return float(t[k - 1] + (level - x[k - 1]) * (t[k] - t[k - 1]) / (x[k] - x[k - 1]))

    return cross(1 - math.exp(-1)) - 1.0005e-6, (cross(0.8) - cross(0.3)) / math.log(0.7 / 0.2)


@pytest.mark.parametrize("view,corner,rows", _cases("rc_step"))
def test_rc_constants_from_the_step_response(view, corner, rows):
    run = deck("clamp_1v8_rc_step.spice", corner, view)
    d = read_raw(run.folder / "step.raw")
    assert d["v(x1.gate)"].max() < 0.05, "the 20 mV step turned the clamp on: not a small-signal step"
    for row, node in zip(rows, ("v(x1.ndet)", "v(x1.ntim)")):
        tau63, tau_slope = _tau_from_step(d["time"], d[node], d["v(vdd)"])
        # a single pole gives the same tau both ways; the timer node also takes a small direct coupling from VDD
        # (its inverter's gate-source capacitance), which moves the early 63 % point (seen -2.5 %), not the slope
        assert abs(tau63 - tau_slope) < 0.05 * tau_slope, f"{node}: not one pole ({tau63:g} against {tau_slope:g} s)"
        check(row, view, corner, tau_slope, kit(row, corner, view, _RC), f"63 % crossing {tau63:.4g} s")


@pytest.mark.parametrize("view,corner,rows", _cases("turn_on"))
def test_turn_on(view, corner, rows):
    run = deck("clamp_1v8_turn_on_norton.spice", corner, view)
    d = read_raw(run.folder / "turn_on.raw")
    t, v, g = d["time"], d["v(vdd)"], d["v(x1.gate)"]
    # plateau: VDD at mid-pulse (300 ns; the pulse is flat from 6 to 406 ns); turned on: the last moment before
    # 200 ns at which VDD is outside 5 % of it, interpolated to the band's edge
    vp = at(t, v, 300e-9)
    early = np.nonzero(t <= 200e-9)[0]
    outside = early[np.abs(v[early] - vp) > 0.05 * vp]
    assert outside.size, "VDD never outside the 5 % band"
    k = int(outside[-1])
    e0, e1 = abs(v[k] - vp) - 0.05 * vp, abs(v[k + 1] - vp) - 0.05 * vp
    t_on = float(t[k] + (t[k + 1] - t[k]) * e0 / (e0 - e1))
    hold = (t >= 50e-9) & (t <= 405e-9)
    mine = {"turn_on_time": t_on, "turn_on_peak": peak(t, v, 0.0, 400e-9), "hold_voltage": float(v[hold].max()),
            "hold_gate": float((g[hold] / v[hold]).min())}
    for row in rows:
        check(row, view, corner, mine[row], kit(row, corner, view, _TURN_ON))
    # planted: the swapped edge (the same band logic on the falling edge: from the fall's start at 406 ns to VDD
    # leaving the plateau's band) and the minimum for the maximum (the lowest VDD of the pulse for the peak; the
    # hold window is flat, so its min and max cannot be told apart: not planted)
    late = np.nonzero(t > 200e-9)[0]
    k = int(late[np.abs(v[late] - vp) > 0.05 * vp][0])
    reject("turn_on_time", view, corner, t_on, float(t[k]) - 406e-9, "falling edge")
    reject("turn_on_peak", view, corner, mine["turn_on_peak"], float(v[t <= 400e-9].min()), "min for max")


@pytest.mark.parametrize("view,corner,rows", _cases("tlp"))
def test_tlp(view, corner, rows):
    run = deck("clamp_1v8_tlp_vsource.spice", corner, view)
    d = read_raw(run.folder / "tlp.raw")
    t, v = d["time"], d["v(vdd)"]
    i_src = (d["v(gen)"] - v) / 500.0
    grid = np.linspace(200e-9, 360e-9, 1601)  # 50-90 % of the 400 ns pulse, as the kit's window
    i_plateau = float(np.interp(grid, t, i_src).mean())
    assert abs(i_plateau - 1.33) < 0.002, f"the TLP source gave {i_plateau:.4f} A on the plateau, not 1.33 A"
    mine = {"clamped_voltage": peak(t, v, 0.0, 406e-9), "tlp_voltage": float(np.interp(grid, t, v).mean())}
    for row in rows:
        check(row, view, corner, mine[row], kit(row, corner, view, _TLP))
    # planted: the quasi-static mean reported for the peak (the subtlest min-for-max here: 1.5 % on the extracted
    # view, 14-20 % on the schematic)
    reject("clamped_voltage", view, corner, mine["clamped_voltage"], kit("tlp_voltage", corner, view, _TLP),
           "plateau for peak")


@pytest.mark.parametrize("view,corner,rows", _cases("overshoot"))
def test_overshoots(view, corner, rows):
    run = deck("clamp_1v8_overshoot.spice", corner, view)
    vdd = vdd_of(corner)
    t4 = 1.104e-6
    for amp, tag in ((3.0, "3v0"), (3.6, "3v6")):
        d = read_raw(run.folder / f"over{tag}.raw")
        t, v, i = d["time"], d["v(vdd)"], d["i(vss)"]
        read = t4 + 10e-6 - 1e-9
        mine = {f"overshoot_{tag}_current": peak(t, i, 1e-6, t4), f"overshoot_{tag}_droop": vdd - at(t, v, read),
                f"overshoot_{tag}_release": at(t, i, read)}
        assert abs(at(t, d["v(sup)"], 1.052e-6) - amp) < 1e-3, f"the supply did not step to {amp} V"
        for row, val in mine.items():
            check(row, view, corner, val, kit(row, corner, view, _OVERSHOOT))
        w = (t >= 1e-6) & (t <= t4)
        reject_min_for_max(f"overshoot_{tag}_current", view, corner, mine[f"overshoot_{tag}_current"],
                           float(i[w].min()))


@pytest.mark.parametrize("view,corner,rows", _cases("trigger"))
def test_trigger_thresholds(view, corner, rows):
    # amplitude: pulse k (2.96 + 0.02 k V) at 1 us + 4 us k; the first whose peak clamp current passes 0.1 A
    run = deck("clamp_1v8_trigger_amplitude_stair.spice", corner, view)
    d = read_raw(run.folder / "stair_amp.raw")
    t, i = d["time"], d["i(vss)"]
    fired = []
    for k in range(26):
        start = 1e-6 + 4e-6 * k
        if start > t[-1]:
            break
        fired.append((round(2.96 + 0.02 * k, 2), peak(t, i, start, min(start + 154e-9, t[-1])) > 0.1))
    assert not fired[0][1], f"the staircase fired at its first step ({fired[0][0]} V): start it lower"
    first = next((a for a, f in fired if f), None)
    assert first is not None, "the staircase never fired up to 3.46 V"
    check("overshoot_trigger_V", view, corner, first, kit("overshoot_trigger_V", corner, view, _TRIGGER),
          f"last step without trigger {first - 0.02:.2f} V")
    # edge: pulse k with edges 0.56 us / 1.05^k, 4 us after the previous one ends; the first that fires
    run = deck("clamp_1v8_trigger_edge_stair.spice", corner, view)
    d = read_raw(run.folder / "stair_edge.raw")
    t, i = d["time"], d["i(vss)"]
    fired, start = [], 1e-6
    for k in range(27):
        te = 0.56e-6 / 1.05 ** k
        if start > t[-1]:
            break
        fired.append((te, peak(t, i, start, min(start + 2 * te + 100e-9, t[-1])) > 0.1))
        start += 2 * te + 100e-9 + 4e-6
    assert not fired[0][1], f"the staircase fired at its first (slowest) edge {fired[0][0]:g} s: start it slower"
    first = next((te for te, f in fired if f), None)
    assert first is not None, "the staircase never fired down to 0.157 us edges"
    check("overshoot_trigger_edge", view, corner, first, kit("overshoot_trigger_edge", corner, view, _TRIGGER),
          f"last edge without trigger {first * 1.05:.4g} s")


RAMPS = {"10n": 10e-9, "100n": 100e-9, "1u": 1e-6, "10u": 10e-6, "100u": 100e-6, "1m": 1e-3}


@pytest.mark.parametrize("view,corner,rows", _cases("power_up"))
def test_power_up(view, corner, rows):
    release = "power_up_release" in rows
    want = set(RAMPS) if release else set()
    want |= {"10u", "1m"} if "power_up_10us" in rows else set()
    want |= {"100n"} if "power_up_fire_current" in rows else set()
    flags = "\n".join(f".csparam r{name} = {int(name in want)}" for name in RAMPS)
    flags += f"\n.csparam t10u = {20e-9 if 'power_up_10us' in rows else 200e-9}"
    flags += f"\n.csparam s10u = {30.02e-6 if release else 15.02e-6}"
    run = deck("clamp_1v8_power_up.spice", corner, view, extra=flags)
    waves = {name: read_raw(run.folder / f"ramp_{name}.raw") for name in want}
    mine = {}
    if "power_up_10us" in rows:
        d = waves["10u"]
        mine["power_up_10us"] = peak(d["time"], d["i(vss)"], 0.0, 15e-6)
        d = waves["1m"]
        mine["power_up_1ms"] = peak(d["time"], d["i(vss)"], 0.0, 1.5e-3)
    if "power_up_fire_current" in rows:
        d = waves["100n"]
        mine["power_up_fire_current"] = peak(d["time"], d["i(vss)"], 0.0, 150e-9)
    for row in ("power_up_10us", "power_up_1ms", "power_up_fire_current"):
        if row in mine:
            check(row, view, corner, mine[row], kit(row, corner, view, tuple(r for r in rows if r in mine)))
    if release:
        after = {RAMPS[n]: at(waves[n]["time"], waves[n]["i(vss)"], RAMPS[n] + 20e-6 - 1e-9) for n in RAMPS}
        check("power_up_release", view, corner, max(after.values()), kit("power_up_release", corner, view,
                                                                          _PU_RELEASE))
        reject_min_for_max("power_up_release", view, corner, max(after.values()), min(after.values()))
        check_choice("power_up_release_ramp", view, corner, after,
                     kit("power_up_release_ramp", corner, view, _PU_RELEASE))


@pytest.mark.parametrize("view,corner,rows", _cases("fire_ramp"))
def test_power_up_fire_ramp(view, corner, rows):
    run = deck("clamp_1v8_fire_ramp_search.spice", corner, view)
    tried = [(float(a), float(b)) for a, b in re.findall(r"^RAMP\s+(\S+)\s+(\S+)", (run.folder / "ngspice.log")
                                                          .read_text(), re.M)]
    fires = [tr for tr, ip in tried if ip > 1e-3]
    quiet = [tr for tr, ip in tried if ip <= 1e-3]
    assert fires and quiet, f"no bracket: {tried}"
    lo, hi = max(fires), min(quiet)
    assert lo < hi and hi / lo < 1.011, f"the search did not close on one boundary: fires up to {lo:g} s, quiet " \
                                        f"from {hi:g} s ({tried})"
    check("power_up_fire_ramp", view, corner, run.figures["t_cross_s"], kit("power_up_fire_ramp", corner, view),
          f"bracket {lo:.5g}..{hi:.5g} s, {len(tried)} ramps")


GLITCHES = [(dv, w) for dv in (0.5, 1.0, 2.0, -0.5, -1.0, -2.0) for w in (10e-9, 200e-9)]


@pytest.mark.parametrize("view,corner,rows", _cases("glitch"))
def test_glitches(view, corner, rows):
    run = deck("clamp_1v8_glitches.spice", corner, view)
    d = read_raw(run.folder / "glitch.raw")
    t, i, v = d["time"], d["i(vss)"], d["v(vdd)"]
    vdd = vdd_of(corner)
    on, after = {}, {}
    for k, (dv, w) in enumerate(GLITCHES):
        start = 1e-6 + 10.5e-6 * k
        t4 = start + 4e-9 + w
        assert abs(at(t, v, start + 2e-9 + w / 2) - (vdd + dv)) < 0.3 * abs(dv) + 0.1, f"glitch {dv} V missing"
        on[(dv, w)] = peak(t, i, start, t4 + 1e-6)
        after[(dv, w)] = at(t, i, t4 + 10e-6 - 1e-9)
    check("glitch_fire_current", view, corner, max(on.values()), kit("glitch_fire_current", corner, view, _GLITCH),
          f"at {max(on, key=on.get)}")
    check("glitch_release", view, corner, max(after.values()), kit("glitch_release", corner, view, _GLITCH),
          f"after {max(after, key=after.get)}")
    reject_min_for_max("glitch_fire_current", view, corner, max(on.values()), min(on.values()))
    reject_min_for_max("glitch_release", view, corner, max(after.values()), min(after.values()))
    per_step = {dv: max(after[(dv, w)] for w in (10e-9, 200e-9)) for dv in (0.5, 1.0, 2.0, -0.5, -1.0, -2.0)}
    check_choice("glitch_release_worst_V", view, corner, per_step, kit("glitch_release_worst_V", corner, view, _GLITCH))


@pytest.mark.parametrize("view,corner,rows", _cases("powered"))
def test_powered_hbm_and_pulse(view, corner, rows):
    run = deck("clamp_1v8_powered_hbm_pulse.spice", corner, view)
    for event, t_event in (("hbm", 1e-6 + 5 * 150e-9), ("pulse", 1e-6 + 2 * 6e-9 + 400e-9)):
        d = read_raw(run.folder / f"{event}.raw")
        t, i = d["time"], d["i(vss)"]
        check(f"powered_{event}_current", view, corner, peak(t, i, 1e-6, t_event),
              kit(f"powered_{event}_current", corner, view, _POWERED))
        check(f"powered_{event}_release", view, corner, at(t, i, t_event + 10e-6 - 1e-9),
              kit(f"powered_{event}_release", corner, view, _POWERED))
        if event == "hbm":
            v = d["v(vdd)"]
            check("powered_hbm_peak", view, corner, peak(t, v, 1e-6, t_event),
                  kit("powered_hbm_peak", corner, view, _POWERED))


@pytest.mark.parametrize("view,corner,rows", _cases("leakage"))
def test_leakage(view, corner, rows):
    run = deck("clamp_1v8_leakage.spice", corner, view)
    k = kit("leakage", corner, view)
    assert run.figures["v_start_V"] == 0.0 and math.isclose(run.figures["v_end_V"], vdd_of(corner), rel_tol=1e-9)
    check("leakage", view, corner, run.figures["i_leak_op_A"], k, "DC operating point, no nodeset")
    check("leakage", view, corner, run.figures["i_leak_tran_A"], k, "end of a 20 us ramp and 380 us hold")


# Monte Carlo ---------------------------------------------------------------------------------------------------
def run_mc_deck(name: str, row: str, corner: str, view: str, runs: int) -> tuple[Path, str]:
    """harness.run_mc_deck (the kit's Monte Carlo section and seeds for the row at the corner), its time recorded."""
    run = harness_mc_deck(name, BLOCK, row, corner, view, runs)
    TIMES.append((name, f"{corner}:{row}", view, run.seconds))
    return run.folder, run.stdout


def kit_mc(row: str, corner: str, view: str, runs: int) -> list[float]:
    rr = _kit_rows((row,), corner, view, runs)[row]
    assert not rr.errors, f"kit {row} at {corner} ({view}): {rr.errors}"
    return rr.mc_values[corner]


MC_CHECKED = 3  # runs compared one by one


def reject_shifted_seed(row: str, view: str, corner: str, mine: float, next_run: float) -> None:
    """Planted seed fault: the kit's runs shifted by one seed (its run k + 1 compared with this run k). Rejected
    unless the two draws happen to lie within the tolerance of each other (recorded as such)."""
    rel, abs_ = tol(row, view)
    if agree(mine, next_run, rel, abs_):
        RECORD.append({"row": row, "view": view, "corner": corner, "planted": "seed shifted", "value": next_run,
                       "independent": mine, "rejected": None, "note": "neighbouring draws within the tolerance"})
        return
    reject(row, view, corner, mine, next_run, "seed shifted")


@pytest.mark.parametrize("view,corner,rows", _cases("leakage_mc"))
def test_leakage_monte_carlo(view, corner, rows):
    (row,) = rows
    _, out = run_mc_deck("clamp_1v8_leakage_mc.spice", row, corner, view, MC_CHECKED)
    mine = [float(x) for x in re.findall(r"^MC\s+\S+\s+(\S+)", out, re.M)]
    theirs = kit_mc(row, corner, view, MC_RUNS_CI)
    assert len(mine) == MC_CHECKED and len(theirs) > MC_CHECKED
    assert len(set(mine)) == MC_CHECKED, f"every run drew the same sample: {mine}"
    for k in range(MC_CHECKED):
        check(row, view, corner, mine[k], theirs[k], f"run {k}")
        reject_shifted_seed(row, view, corner, mine[k], theirs[k + 1])


def _release_mc(view, corner, rows, runs):
    (row,) = rows
    _, out = run_mc_deck("clamp_1v8_release_mc.spice", row, corner, view, runs)
    mine = [max(float(a), float(b)) for a, b in re.findall(r"^MC\s+\S+\s+(\S+)\s+(\S+)", out, re.M)]
    theirs = kit_mc(row, corner, view, MC_RUNS_CI if view == SCH else runs)
    assert len(mine) == runs and len(theirs) >= runs
    assert len(set(mine)) == runs, f"every run drew the same sample: {mine}"
    for k in range(runs):
        check(row, view, corner, mine[k], theirs[k], f"run {k}")
        if k + 1 < len(theirs):
            reject_shifted_seed(row, view, corner, mine[k], theirs[k + 1])


@pytest.mark.parametrize("view,corner,rows", [c for c in _cases("release_mc") if c.values[0] == SCH])
def test_release_monte_carlo(view, corner, rows):
    _release_mc(view, corner, rows, 2)


# The extracted view's release Monte Carlo rows, on the kit's first two runs (CI's short form runs the kit's 20).
@pytest.mark.parametrize("view,corner,rows", [c for c in _cases("release_mc") if c.values[0] == EXT])
def test_release_monte_carlo_extracted(view, corner, rows):
    _release_mc(view, corner, rows, 2)


# coverage ------------------------------------------------------------------------------------------------------
COVERED = {
    "rc_constant": "test_rc_constants_by_hand, test_rc_constants_from_the_step_response",
    "timer_rc_constant": "test_rc_constants_by_hand, test_rc_constants_from_the_step_response",
    **{r: "test_turn_on" for r in _TURN_ON}, **{r: "test_tlp" for r in _TLP},
    **{r: "test_overshoots" for r in _OVERSHOOT}, **{r: "test_trigger_thresholds" for r in _TRIGGER},
    **{r: "test_power_up" for r in _PU_SLOW + _PU_RELEASE + ("power_up_fire_current",)},
    "power_up_fire_ramp": "test_power_up_fire_ramp", **{r: "test_glitches" for r in _GLITCH},
    **{r: "test_powered_hbm_and_pulse" for r in _POWERED}, "leakage": "test_leakage",
    "leakage_mc": "test_leakage_monte_carlo", "leakage_mc_global": "test_leakage_monte_carlo",
    "release_mc": "test_release_monte_carlo, test_release_monte_carlo_extracted",
    "release_mc_global": "test_release_monte_carlo, test_release_monte_carlo_extracted",
}


def test_every_row_with_a_bench_is_covered():
    """Every row of the spec with a bench (limit and report-only rows alike) has a check here, on both views, at
    corners the row is measured at; and every check named exists (harness.coverage_problems)."""
    problems = coverage_problems(BLOCK, COVERED, CASES, globals(), lambda row: row in TOL or row in TIE)
    assert not problems, problems
