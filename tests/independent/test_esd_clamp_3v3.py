"""esd_clamp_3v3: an independent check of every row of specs/esd_clamp_3v3.yaml that has a bench (issue 22 §1).

Each check runs a plain ngspice deck of its own (tests/independent/decks/clamp_3v3_*.spice: its own stimulus and
its own measurement, nothing shared with benches/) at the typical corner and at one extreme corner, on the
schematic and on the extracted view, and holds the kit's figure for the same row, corner and view to it
(`tests.faultcheck.measure`, i.e. the kit's bench through its own cache). Where a deck's method differs from
the kit's for a legitimate reason (a hand formula that leaves a term out, a search with a different step),
the tolerance says so beside it; every tolerance still tells a factor of 2, a swapped edge or sign and a
minimum reported for a maximum apart, or its comment says why the figure cannot show it.

Corners: each extreme corner is one that CI's short form already runs for the row on that view
(src/nazap/short_form.py: `extreme`, plus COSTLY's fs_125C_nom, sf_125C_high and the Monte Carlo corners), so
the kit's figure comes from CI's cache. The extracted view's overshoot, trigger-threshold and power-up rows
(CI: typical, ss/-40 °C/2.97 V and ff/125 °C/3.63 V) are checked on the extracted view at one corner where that
is cheap (the 5.5 V overshoot at ff/125 °C), the others on the schematic only.

Cost, measured on one core with the kit's figures cached: 86-95 s for the file (decks: ~27 s schematic, ~58 s
extracted): about 90-95 CPU s against the file's budget of 180.
"""
from __future__ import annotations

import functools
import math
import re
import statistics

import pytest

from nazap.bench import dut_netlist
from nazap.blocks import load_block
from nazap.corners import by_name
from tests.conftest import needs_ngspice, needs_pdk
from tests.faultcheck import measure
from tests.independent.harness import assert_agree, run_deck

pytestmark = [needs_ngspice, needs_pdk]

BLOCK = "esd_clamp_3v3"
TYP = "tt_27C_nom"
BOTH = ("schematic", "extracted")
CI_MC_RUNS = 20  # CI's short form (src/nazap/short_form.py --mc-runs): the kit's Monte Carlo chunks it caches

# every row with a bench -> the test that checks it; the coverage test below holds this to the spec
COVERED = {
    "rc_constant": ("test_rc_constant_step_response", "test_rc_constant_by_hand"),
    "turn_on_time": ("test_turn_on",),
    "turn_on_peak": ("test_turn_on",),
    "hold_voltage": ("test_turn_on",),
    "hold_gate": ("test_turn_on",),
    "clamped_voltage": ("test_tlp",),
    "clamped_voltage_target": ("test_tlp",),
    "tlp_voltage": ("test_tlp",),
    "overshoot_5v5_current": ("test_overshoot",),
    "overshoot_5v5_droop": ("test_overshoot",),
    "overshoot_5v5_release": ("test_overshoot",),
    "overshoot_6v6_current": ("test_overshoot",),
    "overshoot_6v6_droop": ("test_overshoot",),
    "overshoot_6v6_release": ("test_overshoot",),
    "overshoot_trigger_V": ("test_trigger_amplitude",),
    "overshoot_trigger_edge": ("test_trigger_edge",),
    "power_up_10us": ("test_power_up",),
    "power_up_1ms": ("test_power_up",),
    "power_up_fire_ramp": ("test_power_up_fire",),
    "power_up_fire_current": ("test_power_up_fire",),
    "leakage": ("test_leakage",),
    "leakage_target": ("test_leakage",),
    "leakage_mc": ("test_leakage_monte_carlo",),
    "leakage_mc_global": ("test_leakage_monte_carlo",),
}


@functools.lru_cache(maxsize=None)
def deck(name: str, corner: str, view: str, extra: str = "") -> dict[str, float]:
    """The figures of one independent deck run (each run once per session: several rows share it)."""
    return run_deck(name, BLOCK, corner, view, extra).figures


