"""pipeline_adc: an independent check of the rows of specs/pipeline_adc.yaml measured by the benches pipe_opamp,
pipe_settle, pipe_mc and pipe_stage (issue 52); the rows of pipe_chain and pipe_protected are checked in
tests/independent/test_pipeline_adc_chain.py, and this file's coverage test holds the two files together to every
row with a bench.

Each check runs a plain ngspice deck of its own (tests/independent/decks/pipeline_adc_*.spice: no jinja, nothing from
benches/, its own stimulus and measurement, read here in Python) on the schematic view (the block has no layout) and
holds the kit's figure for the same row and corner (Ledger.kit: CI's short form, from its run cache) to it.

  rows                          kit (benches/)                            here
  opamp_dc_gain, opamp_ugf,     open loop held by a 1 GOhm / 1 F servo,   loop closed (INM from the output through an
  opamp_pm                      AC on INM, meas at 10 Hz / 0 dB           ideal buffer), Middlebrook series injection:
                                                                          T = -V(fb)/V(inm) read in Python; DC gain
                                                                          from a DC sweep of the injection
  settling                      one copy, two conversions in a row        two copies wired as in the converter, each a
                                (1.197 then 0.603 V), amplify on P2,      warm-up conversion at the other range end,
                                meas 23.2 ns and 119 ns into each         then a range end (0.6 / 1.2 V) with a 200 ns
                                                                          amplify phase, read at the row's 23 ns and
                                                                          199 ns
  opamp_offset_mc,              opamp in unity feedback (a transient);    the kit's draws (same seeds, same instances):
  comparator_offset_mc,         each threshold from a 200 MHz triangle    opamp in a gain of 2 (operating point);
  margin_mc                     (4 mV a clock), mean of up / down         thresholds bisected on held DC inputs, one
                                                                          decision from reset each; margin recomputed
  gain_error_stage,             24-level ramp (27 mV a level), one        thresholds bisected in the stage; 19 held
  dac_step_error_stage,         level a period; fit per decision;         levels placed from them, each held two
  residue_offset_stage,         stages 2-6 the fit, ideal flash;          periods; own fits; DAC step at the
  dnl_stage, inl_stage,         a 32768-point sweep; ENOB by FFT of the   thresholds; residue offset read at VCM
  missing_codes_stage,          sine's codes                              itself; own composition, transitions
  enob_stage                                                              bisected exactly; ENOB by a sine fit

Corners (CASES): CI's short form (src/nazap/short_form.py ci_corners) runs each row at these, so the kit's figure is
CI's. Each extreme corner is the one the datasheet records nearest the limit among them: opamp gain and UGF lowest at
sf/125 °C/1.62 V, PM lowest at fs/-40 °C/1.98 V; settling worst (and failing: unmet pipeline-adc-settling-hot) at
hh/125 °C/1.98 V; the stage rows at ff/125 °C/1.98 V (largest INL, gain error and residue offset; a third corner,
ss/-40 °C/1.62 V, where ENOB is lowest, would cost another ~100 CPU s, outside the file's budget); the Monte Carlo
rows at typical, where CI runs all three with 20 runs (seed 7).

What the kit's figures carry, found here (the tolerances in TOL and RANGE_EPS argue each):
- pipe_settle's larger figure comes from its first conversion, which starts with stage 2's output at 1.8 V (the
  operating point: stage 2's feedback capacitor is open at DC), a state the converter never has; its second
  conversion (stage 2 at a full-scale residue) agrees with this file within 5 %. And the row's window, t_amp =
  T/2 - g - e = 23 ns from the amplify phase's start (docs §1, §3), is 1 ns short of the converter's: stage 1
  amplifies from P1's fall (A = P1B), stage 2 samples at P2E's fall, 24 ns later. At that instant this file reads
  0.053 LSB at typical where the row reports 0.089 (recorded in the ledger's note).
- pipe_mc's thresholds are read on its triangle's 4 mV grid (always at or above the threshold: +2 mV on average) and
  move by up to 4 mV with its integration (reltol 1e-3, 0.25 ns steps: a kit run redone at 1e-4 and 10 ps moved
  from 10.0 to 6.0 mV, this file's static 4.1 mV).
- pipe_stage's decisions near a threshold are not converged at its reltol 1e-3 and 0.5 ns steps: at ff/125 °C/1.98 V
  it decided +1 at 0.968 V on its ramp where the threshold is 0.974 V (bisected here at 0.12 mV; a held 0.968 V
  decided 0 four periods running at 0.1 ns steps and flipped between +1 and 0 at the kit's settings), so its fit's
  high threshold (the ramp bracket's midpoint) sits at 0.955 V, 19 mV off, beyond the half ramp step its docstring
  allows. The composed DNL, INL and ENOB move with the thresholds the composition uses (up to 15 % for DNL), so they
  are held as a range over the thresholds the kit's ramp can report for this file's (RANGE_EPS).
- pipe_stage's ramp reads its first level past each decision boundary while stage 2 still holds the other side's
  residue (a 0.27 V jump): that residue is unsettled by +24 uV at typical and +0.10..+0.15 mV at ff/125 °C/1.98 V,
  which tilts the fitted lines: the kit's gain error there is -0.346 % where held levels give -0.272 % (its own
  points without those levels -0.275 %): 27 %, beyond a tolerance that catches a factor of 2, so that comparison is
  a KNOWN disagreement, held to its band (a kit figure 1.15-1.40 times this file's: a factor of 2, a half and a sign
  fall outside), which the test records with its reason. The tilt carries into its DAC step
  error (+17 %), its composed INL (+0.03 LSB) and its ENOB (-0.08 bit at ff/125 °C).
- pipe_stage's SNDR (nazap.pipeline.sndr_dB) counted the Nyquist bin's noise twice (a one-sided spectrum's last bin
  stands for half the power of the others): 0.03 bit of ENOB at ff/125 °C/1.98 V, mended in issue 52. Its integration costs 0.033 bit
  at typical (its rerun at reltol 1e-4 and 0.1 ns steps gives this file's 7.819 bits).

Cost (CPU s, one ngspice at a time, measured): opamp 0.3 s a corner x 3; settle 20 s x 2; offsets Monte Carlo 22 s
(20 runs); stage thresholds 7.5 s x 2; stage levels + sine 91-99 s x 2 (105 periods of two stages at 0.25 ns steps;
0.5 ns saves 16 s and moves residues by up to 19 uV): 250-270 CPU s for the file, in the ledger
(build/independent/pipeline_adc_checks.json).
"""
from __future__ import annotations

import importlib
import itertools
import math
import re
import resource
from pathlib import Path

import numpy as np
import pytest

