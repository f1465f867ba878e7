"""esd_in_3v3: an independent check of every row of specs/esd_in_3v3.yaml that has a bench (issue 22 §1).

Plain ngspice decks of its own (tests/independent/decks/esd_in_3v3_*.spice: no jinja, nothing shared with benches/,
their own stimulus and measurement, read here in Python) on both views, compared with the kit's figure for the same
row, corner and view (`tests.faultcheck.measure`, through the kit's cache). The methods are esd_in_1v8's
(tests/independent/test_esd_in_1v8.py, whose reading functions this file uses):

  rows                                   kit (benches/)                        here
  pad_pos, core_pos, pad_neg, core_neg,  1.33 A current source (rail clamp    a 50 ohm TLP (V at 1.33 A between two
  pad_pos_plateau, *_step                esd_clamp_3v3), meas over the pulse  shots); the row's current for the
                                                                              turn-on alone (trapezoidal, 20 ps); the
                                                                              step rows against this file's figure
  leakage, leakage_in_range,             one DC sweep 0 .. VDD3, junction     DC operating points of seven copies,
  forward_current, leakage_kcl           currents summed                      the end of a slow transient, KCL at pins
  pad_cap                                AC at 1 MHz                          AC at 100 kHz and a +-1 V/us triangle
  bandwidth_protected / _unprotected     AC sweep, meas at -3 dB              AC read in Python; a step's rise time

Corners: those CI's short form runs for the row (esd_in_3v3's base set extreme_leakage, and fs/125 °C for the
positive pad-stress rows, COSTLY in src/nazap/short_form.py), so the kit's figures are CI's; the negative rows at
fs/125 °C are one cheap kit run (~3 CPU s) outside CI's set (the pad-stress deck runs both polarities).
"""
from __future__ import annotations

import math

import pytest

from nazap import pdk
from nazap.blocks import load_block
from nazap.corners import by_name
from tests.conftest import needs_ngspice, needs_pdk
from tests.independent.harness import Ledger, agree, cases, coverage_problems
from tests.independent.test_esd_in_1v8 import (REF_ACCURACY_PCT, STEP_OF, f_3db, leakage_figures, step_response, 
                                               stress_figures, wrdata)

pytestmark = [needs_ngspice, needs_pdk]

BLOCK = "esd_in_3v3"
SCH, EXT = "schematic", "extracted"
TT = "tt_27C_nom"

_STRESS = ("pad_pos", "core_pos", "pad_neg", "core_neg", "pad_pos_plateau")
_STEP = tuple(STEP_OF)
_LEAK = ("leakage", "forward_current", "leakage_in_range", "leakage_kcl")
_BW = ("bandwidth_protected", "bandwidth_unprotected")

CASES: list[tuple[str, str, str, tuple[str, ...]]] = [
    # pad stress: fs/125 °C, where V(PAD) and V(CORE) are highest over the 63 corners on both views (the weakest
    # thick-oxide clamp FET, hot: 5.09 / 6.60 V against the 7 V limit). (The peak-against-plateau case, a turn-on
    # overshoot, is esd_in_1v8's ss/-40 °C check; here the peak is the end of the 6 ns rise.)
    *[("stress", v, c, _STRESS + _STEP) for v in (SCH, EXT) for c in (TT, "fs_125C_nom")],
    # leakage: ff/125 °C/2.97 V, the leakage-worst corner (12.9 nA, the down-diode's reverse current at PAD = VDD3;
    # the old 0.05 V sweep stopped at 2.95 V there and read 9.5 nA)
    *[("leakage", v, c, _LEAK) for v in (SCH, EXT) for c in (TT, "ff_125C_low")],
    # pad capacitance: ss/-40 °C/2.97 V, the largest (0.68 / 1.49 pF against the 1.6 pF limit)
    *[("cap", v, c, ("pad_cap",)) for v in (SCH, EXT) for c in (TT, "ss_m40C_low")],
    # bandwidth: ss/-40 °C/2.97 V, the lowest (49.6 MHz schematic, 46.5 MHz extracted against the 40 MHz limit)
    *[("bandwidth", v, c, _BW) for v in (SCH, EXT) for c in (TT, "ss_m40C_low")],
]

TOL: dict = {
    # as esd_in_1v8 (the same methods; seen < 0.1 %): 1 % tells an overshoot from its plateau and catches x2 or a sign
    "pad_pos": (0.01, 0.0), "pad_pos_plateau": (0.01, 0.0), "core_pos": (0.01, 0.0),
    "pad_neg": (0.01, 0.0), "core_neg": (0.01, 0.0),
    # operating points against the kit's sweep, the same points: seen < 0.01 % on the schematic; the extracted view's
    # few-pA floor (3 pA) at typical
    "leakage": (0.02, 0.0), "forward_current": (0.02, 0.0), "leakage_in_range": (0.02, 0.0),
    ("leakage", EXT): (0.02, 3e-12), ("forward_current", EXT): (0.02, 3e-12),
    ("leakage_in_range", EXT): (0.02, 3e-12),
    # bench self-check (true value 0): 10 pA absolute against the 190 uA of the fault it guards against
    "leakage_kcl": (0.25, 1e-11),
    "pad_cap": (0.01, 0.0),
    # AC read in Python against the kit's meas: seen < 0.1 %
    "bandwidth_protected": (0.01, 0.0), "bandwidth_unprotected": (0.01, 0.0),
}