def kit(rows: list[str], corner: str, view: str) -> dict[str, float]:
    """The kit's figure of each row at the corner and view (a run error is no figure: it fails here)."""
    res = measure(BLOCK, rows, corner, view=view, ci_form=True)
    out = {}
    for row in rows:
        rr = res[row]
        assert not rr.errors and corner in rr.values, f"{BLOCK} {row} at {corner} ({view}): the kit gave no " \
                                                      f"figure: {rr.errors}"
        out[row] = rr.values[corner]
    return out


def check(view: str, corner: str, pairs: list[tuple[str, float, float, float, float]], ref: str = "kit") -> None:
    """Assert each (row, independent, reference, rel, abs_) and report all disagreements at once; the reference is
    the kit's figure unless `ref` names another."""
    bad = []
    for row, ind, k, rel, abs_ in pairs:
        print(f"{row:24s} {view:9s} {corner:13s} independent {ind:.6g}  {ref} {k:.6g}  tolerance {rel:.1%} / {abs_:g}")
        try:
            assert_agree(f"{BLOCK} {row} at {corner} ({view})", ind, k, rel, abs_)
        except AssertionError as e:
            bad.append(str(e))
    assert not bad, "\n".join(bad)


def _netlist_body(view: str) -> list[str]:
    """The lines of the view's netlist of the block, comments dropped, `+` continuations joined."""
    lines: list[str] = []
    for ln in dut_netlist(load_block(BLOCK), view).read_text().splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    return [ln for ln in lines if ln.strip() and not ln.lstrip().startswith("*")]


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _value(text: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)[a-zA-Z]*", text)
    assert m, f"unreadable capacitor value {text!r}"
    return float(m.group(1)) * _SI.get(m.group(2), 1.0)


def wiring_cap_on_ndet(view: str) -> float:
    """The view's capacitors (C elements; the MIM is an X device) with a terminal on the detector node ndet
    (extracted sub-nodes ndet.*), summed in F: 0 on the schematic, the extracted wiring on the extracted view."""
    total = 0.0
    for ln in _netlist_body(view):
        tok = ln.split()
        if tok[0][0] in "cC" and len(tok) >= 4 and "ndet" in (tok[1].split(".")[0], tok[2].split(".")[0]):
            total += _value(tok[3])
    return total


# ---------------------------------------------------------------------------------------------------------------
# rc_constant. Extreme corner ss_m40C_low (the kit's job ss_m40C_nom: its bench does not depend on the supply):
# the cold end of the CI set, where the xhigh_po resistor's TC moves R most among those corners (+17 % against
# 25 °C; hot, ff_125C_high, -22 %), i.e. where a TC dropped, doubled or of the wrong sign shows, and slow FETs.

@pytest.mark.parametrize("view", BOTH)
@pytest.mark.parametrize("corner", [TYP, "ss_m40C_low"])
def test_rc_constant_step_response(view, corner):
    """In situ, time domain: the pole of ndet from the settling of a 20 mV step on VDD3 (the kit: the -3 dB
    frequency of an AC analysis). Same pole, two methods: 3 % (0.1 % seen) catches a 2 pi, a 63 %-time read
    through the inverter's feed-through, or another node."""
    ind = deck("clamp_3v3_rc_step.spice", corner, view)["tau_step_s"]
    check(view, corner, [("rc_constant", ind, kit(["rc_constant"], corner, view)["rc_constant"], 0.03, 0.0)])