from nazap.blocks import load_block
from nazap.corners import by_name
from tests.conftest import needs_ngspice, needs_pdk
from tests.independent.harness import DECKS, Ledger, agree, cases, coverage_problems, outside_ci_corners, run_mc_deck

pytestmark = [needs_ngspice, needs_pdk]

BLOCK = "pipeline_adc"
SCH = "schematic"
TT = "tt_27C_nom"
FF_HOT = "ff_125C_high"
MC_RUNS_CI = 20  # CI's short form (--mc-runs 20): the kit's Monte Carlo runs it caches
VCM_V, VR_V = 0.9, 0.3
LSB_V = 2 * VR_V / 256
# the converter's clocking, as every deck here writes it (checked against the benches' parameters below)
T_S, GAP_S, EARLY_S, EDGE_S = 50e-9, 1e-9, 1e-9, 0.2e-9

_OPAMP = ("opamp_dc_gain", "opamp_ugf", "opamp_pm")
_MC = ("margin_mc", "comparator_offset_mc", "opamp_offset_mc")
_STAGE = ("enob_stage", "dnl_stage", "inl_stage", "missing_codes_stage", "gain_error_stage", "dac_step_error_stage",
          "residue_offset_stage")

CASES: list[tuple[str, str, str, tuple[str, ...]]] = [
    ("opamp", SCH, TT, _OPAMP),
    # the lowest DC gain (57.1 dB) and UGF (117 MHz) of the 63 corners: the slow nfet, hot, low supply
    ("opamp", SCH, "sf_125C_low", ("opamp_dc_gain", "opamp_ugf")),
    # the lowest phase margin (77.9 °)
    ("opamp", SCH, "fs_m40C_high", ("opamp_pm",)),
    # settling: typical and the worst corner (0.455 LSB, failing: unmet pipeline-adc-settling-hot)
    ("settle", SCH, TT, ("settling",)), ("settle", SCH, "hh_125C_high", ("settling",)),
    # the offsets' Monte Carlo: CI's 20 runs at typical (the smallest margin of its three corners)
    ("mc", SCH, TT, _MC),
    # the stage rows: typical and ff/125 °C/1.98 V (module docstring)
    ("stage", SCH, TT, _STAGE), ("stage", SCH, FF_HOT, _STAGE),
]

TOL: dict = {  # row -> (rel, abs) for assert_agree
    # the same loop, closed and broken by injection here, held by a servo there: seen 0.03 % (gain), 0.04 % (UGF),
    # < 0.01 % (PM). A gain halved is -6 dB (10 %), a UGF read at 6 dB is half, a PM read with the phase's sign
    # flipped is 100 °: all outside.
    "opamp_dc_gain": (0.01, 0.0), "opamp_ugf": (0.02, 0.0), "opamp_pm": (0.01, 0.0),
    # the kit's larger figure is its first conversion, from stage 2 railed at 1.8 V (docstring): seen +20 % at
    # typical (0.0886 against 0.074 LSB), +11 % at hh/125 °C/1.98 V; its second conversion agrees within 5 %. 25 %:
    # a factor of 2 either way, and the smaller of the two steps reported (-61 %, -35 %), fail.
    "settling": (0.25, 0.0),
    # the same draw, an operating point in a gain of 2 against the kit's unity feedback 1.25 ns into a transient:
    # seen within 0.1 % (the loop gain's 1/A); the neighbouring seed's run is 0.2-10 mV away
    "opamp_offset_mc": (0.01, 2e-5),
    # the kit's triangle reads each threshold at the first point of its 4 mV grid at or above it (+2 mV on average,
    # added to this file's static threshold before the comparison) and moves up to 4 mV with its integration
    # (docstring): seen -0.5 .. +5.9 mV against this file's static threshold. 5 mV about the grid's mean.
    "comparator_offset_mc": (0.0, 5e-3),
    # the same readings inside the margin (either threshold may set it, either sign): seen within 5.9 mV. 7 mV:
    # 12 % of the typical 56 mV, 19 % of the worst run's 36.5 mV; the largest run (70 mV) reported as the worst
    # fails.
    "margin_mc": (0.0, 7e-3),
    # own fits over 6-7 held levels per decision, each held two periods, against the kit's ramp fit: the kit reads its
    # first level past each decision boundary while stage 2 still holds the other side's residue (a 0.27 V jump: its
    # fit's residual there +24 uV at typical, +102 and +154 uV at ff/125 °C/1.98 V, where settling is slowest), which
    # tilts its lines. Seen: gain error +5 % at typical (the kit's larger), +27 % at ff/125 °C (KNOWN below; the
    # kit's own points without those first levels give -0.275 % there, this file -0.272 %); DAC step error +11 %,
    # +17 %; the offset at VCM (read directly here) +1.0 %, +1.3 %.
    "gain_error_stage": (0.10, 0.0), "dac_step_error_stage": (0.20, 0.0), "residue_offset_stage": (0.05, 0.0),
}
# (row, corner): a disagreement with a known cause, past the row's tolerance: the band the kit's figure over this
# file's must lie in (narrow enough that a factor of 2, a half and a sign fall outside), and its cause. The check
# runs and is recorded with the cause, a figure outside the band fails, the planted faults must fall outside the
# tolerance and the band; should the figures come to agree, the test fails until the entry is removed.
KNOWN = {("gain_error_stage", FF_HOT): (1.15, 1.40, "the kit's gain error at ff/125 °C/1.98 V (-0.346 %) is 27 % larger "
                                                    "than the held-level fit's (-0.272 %): its ramp's first level past "
                                                    "each decision boundary carries +0.10..+0.15 mV of unsettled "
                                                    "residue (without those levels its own points give -0.275 %)")}
# the sets' spread over CI's 20 runs: the kit's readings add their grid and integration errors to each run
TOL_SIGMA = {"opamp_offset_mc": (0.01, 0.0), "comparator_offset_mc": (0.15, 0.0), "margin_mc": (0.15, 0.0)}
# the composed converter's rows: the kit's figure must lie within RANGE_EPS of this file's figures over every
# threshold pair the kit's ramp can report (module docstring; THRESHOLD_BAND_V). The kit's tilted lines (above: its
# gain error up to 0.074 points larger) move its composed DNL and INL by up to ~0.05 LSB (~0.6 LSB per point of
# gain error, the composition's own sensitivity): seen +0.010 / +0.011 LSB over this file's range for DNL, within /
# +0.027 LSB for INL (typical / ff/125 °C); 0.04 LSB. ENOB: the tilt costs the kit's stages 2-6 0.083 bit at
# ff/125 °C (its own samples through this file's lines give 7.916 bits against its 7.839), its SNDR counted the
# Nyquist bin's noise twice until issue 52 mended it (0.03 bit there), and its integration 0.033 bit at typical (its rerun at reltol 1e-4
# gives this file's 7.819 bits): seen 0.023 / 0.123 bit below this file's; 0.15 bit (2 %).
RANGE_EPS = {"dnl_stage": 0.04, "inl_stage": 0.04, "enob_stage": 0.15}
EQUAL = ("missing_codes_stage",)  # counts, compared for equality
# how far the kit's stage-1 decisions stray from the converged threshold (seen 5.6 mV at ff/125 °C/1.98 V)
THRESHOLD_BAND_V = 8e-3