LEDGER = Ledger(BLOCK, TOL)  # the kit's figures, every comparison and deck time: build/independent/
RECORD, TIMES = LEDGER.checks, LEDGER.times
_write_record = LEDGER.fixture()


def _cases(check: str) -> list:
    return cases(CASES, check)


_kit_rows = LEDGER.kit_rows


kit = LEDGER.kit


check = LEDGER.check


record = LEDGER.record


deck = LEDGER.deck


def include(path: str) -> str:
    return f".include {pdk.ROOT / path}"


@pytest.mark.parametrize("view,corner,rows", _cases("stress"))
def test_pad_stress(view, corner, rows):
    run = deck(f"{BLOCK}_stress.spice", corner, view, include("design/esd_clamp_3v3/esd_clamp_3v3.spice"))
    mine = stress_figures(run)
    for row in rows:
        if row not in STEP_OF:
            check(row, view, corner, mine[row], kit(row, corner, view, rows))
    for row, fig in STEP_OF.items():
        k_fig, k_step = kit(fig, corner, view, rows), kit(row, corner, view, rows)
        err = 100 * abs(k_fig - mine[fig]) / abs(mine[fig])
        record(row, view, corner, err, k_step, err <= k_step + REF_ACCURACY_PCT and k_step < 1.0,
               f"the kit's {fig} is {err:.3g} % from this file's converged figure; it reports a change of "
               f"{k_step:.3g} % when its step halves (its error must not exceed that + {REF_ACCURACY_PCT} %)")


@pytest.mark.parametrize("view,corner,rows", _cases("leakage"))
def test_leakage(view, corner, rows):
    run = deck(f"{BLOCK}_leakage.spice", corner, view)
    mine = leakage_figures(run)
    vdd = by_name(corner).vdd_V(load_block(BLOCK).vdd_nominal_V)
    assert math.isclose(run.figures["v_2"], vdd, rel_tol=1e-9), "the deck's top point is not the corner's VDD3"
    assert math.isclose(run.figures["v_5"], min(3.0, vdd), rel_tol=1e-9), "the range's top is not min(3 V, VDD3)"
    rel, abs_ = TOL.get(("leakage", view), TOL["leakage"])
    assert agree(mine["at_vdd"], mine["tran_end"], rel, abs_), (mine["at_vdd"], mine["tran_end"])
    for row in rows:
        check(row, view, corner, mine[row], kit(row, corner, view, rows))


@pytest.mark.parametrize("view,corner,rows", _cases("cap"))
def test_pad_cap(view, corner, rows):
    run = deck(f"{BLOCK}_cap.spice", corner, view)
    c_tri, c_ac = run.figures["c_tri_F"], run.figures["c_ac_F"]
    assert agree(c_ac, c_tri, 0.01), f"triangle {c_tri:g} F against AC {c_ac:g} F"
    check("pad_cap", view, corner, c_tri, kit("pad_cap", corner, view), note=f"AC at 100 kHz: {c_ac:.6g} F")


@pytest.mark.parametrize("view,corner,rows", _cases("bandwidth"))
def test_bandwidth(view, corner, rows):
    run = deck(f"{BLOCK}_bandwidth.spice", corner, view, include("design/esd_in_3v3/input_stage_3v3.spice"))
    ac = wrdata(run.folder / "bw_ac.txt")
    st = wrdata(run.folder / "bw_step.txt")
    mine = {"bandwidth_protected": f_3db(ac["frequency"], ac["ha"]),
            "bandwidth_unprotected": f_3db(ac["frequency"], ac["hb"])}
    for row, node in (("bandwidth_protected", "v(holda)"), ("bandwidth_unprotected", "v(holdb)")):
        rise, _ = step_response(st["time"], st[node])
        f_rise = math.log(9) / (2 * math.pi * rise)
        # one dominant pole (the switch's on-resistance and the 2 pF hold capacitor): the step agrees with the AC
        assert agree(mine[row], f_rise, 0.05), (row, mine[row], f_rise)
        check(row, view, corner, mine[row], kit(row, corner, view, rows), note=f"step: {f_rise:.6g} Hz")


COVERED = {**{r: "test_pad_stress" for r in _STRESS + _STEP}, **{r: "test_leakage" for r in _LEAK},
           "pad_cap": "test_pad_cap", **{r: "test_bandwidth" for r in _BW}}


def test_every_row_with_a_bench_is_covered():
    """Every row of the spec with a bench has a check here on both views, at corners the row is measured at, with a
    tolerance or a rule of its own."""
    problems = coverage_problems(BLOCK, COVERED, CASES, globals(), lambda row: row in TOL or row in STEP_OF)
    assert not problems, problems