@pytest.mark.parametrize("view", BOTH)
@pytest.mark.parametrize("corner", [TYP, "ss_m40C_low"])
def test_rc_constant_by_hand(view, corner):
    """R and C by hand from the PDK's cards with the resistor's TC applied by hand (plus, on the extracted view,
    the extracted wiring capacitance on ndet, summed from the netlist). The hand figure leaves out the first
    inverter's gate capacitance on ndet (P1 48/0.5, N1 1/0.5): +2.4 to +2.7 % in the kit's figures on both views
    at both corners, so 5 %; the TC alone moves R by 17 % at -40 °C. The same two devices alone from the kit's
    model layer are held to the hand values (the model layer's TC correction against the card): 0.5 % for R (the
    two heads and the body's substrate voltage coefficient, left out by hand, are 0.1 %), 0.1 % for C."""
    body = _netlist_body(view)
    assert any(re.match(r"^XRdet\s.*sky130_fd_pr__res_xhigh_po_0p35\s.*\bl=43(\s|$)", ln) for ln in body), \
        f"{view}: the detector resistor is no longer xhigh_po_0p35 l=43: update the hand figures"
    assert any(re.match(r"^XCdet\s.*sky130_fd_pr__cap_mim_m3_1\s", ln) and re.search(r"\bw=30(\s|$)", ln)
               and re.search(r"\bl=30(\s|$)", ln) for ln in body), \
        f"{view}: the detector capacitor is no longer a 30 x 30 um cap_mim_m3_1: update the hand figures"
    c_wire = wiring_cap_on_ndet(view)
    f = deck("clamp_3v3_rc_hand.spice", corner, view,
             f".param tcorner={by_name(corner).temp_C}\n.param c_wire={c_wire:.6e}")
    tau_kit = kit(["rc_constant"], corner, view)["rc_constant"]
    check(view, corner, [("rc_constant", f["tau_hand_s"], tau_kit, 0.05, 0.0)])
    check(view, corner, [("rc_constant: R alone", f["r_hand_ohm"], f["r_sim_ohm"], 0.005, 0.0),
                         ("rc_constant: C alone", f["c_mim_hand_F"], f["c_sim_F"], 0.001, 0.0)], ref="model layer")


# ---------------------------------------------------------------------------------------------------------------
# turn-on rows (kit: 8 V behind 50 ohm; here its Norton equivalent). Corners: typical; ss_m40C_low, where the
# turn-on peak is highest in the CI set (nearest its limit); fs_125C_nom, the turn-on time's worst corner over all
# 63 (CI runs it there: COSTLY). The deck gives all four rows at each corner, so each is checked at all three.

@pytest.mark.parametrize("view", BOTH)
@pytest.mark.parametrize("corner", [TYP, "ss_m40C_low", "fs_125C_nom"])
def test_turn_on(view, corner):
    f = deck("clamp_3v3_turn_on_norton.spice", corner, view)
    k = kit(["turn_on_time", "turn_on_peak", "hold_voltage", "hold_gate"], corner, view)
    check(view, corner, [
        # the plateau windows differ (kit 200-300 ns, here 100-400 ns) and move the 5 % band a little; a factor 2,
        # or a time read on the falling edge (~406 ns), lies far outside 5 %
        ("turn_on_time", f["t_on_s"], k["turn_on_time"], 0.05, 0.0),
        # 2 %: the plateau reported for the peak is 5.5 % (fs/125 °C, schematic) to 30 % lower
        ("turn_on_peak", f["v_peak_V"], k["turn_on_peak"], 0.02, 0.0),
        # 0.5 %. The hold window's VDD3 is flat to < 0.1 mV on both views, so its minimum equals its maximum: a
        # minimum reported for the maximum cannot show on this block; the peak reported for it would (> 6 %)
        ("hold_voltage", f["v_hold_V"], k["hold_voltage"], 0.005, 0.0),
        # the ratio is 1.0000 (schematic) and 0.9999 (extracted): 0.01 absolute; an inverted ratio or a gate
        # read from another node would not be near 1. Minimum and maximum again coincide on this flat top
        ("hold_gate", f["gate_ratio"], k["hold_gate"], 0.0, 0.01)])


# ---------------------------------------------------------------------------------------------------------------
# TLP rows (kit: an ideal 1.33 A source; here a voltage source behind 10 kohm). Corners: typical and fs_125C_nom,
# the clamped and quasi-static voltages' worst corner over all 63 (COSTLY in CI, both views).