# ---------------------------------------------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------------------------------------------
LEDGER = Ledger(BLOCK, TOL)  # the kit's figures, every comparison and deck time: build/independent/
RECORD, TIMES = LEDGER.checks, LEDGER.times
_write_record = LEDGER.fixture()
deck = LEDGER.deck


def _cases(check: str) -> list:
    return cases(CASES, check)


def kit(row: str, corner: str, rows: tuple[str, ...]) -> float:
    """The kit's figure of a row at a corner (schematic view), in the row's unit."""
    return LEDGER.kit(row, corner, SCH, rows)


def vdd_of(corner: str) -> float:
    """The corner's supply, V."""
    return by_name(corner).vdd_V(load_block(BLOCK).vdd_nominal_V)


def wrdata(path: Path) -> dict[str, np.ndarray]:
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames: {column name: values}."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    return {n: data[:, j] for j, n in enumerate(names)}


def in_known_band(row: str, corner: str, mine: float, value: float) -> bool:
    """True when (row, corner) is KNOWN and value / mine lies in its band."""
    if (row, corner) not in KNOWN or mine == 0:
        return False
    lo, hi, _ = KNOWN[(row, corner)]
    return lo <= value / mine <= hi


def reject(row: str, corner: str, mine: float, planted: float, what: str, record_only_if_close: bool = False) -> None:
    """A planted fault (the kit's figure as a faulty kit would report it) must fail the row's comparison (the
    tolerance, and a KNOWN disagreement's band); with record_only_if_close, a planted value within the tolerance (a
    set whose members lie that close) is recorded as such instead."""
    rel, abs_ = TOL[row]
    rejected = not agree(mine, planted, rel, abs_) and not in_known_band(row, corner, mine, planted)
    if record_only_if_close and not rejected:
        RECORD.append({"row": row, "view": SCH, "corner": corner, "planted": what, "value": planted,
                       "independent": mine, "rejected": None, "note": "within the tolerance: cannot show"})
        return
    RECORD.append({"row": row, "view": SCH, "corner": corner, "planted": what, "value": planted,
                   "independent": mine, "rejected": rejected})
    assert rejected, (f"{BLOCK} {row} at {corner}: the planted fault '{what}' ({planted:g}) passes against {mine:g} "
                      f"(tolerance {rel:.1%} or {abs_:g}): the check would not catch it")


def check(row: str, corner: str, mine: float, kit_value: float, note: str = "", smallest: float | None = None,
          extra_faults: dict[str, float] | None = None) -> str | None:
    """The kit's figure within TOL of this file's; the same comparison rejects the kit's figure doubled, halved and
    with its sign flipped (where it exceeds twice the absolute tolerance), each of `extra_faults`, and, for a
    largest-of-a-set row, the set's smallest (`smallest`) unless the set lies within the tolerance. A KNOWN
    disagreement must lie in its band and outside the tolerance; its reason is returned (recorded with it)."""
    rel, abs_ = TOL[row]
    known = KNOWN.get((row, corner))
    if known:
        ok, banded = agree(mine, kit_value, rel, abs_), in_known_band(row, corner, mine, kit_value)
        RECORD.append({"row": row, "view": SCH, "corner": corner, "independent": mine, "kit": kit_value, "rel": rel,
                       "abs": abs_, "ok": ok, "known_band": banded, "note": f"{note}; KNOWN: {known[2]}"})
        assert not ok, (f"{BLOCK} {row} at {corner}: the kit's {kit_value:g} now agrees with {mine:g}: remove its "
                        f"KNOWN entry")
        assert banded, (f"{BLOCK} {row} at {corner}: independent {mine:.6g} against the kit's {kit_value:.6g}: ratio "
                        f"{kit_value / mine:.3f}, outside the tolerance ({rel:.0%}) and the known disagreement's band "
                        f"{known[0]}..{known[1]}: {note}")
    else:
        try:
            LEDGER.check(row, SCH, corner, mine, kit_value, note)
        except AssertionError as e:
            raise AssertionError(f"{e}{': ' + note if note else ''}") from None
    if abs(kit_value) > 2 * abs_:
        for planted, what in ((2 * kit_value, "x2"), (0.5 * kit_value, "x0.5"), (-kit_value, "sign flip")):
            reject(row, corner, mine, planted, what)
    for what, planted in (extra_faults or {}).items():
        reject(row, corner, mine, planted, what)
    if smallest is not None:
        reject(row, corner, mine, smallest, "min for max", record_only_if_close=True)
    return known[2] if known else None


def cpu_seconds() -> float:
    """CPU time of the finished child processes so far (user + system), s."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def test_decks_keep_the_converter_clocking():
    """The decks write the converter's clocking (period, gap, early phases, edges) as the benches' parameters have
    it, and the stage deck the row's test signal (pipe_stage: 64 samples of a 29-cycle sine, its amplitude)."""
    spec = load_block(BLOCK)
    for bench in ("pipe_stage", "pipe_settle"):
        p = spec.benches[bench].params
        assert math.isclose(1 / p["fs_Hz"], T_S) and math.isclose(p["t_gap_s"], GAP_S), (bench, p)
        assert math.isclose(p["t_early_s"], EARLY_S) and math.isclose(p["t_edge_s"], EDGE_S), (bench, p)
        assert math.isclose(p["vcm_V"], VCM_V) and math.isclose(p["vr_V"], VR_V), (bench, p)
    p = spec.benches["pipe_stage"].params
    text = (DECKS / "pipeline_adc_stage.spice").read_text()
    amp, fin, delay = re.search(r"^Vsin in lev sin\(0 (\S+) (\S+)meg (\S+)n 0 0\)", text, re.M).groups()
    assert math.isclose(float(amp), p["amp_V"]) and math.isclose(float(fin) * 1e6, p["fs_Hz"] * p["n_cycles"]
                                                                  / p["n_sine"]), (amp, fin)
    assert math.isclose(float(delay) * 1e-9, N_LEVEL_PERIODS * T_S), delay
    assert sorted(int(k) for k in set(re.findall(r"\{p(\d+)\}", text))) == list(range(N_LEVEL_PERIODS))
    assert f"tran 0.02n {(N_LEVEL_PERIODS + 1 + p['n_sine'] - 1) * T_S * 1e9 + 49:g}n" in text