@pytest.mark.parametrize("view", BOTH)
@pytest.mark.parametrize("corner", [TYP, "fs_125C_nom"])
def test_tlp(view, corner):
    f = deck("clamp_3v3_tlp_thevenin.spice", corner, view)
    k = kit(["clamped_voltage", "clamped_voltage_target", "tlp_voltage"], corner, view)
    # 0.5 % each (0.01-0.3 % seen): hot the turn-on overshoot is small, the peak lies only 0.9 % above the
    # quasi-static mean at fs/125 °C (4.5 % at tt schematic, 12 % extracted), so a mean reported for the peak, or
    # the reverse, shows at both corners
    check(view, corner, [
        ("clamped_voltage", f["v_clamp_V"], k["clamped_voltage"], 0.005, 0.0),
        ("clamped_voltage_target", f["v_clamp_V"], k["clamped_voltage_target"], 0.005, 0.0),
        ("tlp_voltage", f["v_tlp_V"], k["tlp_voltage"], 0.005, 0.0)])


# ---------------------------------------------------------------------------------------------------------------
# overshoot rows. Schematic: 5.5 V at typical and ff_125C_high (the release current there is the block's leakage,
# 260 nA, the CI set's nearest to the 1 uA limit; the trigger current the CI set's lowest, nearest the 0.1 A
# minimum); 6.6 V at typical and ss_m40C_low (the highest current of the CI set, 3.7 A, nearest the 6 A maximum).
# Extracted: the 5.5 V rows are checked at ff_125C_high, one corner (one of CI's three for the row there, ~30 s
# per kit run); the 6.6 V rows on the schematic only (their extracted runs stall at
# -40 °C: docs/unmet.yaml esd-clamp-3v3-extracted-all-corners).

OVERSHOOT_CASES = [("5v5", "schematic", TYP), ("5v5", "schematic", "ff_125C_high"),
                   ("5v5", "extracted", "ff_125C_high"),
                   ("6v6", "schematic", TYP), ("6v6", "schematic", "ss_m40C_low")]


@pytest.mark.parametrize("level,view,corner", OVERSHOOT_CASES)
def test_overshoot(level, view, corner):
    vos = {"5v5": 5.5, "6v6": 6.6}[level]
    f = deck("clamp_3v3_overshoot.spice", corner, view, f".param vos={vos}")
    rows = [f"overshoot_{level}_current", f"overshoot_{level}_droop", f"overshoot_{level}_release"]
    k = kit(rows, corner, view)
    check(view, corner, [
        # 2 % (0.05 % seen): the current the clamp sinks through the flat top
        (rows[0], f["i_on_A"], k[rows[0]], 0.02, 0.0),
        # the physical droop is the leakage through 0.1 ohm, 0.1-26 nV; the kit's figure is 0 (its meas result is
        # kept to 7 digits, 1 uV at 3.6 V). 1 mV absolute: a rail that has not come back (a latched clamp: >= 2 A,
        # 0.2 V) shows; a sign error at zero cannot
        (rows[1], f["droop_V"], k[rows[1]], 0.0, 1e-3),
        # 5 %, or 5 pA: cold (ss/-40 °C) the release current is < 1 pA, below the solver's current resolution
        # (abstol 1 pA; the two figures there are 0.25 and 0.30 pA); at 27 °C and 125 °C it is the leakage, 0.83 nA
        # and 260 nA, and a clamp still on would read amperes
        (rows[2], f["i_after_A"], k[rows[2]], 0.05, 5e-12)])


# ---------------------------------------------------------------------------------------------------------------
# trigger thresholds: schematic only (on the extracted view 50-270 s per bisecting kit run: the kit's own run at
# CI's three corners is all the extracted view gets in CI).

@pytest.mark.parametrize("corner", [TYP, "ss_m40C_low"])
def test_trigger_amplitude(corner):
    """Extreme corner ss_m40C_low: the lowest trigger voltage of the CI set (4.37 V), the one nearest the supply's
    3.63 V. The kit's bisection steps (6.6 V - supply) / 256 = 13-14 mV and reports the upper end of its last
    bracket; this deck's bracket is 6 mV: 20 mV absolute (0.4 %)."""
    f = deck("clamp_3v3_trigger_amplitude.spice", corner, "schematic")
    assert f["v_trigger_V"] > 0, f"{corner}: the scan found no bracket: {f}"
    k = kit(["overshoot_trigger_V"], corner, "schematic")
    check("schematic", corner, [("overshoot_trigger_V", f["v_trigger_V"], k["overshoot_trigger_V"], 0.0, 0.02)])


@pytest.mark.parametrize("corner", [TYP, "hh_27C_nom"])
def test_trigger_edge(corner):
    """Extreme corner hh_27C_nom: the largest detector time constant of the CI set, so the slowest edge that still
    fires (1.65 us), the one nearest the 10 us ramps the domain promises. The kit's log bisection steps a factor
    1.037 and reports the lower end of its last bracket; this deck's bracket is 0.6 %: 6 %."""
    f = deck("clamp_3v3_trigger_edge.spice", corner, "schematic")
    assert f["t_edge_trigger_s"] > 0, f"{corner}: the scan found no bracket: {f}"
    k = kit(["overshoot_trigger_edge"], corner, "schematic")
    check("schematic", corner, [("overshoot_trigger_edge", f["t_edge_trigger_s"], k["overshoot_trigger_edge"],
                                 0.06, 0.0)])


# ---------------------------------------------------------------------------------------------------------------
# power-up rows: schematic only (on the extracted view ~30 s per 10 us kit run, 9-12 transients per sweep).
# Extreme corners: 10 us ramp at ss_m40C_low (its highest peak in the CI set, 22 uA); 1 ms ramp at
# ff_125C_high (its highest in the CI set, 1.2 uA: the hot leakage); the fire sweep at ff_125C_high (the longest
# firing ramp of the CI set, 3.2 us, nearest the 5 us limit).

@pytest.mark.parametrize("row,ramp,corner", [("power_up_10us", "10u", TYP), ("power_up_10us", "10u", "ss_m40C_low"),
                                             ("power_up_1ms", "1m", TYP), ("power_up_1ms", "1m", "ff_125C_high")])
def test_power_up(row, ramp, corner):
    """5 % (0.1-0.4 % seen, both at fine steps): the 10 us peak is a narrow bump as the first inverter crosses, and
    a step of ramp/1000 reads it 3-6 % low (this deck steps ramp/5000); a factor 2 or the final leakage reported
    for the peak (0.8 nA at 27 °C) lies far outside."""
    f = deck("clamp_3v3_power_up.spice", corner, "schematic", f".param tr={ramp}")
    check("schematic", corner, [(row, f["i_peak_A"], kit([row], corner, "schematic")[row], 0.05, 0.0)])


@pytest.mark.parametrize("corner", [TYP, "ff_125C_high"])
def test_power_up_fire(corner):
    """The current while it fires: 2 % (0.003 % seen). The boundary: the kit's log bisection steps 0.9 % and
    reports the lower end; this deck's linear one 4 ns (0.2 %): 3 %."""
    f = deck("clamp_3v3_power_up_fire.spice", corner, "schematic")
    assert f["t_ramp_fire_s"] > 0, f"{corner}: the scan found no bracket: {f}"
    k = kit(["power_up_fire_current", "power_up_fire_ramp"], corner, "schematic")
    check("schematic", corner, [
        ("power_up_fire_current", f["i_fire_A"], k["power_up_fire_current"], 0.02, 0.0),
        ("power_up_fire_ramp", f["t_ramp_fire_s"], k["power_up_fire_ramp"], 0.03, 0.0)])


# ---------------------------------------------------------------------------------------------------------------
# leakage rows, both views. leakage: typical and sf_125C_high (the leakage-worst corner of all 63, COSTLY in CI);
# leakage_target holds at ff_125C_high only (its own corner set), so it is checked there alone.

LEAKAGE_CASES = [(row, view, corner) for view in BOTH for row, corner in
                 (("leakage", TYP), ("leakage", "sf_125C_high"), ("leakage_target", "ff_125C_high"))]