# ---------------------------------------------------------------------------------------------------------------
# opamp: loop gain by series injection
# ---------------------------------------------------------------------------------------------------------------
def opamp_figures(run) -> dict[str, float]:
    """DC gain (dB, from the DC sweep of the injection), |T| at 10 Hz (dB), UGF (Hz: the 0 dB crossing of |T|,
    interpolated in log f and log |T|) and phase margin (°: 180 + the unwrapped phase of T there)."""
    dc = wrdata(run.folder / "loop_dc.txt")
    a0 = -(dc["v(out)"][-1] - dc["v(out)"][0]) / (dc["v(inm)"][-1] - dc["v(inm)"][0])
    ac = wrdata(run.folder / "loop_ac.txt")
    f = ac["frequency"]
    t = ac["t_re"] + 1j * ac["t_im"]
    mag, ph = np.abs(t), np.degrees(np.unwrap(np.angle(t)))
    assert abs(ph[0]) < 1.0, f"the loop gain's phase at {f[0]:g} Hz is {ph[0]:.2f} °, not ~0: the sign is wrong"
    i = int(np.nonzero(mag < 1.0)[0][0])
    lf = np.interp(0.0, [-np.log(mag[i - 1]), -np.log(mag[i])], [np.log(f[i - 1]), np.log(f[i])])
    pm = 180.0 + float(np.interp(lf, [np.log(f[i - 1]), np.log(f[i])], [ph[i - 1], ph[i]]))
    return {"opamp_dc_gain": 20 * math.log10(a0), "a_10Hz_dB": 20 * math.log10(float(np.interp(np.log(10.0), np.log(f),
                                                                                                  mag))),
            "opamp_ugf": float(np.exp(lf)), "opamp_pm": pm, "v_out_op_V": run.figures["v_out_op_V"]}


@pytest.mark.parametrize("view,corner,rows", _cases("opamp"))
def test_opamp(view, corner, rows):
    """opamp_dc_gain (dB), opamp_ugf (Hz), opamp_pm (°) from the loop gain by series injection."""
    mine = opamp_figures(deck("pipeline_adc_opamp.spice", corner, view))
    # the DC sweep and the AC at 10 Hz see the same gain (the dominant pole is near 100 kHz)
    assert abs(mine["opamp_dc_gain"] - mine["a_10Hz_dB"]) < 0.05, mine
    note = f"output at {mine['v_out_op_V']:.5f} V in closed loop"
    for row in rows:
        k = kit(row, corner, rows)
        extra = {"gain halved": k - 20 * math.log10(2)} if row == "opamp_dc_gain" else None
        check(row, corner, mine[row], k, note, extra_faults=extra)


# ---------------------------------------------------------------------------------------------------------------
# settling
# ---------------------------------------------------------------------------------------------------------------
T_AMP_START_S = 74.7e-9  # the measured conversion's amplify phase: P1's fall (74.5-74.7 ns) closes the feedback
T_STAGE2_SAMPLES_S = T_S - GAP_S / 2 - EARLY_S + EDGE_S / 2  # P2E's fall midpoint, 48.6 ns into a period


def settle_figures(run) -> dict[str, float]:
    """Per step (a: to VREFP, b: to VREFN): the residue's error at the row's instant, t_amp = T/2 - g - e after the
    amplify phase starts (docs/pipeline_adc_analysis.md §1), against its value 199 ns into the phase, referred to the
    input (/2) in LSB; the same at the converter's own instant (stage 2's P2E fall); the settled residues (V about
    VCM); stage 2's output when it starts sampling (V)."""
    w = wrdata(run.folder / "settle.txt")
    t = w["time"]
    t_row = T_AMP_START_S + T_S / 2 - GAP_S - EARLY_S
    t_conv = T_S + T_STAGE2_SAMPLES_S
    out = {}
    for c in ("a", "b"):
        r = w[f"v(r1{c})"]
        settled = float(np.interp(T_AMP_START_S + 199e-9, t, r))
        out[f"err_{c}"] = abs(float(np.interp(t_row, t, r)) - settled) / 2 / LSB_V
        out[f"err_conv_{c}"] = abs(float(np.interp(t_conv, t, r)) - settled) / 2 / LSB_V
        out[f"residue_{c}_V"] = settled - VCM_V
        out[f"stage2_before_{c}_V"] = float(np.interp(T_S + T_S / 2 + GAP_S / 2 - 0.1e-9, t, w[f"v(r2{c})"]))
        out[f"input_{c}_V"] = float(np.interp(T_S + 20e-9, t, w[f"v(in{c})"]))
    out["settling"] = max(out["err_a"], out["err_b"])
    out["smaller"] = min(out["err_a"], out["err_b"])
    return out


@pytest.mark.parametrize("view,corner,rows", _cases("settle"))
def test_settling(view, corner, rows):
    """settling (LSB, input-referred): the larger of the two full-scale steps' errors at the row's instant."""
    mine = settle_figures(deck("pipeline_adc_settle.spice", corner, view))
    # the scenario: full-scale residues (the stage's gain is 2 less ~0.2 %, its offset a few mV), each after stage 2
    # held the opposite one
    assert math.isclose(mine["input_a_V"], VCM_V + VR_V) and math.isclose(mine["input_b_V"], VCM_V - VR_V), mine
    assert abs(mine["residue_a_V"] - VR_V) < 0.015 and abs(mine["residue_b_V"] + VR_V) < 0.015, mine
    assert mine["stage2_before_a_V"] < VCM_V - 0.8 * VR_V and mine["stage2_before_b_V"] > VCM_V + 0.8 * VR_V, mine
    note = (f"steps to +-Vr: {mine['err_a']:.4f} / {mine['err_b']:.4f} LSB at the row's 23 ns; at the converter's "
            f"sampling instant (24 ns) {mine['err_conv_a']:.4f} / {mine['err_conv_b']:.4f} LSB")
    check("settling", corner, mine["settling"], kit("settling", corner, rows), note, smallest=mine["smaller"])


# ---------------------------------------------------------------------------------------------------------------
# the offsets' Monte Carlo: the kit's draws
# ---------------------------------------------------------------------------------------------------------------
def mc_figures(run) -> dict[str, np.ndarray]:
    """Per run: the opamp offset (V), the two thresholds' errors (V, against VCM +- Vr/4) and the margin (V) as the
    row defines it, Vr/4 - max(|high error|, |low error|) - vos_gain |opamp offset|, from this file's figures."""
    p = load_block(BLOCK).benches["pipe_mc"].params
    op = {int(k): float(v) for k, v in re.findall(r"^MCOP (\d+) (\S+)", run.stdout, re.M)}
    thr = {int(k): (float(h), float(lo)) for k, h, lo in re.findall(r"^MCTHR (\d+) (\S+) (\S+)", run.stdout, re.M)}
    n = int(run.figures["runs"])
    assert sorted(op) == sorted(thr) == list(range(n)), (op, thr)
    vos = np.array([op[k] for k in range(n)])
    hi = np.array([thr[k][0] for k in range(n)]) - (p["vcm_V"] + p["vr_V"] / 4)
    lo = np.array([thr[k][1] for k in range(n)]) - (p["vcm_V"] - p["vr_V"] / 4)
    margin = p["vr_V"] / 4 - np.maximum(np.abs(hi), np.abs(lo)) - p["vos_gain"] * np.abs(vos)
    return {"opamp_offset_mc": vos, "comparator_offset_mc": hi, "thr_lo_err_V": lo, "margin_mc": margin}