@pytest.mark.parametrize("row,view,corner", LEAKAGE_CASES)
def test_leakage(row, view, corner):
    """From an operating point and from the end of a slow power-up (the state a real ramp leaves): 2 %, or 2 pA
    (at 27 °C the figure is 0.83 nA; a latched clamp would read amperes, a sign error -100 %)."""
    f = deck("clamp_3v3_leakage.spice", corner, view)
    k = kit([row], corner, view)[row]
    check(view, corner, [(row + " (op)", f["i_leak_op_A"], k, 0.02, 2e-12),
                         (row + " (end of ramp)", f["i_leak_tran_A"], k, 0.02, 2e-12)])


# ---------------------------------------------------------------------------------------------------------------
# Monte Carlo rows: statistics at one corner, both views, against the kit's CI chunk (20 runs, seed 1).
# leakage_mc at ff_125C_high and leakage_mc_global at tt_125C_high: of each row's two corners the hot one, where the
# leakage (260 nA, 157 nA) is nearest the 1 uA limit.

MC_SWITCH = {"leakage_mc": ".param MC_MM_SWITCH=1", "leakage_mc_global": ".param MC_PR_SWITCH=1"}


@pytest.mark.parametrize("view", BOTH)
@pytest.mark.parametrize("row,corner", [("leakage_mc", "ff_125C_high"), ("leakage_mc_global", "tt_125C_high")])
def test_leakage_monte_carlo(row, corner, view):
    """Eight runs of this deck (seeds 1001-1008) against the kit's 20 (seeds 1-20). The mean to 1 %: the spread is
    0.1-0.5 % of the mean, so the two means lie within ~0.3 % at 3 sigma; a factor 2 or a run at another corner
    shows. The spread: the ratio of the two standard deviations within 1/3..3 (F(7, 19) puts 99 % of it within
    0.38-1.94): it catches a Monte Carlo that drew nothing (the switch not set: sigma 0) or an order of magnitude,
    not a factor 2 of sigma.
    On the extracted view the global spread is about 5 times smaller than on the schematic (0.16 against 0.54-0.80
    nA at tt/125 °C, here and in the kit alike): ngspice draws the PDK's "global" parameters once per instance,
    and the extracted clamp is 200 instances where the schematic has one (reported with issue 22 §1)."""
    f = deck("clamp_3v3_leakage_mc.spice", corner, view, MC_SWITCH[row])
    mine = [v for k, v in sorted(f.items()) if k.startswith("i_leak_run")]
    assert len(mine) == 8, f"{row}: {len(mine)} of 8 runs printed a figure"
    rr = measure(BLOCK, [row], corner, view=view, mc_runs=CI_MC_RUNS, ci_form=True)[row]
    assert not rr.errors, f"{row} at {corner} ({view}): {rr.errors}"
    theirs = rr.mc_values[corner]
    assert len(theirs) == CI_MC_RUNS and all(math.isfinite(v) for v in theirs)
    check(view, corner, [(row + " (mean)", statistics.mean(mine), statistics.mean(theirs), 0.01, 0.0)])
    s_mine, s_kit = statistics.stdev(mine), statistics.stdev(theirs)
    print(f"{row + ' (sigma)':24s} {view:9s} {corner:13s} independent {s_mine:.4g}  kit {s_kit:.4g}  ratio 1/3..3")
    assert s_kit > 0 and 1 / 3 <= s_mine / s_kit <= 3, \
        f"{row} at {corner} ({view}): sigma {s_mine:.4g} (8 runs, independent) against the kit's {s_kit:.4g}"


# ---------------------------------------------------------------------------------------------------------------

def test_every_row_with_a_bench_is_covered():
    """Every row of the spec that has a bench is named in COVERED, with tests that exist in this file; and no row
    is named that the spec does not have."""
    spec = load_block(BLOCK)
    with_bench = {r.id for r in spec.rows if r.bench is not None}
    assert set(COVERED) == with_bench, f"not covered: {sorted(with_bench - set(COVERED))}; " \
                                        f"not in the spec: {sorted(set(COVERED) - with_bench)}"
    for row, tests in COVERED.items():
        for t in tests:
            assert callable(globals().get(t)), f"{row}: no test {t} in this file"