def kit_grid_step_V() -> float:
    """The kit's triangle moves this much per clock period (V): 2 span over n_cycles periods each way."""
    p = load_block(BLOCK).benches["pipe_mc"].params
    return 2 * p["span_V"] / p["n_cycles"]


def check_runs(row: str, corner: str, mine: np.ndarray, theirs: np.ndarray, shift: float = 0.0) -> None:
    """Run by run (this file's figure + `shift`: the kit's reading bias), then the worst run (largest |.|; for the
    margin the smallest), the spread; then the planted faults on the whole set: every run doubled, halved, with its
    sign flipped, the seed shifted by one, must fail at least one run's comparison, and the best run reported as the
    worst must fail the worst's."""
    rel, abs_ = TOL[row]
    ind = mine + shift
    for k in range(len(mine)):
        LEDGER.record(row, SCH, corner, float(ind[k]), float(theirs[k]),
                      agree(float(ind[k]), float(theirs[k]), rel, abs_),
                      f"run {k} (this file's figure {float(mine[k]):.6g}{f' + {shift:g}' if shift else ''}; "
                      f"tolerance {rel:.0%} or {abs_:g})")
    worst = np.argmin if row == "margin_mc" else (lambda a: int(np.argmax(np.abs(a))))
    best = np.argmax if row == "margin_mc" else (lambda a: int(np.argmin(np.abs(a))))
    w_mine, w_kit = float(ind[worst(mine)]), float(theirs[worst(theirs)])
    LEDGER.record(row, SCH, corner, w_mine, w_kit, agree(w_mine, w_kit, rel, abs_), "worst run")
    reject(row, corner, w_mine, float(theirs[best(theirs)]), "best run for the worst")
    s_mine, s_kit = float(np.std(mine, ddof=1)), float(np.std(theirs, ddof=1))
    LEDGER.record(row, SCH, corner, s_mine, s_kit, agree(s_mine, s_kit, *TOL_SIGMA[row]), "sigma of the runs")
    fails = lambda planted: not all(agree(float(a), float(b), rel, abs_) for a, b in zip(ind, planted))  # noqa: E731
    for what, planted in (("x2", 2 * theirs), ("x0.5", 0.5 * theirs), ("sign flip", -theirs),
                          ("seed shifted", np.append(theirs[1:], theirs[0]))):
        RECORD.append({"row": row, "view": SCH, "corner": corner, "planted": what, "rejected": fails(planted)})
        assert fails(planted), f"{BLOCK} {row} at {corner}: the planted fault '{what}' passes every run"


@pytest.mark.parametrize("view,corner,rows", _cases("mc"))
def test_offsets_monte_carlo(view, corner, rows):
    """margin_mc, comparator_offset_mc, opamp_offset_mc on the kit's 20 draws: the draws align (run k here is the
    kit's run k, not k + 1), then each row run by run, its worst run and its spread."""
    spec = load_block(BLOCK)
    assert len({spec.row(r).bench for r in rows}) == 1, "the rows are not one bench's: one run cannot serve them"
    before = cpu_seconds()
    run = run_mc_deck("pipeline_adc_offsets_mc.spice", BLOCK, rows[0], corner, view, MC_RUNS_CI)
    TIMES.append(("pipeline_adc_offsets_mc.spice", corner, view, cpu_seconds() - before))
    mine = mc_figures(run)
    kit_runs = {}
    for row in rows:
        rr = LEDGER.kit_rows(tuple(rows), corner, view, MC_RUNS_CI)[row]
        assert not rr.errors, f"kit {row} at {corner}: {rr.errors}"
        kit_runs[row] = np.array(rr.mc_values[corner], dtype=float)
        assert len(kit_runs[row]) == len(mine[row]) == MC_RUNS_CI, (row, len(kit_runs[row]), len(mine[row]))
    # the draws align: the opamp offset (the tightest figure) agrees run by run, and not against the next seed's
    vos, theirs = mine["opamp_offset_mc"], kit_runs["opamp_offset_mc"]
    assert len(set(np.round(vos, 9))) == MC_RUNS_CI, f"runs drew the same sample: {vos}"
    shifted = sum(agree(float(vos[k]), float(theirs[k + 1]), *TOL["opamp_offset_mc"]) for k in range(MC_RUNS_CI - 1))
    assert shifted <= 1, f"{shifted} of {MC_RUNS_CI - 1} runs agree with the kit's next seed: the draws do not align"
    step = kit_grid_step_V()
    for row in rows:
        check_runs(row, corner, mine[row], kit_runs[row], shift=step / 2 if row == "comparator_offset_mc" else 0.0)


# ---------------------------------------------------------------------------------------------------------------
# stage 1: thresholds, held levels, fits, the composed converter, the sine
# ---------------------------------------------------------------------------------------------------------------
N_LEVEL_PERIODS = 40  # p0..p39 in pipeline_adc_stage.spice
LEVEL_MARGIN_V = 0.012  # a held level's distance from a threshold at least
T_READ_S = T_S - GAP_S / 2 - EARLY_S  # 48.5 ns into a period: P2E starts to fall (stage 2 samples the residue)
T_SAMPLE_S = T_S / 2 - GAP_S / 2 - EARLY_S + EDGE_S / 2  # stage 1's sampling instant, P1E's fall midpoint


def level_plan(t_lo: float, t_hi: float) -> tuple[list[float], list[int], list[int]]:
    """The held levels (V, one per period, p0..p39), the periods read and the decision each must give: 6 levels from
    VREFN to t_lo - 12 mV, 7 about VCM (VCM itself the middle one) within 12 mV of the thresholds, 6 from t_hi + 12 mV
    to VREFP; two warm-up periods at the first, then each level held two periods and read in the second."""
    m = LEVEL_MARGIN_V
    lo = np.linspace(VCM_V - VR_V, t_lo - m, 6)
    h = min(t_hi - m - VCM_V, VCM_V - t_lo - m) / 3
    mid = VCM_V + h * np.arange(-3, 4)
    hi = np.linspace(t_hi + m, VCM_V + VR_V, 6)
    levels = [*lo, *mid, *hi]
    plan = [levels[0]] * 2 + [v for v in levels for _ in range(2)]
    assert len(plan) == N_LEVEL_PERIODS
    return [float(v) for v in plan], [3 + 2 * i for i in range(len(levels))], [-1] * 6 + [0] * 7 + [1] * 6


def stage_points(run, vdd: float, periods: list[int] | np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(input at stage 1's sampling instant V, decision -1/0/+1, residue V at stage 2's sampling instant) of the given
    periods of the stage deck."""
    w = wrdata(run.folder / "stage.txt")
    t = w["time"]
    p = np.asarray(periods)
    tr = p * T_S + T_READ_S
    up = np.interp(tr, t, w["v(dp1)"]) > vdd / 2
    down = np.interp(tr, t, w["v(dn1)"]) > vdd / 2
    assert not np.any(up & down), f"DP1 and DN1 both high in periods {p[up & down]}"
    return (np.interp(p * T_S + T_SAMPLE_S, t, w["v(in)"]), up.astype(int) - down.astype(int),
            np.interp(tr, t, w["v(r1)"]))


def fit_lines(x: np.ndarray, d: np.ndarray, r: np.ndarray) -> tuple[dict, float]:
    """Per decision, the least-squares line r - VCM = b (x - VCM) + a: {d: (b, a)}, and the largest residual (V)."""
    fits, worst = {}, 0.0
    for s in (-1, 0, 1):
        m = d == s
        a_mat = np.stack([x[m] - VCM_V, np.ones(int(m.sum()))], axis=1)
        coef, *_ = np.linalg.lstsq(a_mat, r[m] - VCM_V, rcond=None)
        fits[s] = (float(coef[0]), float(coef[1]))
        worst = max(worst, float(np.max(np.abs(a_mat @ coef - (r[m] - VCM_V)))))
    return fits, worst


def stage_out(v: np.ndarray, t_lo: float, t_hi: float, fits: dict) -> tuple[np.ndarray, np.ndarray]:
    """A stage of the fitted transfer: (decision, residue V) for inputs v (V); +1 at or above t_hi, -1 below t_lo."""
    d = np.where(v >= t_hi, 1, np.where(v < t_lo, -1, 0))
    b = np.choose(d + 1, [fits[-1][0], fits[0][0], fits[1][0]])
    a = np.choose(d + 1, [fits[-1][1], fits[0][1], fits[1][1]])
    return d, VCM_V + b * (v - VCM_V) + a


def composed_codes(v: np.ndarray, t_lo: float, t_hi: float, fits: dict, first: int = 1) -> np.ndarray:
    """8-bit codes of the converter from stage `first` on (stages first..6 the fitted transfer, the ideal 2-bit flash
    on stage 6's residue at VCM - Vr/2, VCM, VCM + Vr/2): the weighted sum of the decisions (stage k weighs
    2^(7-k) LSB), the flash's count less 2, about mid-scale 128, clipped; `v` is stage `first`'s input. Returns the
    partial sum over those stages (add the earlier stages' weighted decisions)."""
    acc = np.zeros(np.shape(v), dtype=int)
    for k in range(first, 7):
        d, v = stage_out(v, t_lo, t_hi, fits)
        acc = acc + d * 2 ** (7 - k)
    flash = sum((v >= VCM_V + s * VR_V / 2).astype(int) for s in (-1, 0, 1))
    return acc + flash - 2


def code_of(x: np.ndarray, t_lo: float, t_hi: float, fits: dict) -> np.ndarray:
    """The composed converter's codes for inputs x (V)."""
    return np.clip(128 + composed_codes(np.asarray(x, dtype=float), t_lo, t_hi, fits), 0, 255)


def linearity(t_lo: float, t_hi: float, fits: dict) -> dict[str, float]:
    """Largest |DNL| and |INL| (LSB, endpoint line through the first and last transitions) and missing codes (codes
    1..254 of no input) of the composed converter: each transition k = 1..255 (the first input of a rising sweep
    with code >= k) bisected to 1e-15 V between the points of a 65537-point sweep over VCM +- 1.05 Vr. A transition
    the sweep never reaches (a residue gain under 2 leaves the end codes out) makes DNL and INL infinite."""
    x = np.linspace(VCM_V - 1.05 * VR_V, VCM_V + 1.05 * VR_V, 65537)
    c = code_of(x, t_lo, t_hi, fits)
    present = np.zeros(256, dtype=bool)
    present[np.unique(c)] = True
    k = np.arange(1, 256)
    first = np.array([int(np.argmax(c >= j)) for j in k])
    if not (np.all(c[first] >= k) and np.all(first > 0)):
        return {"dnl_stage": math.inf, "inl_stage": math.inf, "missing_codes_stage": float(np.sum(~present[1:255])),
                "dnl_min": math.inf, "inl_min": math.inf}
    lo, hi = x[first - 1].copy(), x[first].copy()
    for _ in range(48):
        mid = 0.5 * (lo + hi)
        up = code_of(mid, t_lo, t_hi, fits) >= k
        hi, lo = np.where(up, mid, hi), np.where(up, lo, mid)
    tr = hi
    lsb = (tr[-1] - tr[0]) / 254
    dnl = np.diff(tr) / lsb - 1
    inl = (tr - (tr[0] + lsb * np.arange(255))) / lsb
    monotonic = bool(np.all(np.diff(c) >= 0))
    missing = int(np.sum(dnl <= -1 + 1e-9)) if monotonic else int(np.sum(~present[1:255]))
    return {"dnl_stage": float(np.max(np.abs(dnl))), "inl_stage": float(np.max(np.abs(inl))),
            "missing_codes_stage": float(missing), "dnl_min": float(np.min(np.abs(dnl))),
            "inl_min": float(np.min(np.abs(inl)))}


def enob_sine_fit(codes: np.ndarray, n_cycles: int) -> float:
    """ENOB (bits) of a coherently sampled sine's codes: a least-squares sine of the known frequency plus an offset;
    SINAD = the fitted sine's power over the residual's; (SINAD - 1.76) / 6.02."""
    y = np.asarray(codes, dtype=float)
    n = np.arange(len(y))
    w = 2 * np.pi * n_cycles / len(y)
    a_mat = np.stack([np.cos(w * n), np.sin(w * n), np.ones(len(y))], axis=1)
    coef, *_ = np.linalg.lstsq(a_mat, y, rcond=None)
    sinad = 10 * math.log10((coef[0] ** 2 + coef[1] ** 2) / 2 / float(np.mean((y - a_mat @ coef) ** 2)))
    return (sinad - 1.76) / 6.02


def kit_threshold_candidates(t: float) -> list[float]:
    """The thresholds the kit's fit can report for a converged threshold t (V): the midpoints of its ramp's brackets
    whose upper level is the first at or above any point within THRESHOLD_BAND_V of t."""
    p = load_block(BLOCK).benches["pipe_stage"].params
    g = p["ramp_lo_V"] + np.arange(p["n_ramp"]) * (p["ramp_hi_V"] - p["ramp_lo_V"]) / (p["n_ramp"] - 1)
    j0, j1 = int(np.argmax(g >= t - THRESHOLD_BAND_V)), int(np.argmax(g >= t + THRESHOLD_BAND_V))
    assert 0 < j0 <= j1, f"threshold {t} V outside the kit's ramp"
    return [float(0.5 * (g[j - 1] + g[j])) for j in range(j0, j1 + 1)]


def stage_figures(corner: str, view: str) -> dict:
    """This file's figures of the stage rows at a corner, and the composed rows' range over the kit's threshold
    candidates."""
    thr = deck("pipeline_adc_thresholds.spice", corner, view)
    t_hi, t_lo = thr.figures["thr_hi_V"], thr.figures["thr_lo_V"]
    assert thr.figures["bracket_V"] < 2e-4, thr.figures
    plan, read, expect = level_plan(t_lo, t_hi)
    run = deck("pipeline_adc_stage.spice", corner, view,
               ".param " + " ".join(f"p{j}={v:.9g}" for j, v in enumerate(plan)))
    vdd = vdd_of(corner)
    x, d, r = stage_points(run, vdd, read)
    assert np.allclose(x, [plan[j] for j in read], atol=1e-7), "the held levels are not the plan's"
    assert list(d) == expect, f"decisions {list(d)} at the held levels {np.round(x, 4).tolist()}, expected {expect}"
    fits, resid = fit_lines(x, d, r)
    out: dict = {"t_hi": t_hi, "t_lo": t_lo, "fit_residual_V": resid, "fits": fits}
    gains = {s: (fits[s][0] / 2 - 1) * 100 for s in (-1, 0, 1)}
    out["gain_error_stage"] = max(gains.values(), key=abs)
    out["gain_error_least"] = min(gains.values(), key=abs)
    # the residue's jump at each threshold, both lines evaluated there, against Vr; referred to the input (/2)
    steps = {"hi": (fits[0][1] - fits[1][1]) + (fits[0][0] - fits[1][0]) * (t_hi - VCM_V) - VR_V,
             "lo": (fits[-1][1] - fits[0][1]) + (fits[-1][0] - fits[0][0]) * (t_lo - VCM_V) - VR_V}
    out["dac_step_error_stage"] = max(steps.values(), key=abs) / 2 / LSB_V
    out["dac_step_least"] = min(steps.values(), key=abs) / 2 / LSB_V
    at_vcm = [i for i, v in enumerate(x) if abs(v - VCM_V) < 1e-7]
    assert len(at_vcm) == 1, "no held level at VCM"
    out["residue_offset_stage"] = float(r[at_vcm[0]] - VCM_V)
    out["residue_offset_fit"] = fits[0][1]
    # the composed converter at this file's thresholds, and over the kit's candidates
    out["own"] = linearity(t_lo, t_hi, fits)
    p = load_block(BLOCK).benches["pipe_stage"].params
    n_sine, n_cycles = int(p["n_sine"]), int(p["n_cycles"])
    periods = N_LEVEL_PERIODS + 1 + np.arange(n_sine)
    xs, d1, r1 = stage_points(run, vdd, periods)
    # the row's test signal, sample by sample (64 samples of 29 cycles; sample k at (k + 1) T + t_sample after the
    # sine starts), and the ideal quantiser's ENOB on it
    fin = p["fs_Hz"] * n_cycles / n_sine
    want = VCM_V + p["amp_V"] * np.sin(2 * np.pi * fin * ((np.arange(n_sine) + 1) * T_S + T_SAMPLE_S))
    assert np.max(np.abs(xs - want)) < 1e-6, "the sine's samples are not the row's"
    out["enob_ideal"] = enob_sine_fit(np.clip(np.floor((xs - (VCM_V - VR_V)) / LSB_V), 0, 255), n_cycles)

    def enob(tl: float, th: float) -> float:
        codes = np.clip(128 + 64 * d1 + composed_codes(r1, tl, th, fits, first=2), 0, 255)
        return enob_sine_fit(codes, n_cycles)
    out["own"]["enob_stage"] = enob(t_lo, t_hi)
    cands = []
    for th, tl in itertools.product(kit_threshold_candidates(t_hi), kit_threshold_candidates(t_lo)):
        lin = linearity(tl, th, fits)
        lin["enob_stage"] = enob(tl, th)
        cands.append(((th, tl), lin))
    out["candidates"] = cands
    return out


@pytest.mark.parametrize("view,corner,rows", _cases("stage"))
def test_stage(view, corner, rows):
    """The stage rows: gain error (%), DAC step error (LSB), residue offset (V) from the held levels' lines; DNL,
    INL (LSB), missing codes (count) and ENOB (bits) of the composed converter."""
    mine = stage_figures(corner, view)
    fits = {s: (round(b, 6), round(a * 1e3, 4)) for s, (b, a) in mine["fits"].items()}
    base = (f"thresholds {mine['t_lo']:.5f} / {mine['t_hi']:.5f} V; lines (gain, offset mV) {fits}, residual "
            f"{mine['fit_residual_V'] * 1e6:.1f} uV")
    known = []
    for row in rows:
        k = kit(row, corner, rows)
        if row == "gain_error_stage":
            known.append(check(row, corner, mine[row], k, base, smallest=mine["gain_error_least"]))
        elif row == "dac_step_error_stage":
            known.append(check(row, corner, mine[row], k, base, smallest=mine["dac_step_least"]))
        elif row == "residue_offset_stage":
            known.append(check(row, corner, mine[row], k,
                               base + f"; the d = 0 line at VCM {mine['residue_offset_fit'] * 1e3:.4f} mV"))
        elif row == "missing_codes_stage":
            counts = {mine["own"][row]} | {lin[row] for _, lin in mine["candidates"]}
            LEDGER.record(row, SCH, corner, mine["own"][row], k, counts == {k},
                          f"counts over this file's and the kit's candidate thresholds {sorted(counts)} (equal)")
            RECORD.append({"row": row, "view": SCH, "corner": corner, "planted": "one code more", "value": k + 1,
                           "rejected": counts != {k + 1}})
            assert counts != {k + 1}, f"{BLOCK} {row} at {corner}: a planted extra missing code would pass"
        else:
            check_range(row, corner, mine, k)
    # a KNOWN disagreement has passed its band (and fails outside it, or once the figures agree): its reason goes
    # to the ledger with the comparison, the test passes


def check_range(row: str, corner: str, mine: dict, k: float) -> None:
    """The kit's composed figure within RANGE_EPS of this file's composed figures over the kit's threshold
    candidates; doubled, halved, sign-flipped and the smallest |DNL| or |INL| for the largest must fall outside, and
    (ENOB) the ideal quantiser's figure for the stage's too, unless it lies within RANGE_EPS (recorded as such)."""
    eps = RANGE_EPS[row]
    vals = [lin[row] for _, lin in mine["candidates"]]
    lo, hi = min(vals) - eps, max(vals) + eps
    cand = ", ".join(f"{th:.4f}/{tl:.4f} V: {lin[row]:.4f}" for (th, tl), lin in mine["candidates"])
    note = (f"this file's thresholds {mine['t_hi']:.5f} / {mine['t_lo']:.5f} V give {mine['own'][row]:.4f}; the kit's "
            f"candidates (high/low) {cand}; the kit's figure must lie in {lo:.4f}..{hi:.4f}")
    LEDGER.record(row, SCH, corner, mine["own"][row], k, lo <= k <= hi, note)
    planted = {"x2": 2 * k, "x0.5": 0.5 * k, "sign flip": -k}
    if row in ("dnl_stage", "inl_stage"):
        planted["min for max"] = mine["own"][row.replace("_stage", "_min")]
    else:
        planted["the ideal quantiser's ENOB"] = mine["enob_ideal"]
    for what, value in planted.items():
        rejected = not (lo <= value <= hi)
        if what == "the ideal quantiser's ENOB" and not rejected:  # within RANGE_EPS of the stage's: cannot show
            RECORD.append({"row": row, "view": SCH, "corner": corner, "planted": what, "value": value,
                           "range": [lo, hi], "rejected": None, "note": "within the tolerance: cannot show"})
            continue
        RECORD.append({"row": row, "view": SCH, "corner": corner, "planted": what, "value": value,
                       "range": [lo, hi], "rejected": rejected})
        assert rejected, f"{BLOCK} {row} at {corner}: the planted fault '{what}' ({value:g}) lies in {lo:g}..{hi:g}"


def test_composition_bites():
    """The composition here sees what the rows are for: the ideal stage gives DNL and INL ~0 (the transitions
    resolved exactly) and no missing code; a residue gain of 1.85 (CS 15 % under CF, docs §10's planted fault) loses
    codes; a gain of 2.1 keeps every code but widens the steps beyond 1/2 LSB; a stage gain 0.25 % short (the
    measured stage's order) gives ~0.15 LSB of DNL and twice that gain error twice the DNL; a stage as ideal as the
    quantiser gives the ideal quantiser's ENOB on the row's sine."""
    def stage(gain: float, dac: float = 1.0) -> dict:
        return {-1: (gain, dac * VR_V), 0: (gain, 0.0), 1: (gain, -dac * VR_V)}
    th, tl = VCM_V + VR_V / 4, VCM_V - VR_V / 4
    lin = linearity(tl, th, stage(2.0))
    assert lin["dnl_stage"] < 1e-6 and lin["inl_stage"] < 1e-6 and lin["missing_codes_stage"] == 0, lin
    assert linearity(tl, th, stage(1.85, 0.925))["missing_codes_stage"] > 0
    lin_h = linearity(tl, th, stage(2.1, 1.05))
    assert lin_h["missing_codes_stage"] == 0 and lin_h["dnl_stage"] > 0.5, lin_h
    d1, d2 = linearity(tl, th, stage(2 * (1 - 0.00125)))["dnl_stage"], linearity(tl, th, stage(1.995))["dnl_stage"]
    assert 0.1 < d2 < 0.2 and abs(d2 / d1 - 2) < 0.1, (d1, d2)
    p = load_block(BLOCK).benches["pipe_stage"].params
    x = VCM_V + p["amp_V"] * np.sin(2 * np.pi * p["n_cycles"] / p["n_sine"] * np.arange(p["n_sine"]) + 0.3)
    ideal_codes = np.clip(np.floor((x - (VCM_V - VR_V)) / LSB_V), 0, 255)
    assert abs(enob_sine_fit(code_of(x, tl, th, stage(2.0)), p["n_cycles"])
               - enob_sine_fit(ideal_codes, p["n_cycles"])) < 1e-9


# ---------------------------------------------------------------------------------------------------------------
# coverage: this file's rows and test_pipeline_adc_chain.py's (pipe_chain, pipe_protected) together
# ---------------------------------------------------------------------------------------------------------------
COVERED = {**{r: "test_opamp" for r in _OPAMP}, "settling": "test_settling",
           **{r: "test_offsets_monte_carlo" for r in _MC}, **{r: "test_stage" for r in _STAGE}}
CHAIN_MODULE = "tests.independent.test_pipeline_adc_chain"


def _chain_module():
    """test_pipeline_adc_chain.py's module, or None while it does not exist."""
    try:
        return importlib.import_module(CHAIN_MODULE)
    except ModuleNotFoundError as e:
        if e.name != CHAIN_MODULE:
            raise
        return None


def test_every_row_with_a_bench_is_covered():
    """Every row of the spec with a bench has a check, here or in test_pipeline_adc_chain.py, on the schematic view,
    at corners the row is measured at, with a tolerance or a rule; each test named exists in its own file."""
    chain = _chain_module()
    theirs = getattr(chain, "COVERED", {}) if chain else {}
    their_cases = list(getattr(chain, "CASES", [])) if chain else []
    their_rules = set(getattr(chain, "TOL", {})) | set(getattr(chain, "EQUAL", ())) if chain else set()
    own_ns = globals()
    problems = []
    if chain is None:
        problems.append(f"{CHAIN_MODULE.replace('.', '/')}.py does not exist: the rows of pipe_chain and "
                        f"pipe_protected have no check")
    both = sorted(set(theirs) & set(COVERED))
    if both:
        problems.append(f"rows checked in both files: {both}")
    for table, ns, where in ((COVERED, own_ns, "test_pipeline_adc.py"),
                             (theirs, vars(chain) if chain else {}, "test_pipeline_adc_chain.py")):
        for row, names in table.items():
            for name in (t.strip() for t in (names.split(",") if isinstance(names, str) else names)):
                if not callable(ns.get(name)):
                    problems.append(f"{row}: no test {name} in {where}")
    namespace = {**(vars(chain) if chain else {}), **own_ns}
    problems += coverage_problems(
        BLOCK, {**theirs, **COVERED}, list(CASES) + their_cases, namespace,
        lambda row: row in TOL or row in RANGE_EPS or row in EQUAL or row in their_rules, views=(SCH,))
    assert not problems, problems


def test_cases_are_ci_corners():
    """Each check runs where CI's short form measures the row (its figure is CI's, from the cache)."""
    out = outside_ci_corners(BLOCK, SCH, CASES)
    assert not out, f"checked where CI does not run the row: {out}"
