"""pipeline_adc: an independent check of the whole-converter rows and the protected-input rows of
specs/pipeline_adc.yaml (issue 52). The stage, opamp, settling and offset rows are checked in
tests/independent/test_pipeline_adc.py, which imports COVERED, CASES and TOL from here.

Each check runs a plain ngspice deck of its own (tests/independent/decks/pipeline_adc_chain_*.spice and
pipeline_adc_prot_*.spice: no jinja, nothing from benches/, its own stimulus, read here in Python) and holds the
kit's figure for the same row and corner (tests.faultcheck.measure in CI's form: the short form's runs in the cache,
pipe_protected's under the tag @ci) to it.

  rows                          kit (benches/)                             here
  enob_chain, code_errors_chain the whole converter, a coherent 8.125 MHz  the whole converter, 8.125 MHz at another
  (pipe_chain)                  sine at phase 0, reltol 1e-3; codes        phase (95.625 deg: its 32 sampled phases
                                aligned and corrected by nazap.pipeline,   interleave the kit's), reltol 1e-4 and KLU;
                                SNDR from an FFT, code errors against the  decisions read mid-window at a latency
                                3-parameter fit of the codes               derived here from the clocking (and checked
                                                                           against every other latency), the input
                                                                           rebuilt in LSB from the redundancy,
                                                                           4-parameter least-squares sine fit (IEEE
                                                                           1241), code errors against that fit
  power (pipe_chain)            .meas avg of the sources' power over the   the sources' power integrated over the 32
                                32 sample periods                          sample periods of this deck's run, numpy
  enob_protected_rsrc,          stage 1 and stage 2 at transistor level    the input network alone: R_S, the extracted
  enob_loss_1k/3k_protected,    per case (bare; esd_in_1v8 extracted       esd_in_1v8 and stage 1's sampling network
  r_src_max_protected,          behind 1 and 3 kohm at 9.375 MHz, 1 kohm   (the design's switches, bootstrap and MIMs;
  fin_max_protected             at 3.125 MHz in CI's form), a 12-level     a linear opamp, an ideal sub-ADC); the
  (pipe_protected)              ramp fitting stage 1, the stage-composed   sample each case's top plate took, ideally
                                converter's codes of a 32-sample sine,     quantised (8 bits) at 64 quantiser offsets:
                                ENOB by FFT; decisions on its cases        ENOB from the mean noise power, the loss
                                                                           against the bare case, the decisions on
                                                                           the kit's grid (CI's cases) from these

Corners (CI's short form runs these rows at typical, ss/-40 °C/1.62 V and ff/125 °C/1.98 V for pipe_chain, and at
ss/-40 °C/1.62 V and ff/125 °C/1.98 V for pipe_protected: the kit's figures are CI's, from its cache):
- chain: ss_m40C_low, where enob_chain is lowest and fails (7.449 bits against 7.5: the bottom-plate switches'
  input-dependent lag, docs/pipeline_adc_analysis.md §2, §7; unmet pipeline-adc-bottom-plate-bootstrap) and the
  stages' comparators decide slowest; and ff_125C_high, where power is highest (1.425 mW against the 2 mW limit)
  and DNL/INL and the gain error are largest. The typical corner lies between them in every chain figure (7.83
  bits, 1.24 mW) and a third run (~110 CPU s) would not fit the file's budget.
- protected: both of its corners, ss_m40C_low (the largest losses: slow switches) and ff_125C_high (the
  protection's largest capacitance and leakage); the input-network deck is cheap.

Cost (CPU s, two runs on a shared 8-core machine): chain 103-113 at ss and 96-101 at ff (38 periods of the whole
converter at reltol 1e-4; at reltol 1e-3 the decisions are not converged, see the deck), protected 17-19 a corner:
234-251 in all. The kit's pipe_protected run (~9 min in CI's form) is read from the cache, never re-run.

Agreement (kit / here): enob_chain 7.449 / 7.406 bits at ss, 7.779 / 7.768 at ff (the ideal quantiser gives 8.054
on the kit's record, 7.812 on this one); code_errors_chain 0 / 0;
power 1.0798 / 1.0815 mW at ss, 1.4253 / 1.4235 mW at ff. Protected, ss: enob_protected_rsrc 6.425 / 6.521 bits,
enob_loss_3k 0.860 / 0.899 bit, enob_loss_1k 0.177 / 0.444 bit (not matched: RULES), r_src_max 1 kohm / 1 kohm,
fin_max 9.375 / 9.375 MHz; ff: 7.805 / 7.905 bits, 0.0002 / 0.112, -0.033 / 0.064 bit, 3 kohm / 3 kohm,
9.375 / 9.375 MHz.

Measured in development (not repeated here), on the method:
- the reconstruction of this file applied to the kit's own raw waveforms gives the kit's enob_chain at ss
  (7.449 bits); the kit's stimulus in this file's deck at reltol 1e-4 gives 7.449 bits with either solver.
- the input-network deck driven with the kit's own sample phases gives, record for record, losses of 0.12 / 0.90
  / 0.30 bit (1 kohm, 3 kohm at 9.375 MHz, 1 kohm at 3.125 MHz) at ss against the kit's 0.18 / 0.86 / 0.37, and a
  bare ENOB of 7.36 against the kit's 7.28: the kit's losses are the input network's physics; the differences in
  the rows are the records'.
- a 32-sample ENOB is a random figure of its record: the same samples quantised at 64 offsets give losses at ss
  from 0.07 to 1.01 bit at 1 kohm (sigma 0.24 bit), 0.67 to 1.45 at 3 kohm (0.22), -0.18 to 0.54 at 1 kohm and
  3.125 MHz (0.17); at ff sigma 0.12-0.20. Here the losses are those of the mean noise power over the offsets (what
  a record gives on average), the kit's are one record's. Sub-records of a 64-sample chain run spread the chain's
  ENOB over 7.09-7.51 bits at ss and 7.81-8.05 at ff.

The grid rows and a factor of 2 in the loss (the decisions: the largest R_S, f_in whose loss stays within 0.5 bit):
at ss the kit's 3 kohm loss halved (0.43) would make r_src_max 3 kohm, its 1 kohm loss doubled (0.35) would not
move it; this file's 1 kohm loss (0.44) doubled would make it 0 and its 9.375 MHz loss doubled would make fin_max
3.125 MHz; the kit's 3.125 MHz loss (0.37) doubled would make fin_max 0. So at ss both decisions turn on a factor
of 2 of some loss, and this file's 1 kohm loss lies 0.06 bit under the 0.5-bit line (the kit's 0.32 under it): the
decisions agree, with that margin. At ff every loss is under 0.12 bit: a factor of 2 moves no decision.

Tolerances (TOL; each argued there). What cannot be matched within a tolerance that catches a factor of 2 is said
there and checked by a rule of its own (RULES), never by a tolerance past 25 %.
"""
from __future__ import annotations

import math
import re

import numpy as np
import pytest

from nazap import short_form
from nazap.bench import dut_netlist
from nazap.blocks import load_block
from nazap.corners import by_name
from tests.conftest import needs_ngspice, needs_pdk
from tests.independent.harness import DECKS, Ledger, agree, cases, coverage_problems, outside_ci_corners

pytestmark = [needs_ngspice, needs_pdk]

BLOCK = "pipeline_adc"
SCH = "schematic"
SS, FF = "ss_m40C_low", "ff_125C_high"

_CHAIN = ("enob_chain", "code_errors_chain", "power")
_PROT = ("r_src_max_protected", "fin_max_protected", "enob_protected_rsrc", "enob_loss_1k_protected",
         "enob_loss_3k_protected")

CASES: list[tuple[str, str, str, tuple[str, ...]]] = [
    # the whole converter: ss/-40 °C/1.62 V (enob_chain lowest, failing) and ff/125 °C/1.98 V (power highest)
    ("chain", SCH, SS, _CHAIN),
    ("chain", SCH, FF, _CHAIN),
    # the protection's cost: both corners of the rows' own set
    ("protected", SCH, SS, _PROT),
    ("protected", SCH, FF, _PROT),
]

TOL: dict = {  # row -> (rel, abs) for the comparisons (Ledger.check)
    # ENOB of two different 32-sample records of the same converter: sub-records of a 64-sample run here spread
    # over 7.09-7.51 bits at ss and 7.81-8.05 at ff (the ideal quantiser alone: 7.8-8.2 bits over records, §7); this
    # file's coherent record (its phases interleaving the kit's) came within 0.05 bit at both corners. 4 % (0.30 bit)
    # catches a factor of 2 of the figure and a factor of 2 in the noise power (0.5 bit), not the record's spread.
    "enob_chain": (0.04, 0.0),
    # a count: equal (the kit's 0 at both corners; a planted code error fails)
    "code_errors_chain": (0.0, 0.0),
    # the same supply and reference currents over 32 periods of another sine, reltol 1e-4 against the kit's 1e-3:
    # seen within 0.2 % (0.02 % at equal reltol); 2 %
    "power": (0.02, 0.0),
    # the lowest protected ENOB: one record's against the mean over quantiser offsets (sigma 0.05-0.13 bit over
    # offsets), and stage 1's static errors (gain, DAC steps) this file's ideal MDAC leaves out (the kit's bare ENOB at
    # ff is 0.28 bit under its ideal quantiser's on the same samples): 5 % (0.32-0.39 bit), which catches a factor
    # of 2 and a 3 dB error (0.5 bit)
    "enob_protected_rsrc": (0.05, 0.0),
    # the loss at 3 kohm (0.86 bit at ss): the mean-noise figure against one record (records here: sigma 0.22
    # bit): 25 % (0.22 bit) catches a factor of 2 and the sign. At ff both figures are ~0 (kit 0.0002, here 0.11):
    # 0.2 bit absolute, the spread of one record there (sigma 0.13-0.20 bit over the quantiser's offsets); a factor
    # of 2 or a sign of ~0 cannot show there, a loss of the 10 kohm case's size (2.3 bits) or in dB would.
    "enob_loss_3k_protected": (0.25, 0.2),
    # the loss at 1 kohm: at ff as the 3 kohm row (kit -0.03, here 0.06). At ss (kit 0.18, here 0.44 bit) the
    # figure is smaller than the spread of one 32-sample record (sigma 0.24 bit): no tolerance under 25 % holds
    # it; RULES[("enob_loss_1k_protected", SS)] holds it there (see there)
    "enob_loss_1k_protected": (0.25, 0.2),
    # grid decisions (the largest R_S, f_in of the kit's grid within 0.5 bit): equal
    "r_src_max_protected": (0.0, 0.0),
    "fin_max_protected": (0.0, 0.0),
}

# rows (and corners) compared by a rule instead of TOL, with the reason
RULES = {
    # the loss at 1 kohm at ss: the kit's one 32-sample record (0.18 bit) against this file's mean-noise figure
    # (0.44 bit); the same samples quantised at 64 offsets (the same offset for the bare and the protected case, as
    # the kit's two cases share their sample phases) give records from 0.07 to 1.01 bit, sigma 0.24 bit: the kit's
    # figure must lie within 2 sigma of this file's. A sign flip fails (0.62 bit away); a factor of 2 (0.35 bit) or
    # of 1/2 (0.09 bit) does not: no comparison of one 32-sample record can show it at this size of loss.
    ("enob_loss_1k_protected", SS): "within 2 sigma of this file's 32-sample records",
}

COVERED = {**{r: "test_chain" for r in _CHAIN}, **{r: "test_protected" for r in _PROT}}

LEDGER = Ledger(BLOCK, TOL, name="pipeline_adc_chain")  # the kit's figures, every comparison and deck time: build/independent/
RECORD = LEDGER.checks
_write_record = LEDGER.fixture()

SPEC = load_block(BLOCK)
VCM, VR = 0.9, 0.3
LSB = 2 * VR / 256
T = 50e-9  # the clock period, s
GAP, EARLY, EDGE = 1e-9, 1e-9, 0.2e-9
T_SAMPLE = T / 2 - GAP / 2 - EARLY + EDGE / 2  # the sampling edge (P1E's fall, its middle) within a period, s


def _cases(check: str) -> list:
    return cases(CASES, check)


def wrdata(path) -> dict[str, np.ndarray]:
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames: {column name: values}."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    return {n: data[:, j] for j, n in enumerate(names)}


def sine_fit(y: np.ndarray, t_s: np.ndarray, f_Hz: float, iterations: int = 20) -> tuple[np.ndarray, float, float]:
    """Four-parameter least-squares sine fit (IEEE 1241: amplitude, phase, offset and frequency, Gauss-Newton from
    the three-parameter fit at f_Hz) of samples y taken at t_s (s). Returns (the fitted samples, the amplitude in
    y's unit, the frequency in Hz)."""
    w = 2 * np.pi * f_Hz
    basis = lambda w: np.stack([np.cos(w * t_s), np.sin(w * t_s), np.ones_like(t_s)], axis=1)  # noqa: E731
    c, *_ = np.linalg.lstsq(basis(w), y, rcond=None)
    for _ in range(iterations):
        a, b = c[0], c[1]
        jac = np.column_stack([basis(w), (-a * np.sin(w * t_s) + b * np.cos(w * t_s)) * t_s])
        step, *_ = np.linalg.lstsq(jac, y, rcond=None)
        c, dw = step[:3], step[3]
        w += dw
        if abs(dw) < 1e-12 * w:
            break
    c, *_ = np.linalg.lstsq(basis(w), y, rcond=None)
    return basis(w) @ c, float(math.hypot(c[0], c[1])), w / (2 * np.pi)


def enob_from(signal_power: float, noise_power: float) -> float:
    """ENOB (bits) from the signal's power and the noise and distortion power (same unit): (SINAD - 1.76) / 6.02."""
    return (10 * math.log10(signal_power / noise_power) - 1.76) / 6.02


def check_and_plant(row: str, corner: str, mine: float, kit_value: float, plants: dict[str, float],
                    note: str = "") -> None:
    """Hold the kit's figure to this file's within TOL[row], then plant each fault (name: the kit's figure as a
    faulty kit would report it) and assert that the same comparison rejects it."""
    LEDGER.check(row, SCH, corner, mine, kit_value, note)
    rel, abs_ = TOL[row]
    for what, planted in plants.items():
        rejected = not agree(mine, planted, rel, abs_)
        RECORD.append({"row": row, "view": SCH, "corner": corner, "planted": what, "value": planted,
                       "independent": mine, "rejected": rejected})
        assert rejected, (f"{BLOCK} {row} at {corner}: the planted fault '{what}' ({planted:g}) passes against "
                          f"{mine:g} (tolerance {rel:.0%} or {abs_:g}): the check would not catch it")


def factor_and_sign(kit_value: float) -> dict[str, float]:
    """The kit's figure doubled, halved and with its sign flipped."""
    return {"x2": 2 * kit_value, "x0.5": 0.5 * kit_value, "sign flip": -kit_value}


# ---------------------------------------------------------------------------------------------------------------
# the whole converter
# ---------------------------------------------------------------------------------------------------------------
N_WARM, N_CHAIN = 2, 32  # the chain deck's warm-up periods and samples (periods 2..33)
F_CHAIN = 8.125e6  # the chain deck's tone, Hz (13 cycles in 32 samples, the row's)
N_STAGES = 6


def read_window_s(stage: int) -> float:
    """The instant (s, within the period its decision belongs to) at which a stage's decision is read: the middle
    of its amplify phase. Odd stages amplify while P1 is low, from P1's fall (T/2 - gap/2) to P1's next rise
    (T + gap/2); even stages while P2 is low, from P2's fall (T - gap/2) to P2's next rise (3T/2 + gap/2). The
    flash (stage 7 here) evaluates while P1B is high: the odd stages' window."""
    return 3 * T / 4 if stage % 2 else 5 * T / 4


def latency_periods(stage: int) -> int:
    """Periods between the sample an input takes in stage 1 (period j) and the period whose window holds its
    decision in `stage` (1..6; 7 the flash). Stage 1 samples in P1 of period j and amplifies until P1 of j + 1;
    stage 2 samples that residue in P2 of period j; stage 3 in P1 of j + 1 (stage 2 amplifies from P2's fall in
    period j through P2 of j + 1) ... so stage m samples in period j + (m - 1) // 2; the flash latches at P1's fall
    of period j + 3, while stage 6 (sampled in P2 of j + 2) amplifies."""
    return 3 if stage == N_STAGES + 1 else (stage - 1) // 2


def chain_codes(w: dict, vdd: float, latency: dict[int, int] | None = None) -> np.ndarray:
    """The converter's output (LSB about VCM) for the deck's samples: each stage's decision d (+1: DP high, -1: DN
    high) and the flash's count f of thermometer outputs high, read in their windows at their latency (`latency`
    overrides some), and the redundancy undone: with r_k = VCM + 2 (r_(k-1) - VCM) - d_k Vr, the input is
    VCM + Vr (sum d_k 2^-k) + (r_6 - VCM) / 2^6, and the flash places r_6 - VCM at (f - 1.5) Vr / 2; in LSB
    (Vr / 128): sum d_k 2^(7-k) + f - 1.5, clipped to the 8-bit range."""
    j = N_WARM + np.arange(N_CHAIN)
    lat = {m: latency_periods(m) for m in range(1, N_STAGES + 2)}
    lat.update(latency or {})

    def high(name: str, t: np.ndarray) -> np.ndarray:
        return (np.interp(t, w["time"], w[name]) > vdd / 2).astype(int)

    x = np.zeros(N_CHAIN)
    for m in range(1, N_STAGES + 1):
        t = (j + lat[m]) * T + read_window_s(m)
        x += (high(f"v(dp{m})", t) - high(f"v(dn{m})", t)) * 2.0 ** (7 - m)
    t = (j + lat[N_STAGES + 1]) * T + read_window_s(N_STAGES + 1)
    x += sum(high(f"v(t{k})", t) for k in (1, 2, 3)) - 1.5
    return np.clip(x, -127.5, 127.5)


def chain_figures(run, corner: str) -> dict[str, float]:
    """enob_chain (bits), code_errors_chain (count of samples more than the row's code_error_LSB from the fit) and
    power (W) of the chain deck's run, with the ideal quantiser's ENOB on the same input samples and the largest
    deviation from the fit (LSB)."""
    w = wrdata(run.folder / "chain.txt")
    vdd = by_name(corner).vdd_V(SPEC.vdd_nominal_V)
    j = N_WARM + np.arange(N_CHAIN)
    t_s = j * T + T_SAMPLE
    y = chain_codes(w, vdd)
    fit, amp, f = sine_fit(y, t_s, F_CHAIN)
    assert abs(f / F_CHAIN - 1) < 1e-3, f"the fitted tone {f:g} Hz is not the deck's {F_CHAIN:g} Hz"
    res = y - fit
    lim = float(SPEC.benches["pipe_chain"].params["code_error_LSB"])
    x_in = np.interp(t_s, w["time"], w["v(vin)"])
    q = np.clip(np.floor((x_in - (VCM - VR)) / LSB), 0, 255)
    fq, aq, _ = sine_fit(q, t_s, F_CHAIN)
    # power: each source delivers -V I (ngspice's branch current flows into the + terminal), over the sample periods
    p = -(vdd * w["i(vdd)"] + 1.2 * w["i(vrp)"] + 0.6 * w["i(vrn)"] + VCM * w["i(vcm)"])
    t0, t1 = N_WARM * T, (N_WARM + N_CHAIN) * T
    tt = w["time"]
    energy = np.concatenate([[0.0], np.cumsum(np.diff(tt) * (p[1:] + p[:-1]) / 2)])  # J since t = 0, trapezoidal
    power = float((np.interp(t1, tt, energy) - np.interp(t0, tt, energy)) / (t1 - t0))
    return {"enob_chain": enob_from(amp ** 2 / 2, float(np.mean(res ** 2))),
            "code_errors_chain": float(np.sum(np.abs(res) > lim)), "power": power,
            "enob_ideal": enob_from(aq ** 2 / 2, float(np.mean((q - fq) ** 2))),
            "fit_dev_max_LSB": float(np.max(np.abs(res))), "residual_LSB2": float(np.mean(res ** 2))}


def alignment_is_the_derived_one(run, corner: str) -> list[str]:
    """The latency derived from the clocking is the one the data prefer: changing any one stage's (or the flash's)
    latency to another of 0..4 periods raises the residual of the sine fit (the decisions then belong to other
    samples). Returns what disagrees."""
    w = wrdata(run.folder / "chain.txt")
    vdd = by_name(corner).vdd_V(SPEC.vdd_nominal_V)
    t_s = (N_WARM + np.arange(N_CHAIN)) * T + T_SAMPLE

    def residual(latency: dict[int, int]) -> float:
        y = chain_codes(w, vdd, latency)
        return float(np.mean((y - sine_fit(y, t_s, F_CHAIN)[0]) ** 2))
    best = residual({})
    out = []
    for m in range(1, N_STAGES + 2):
        for lat in range(5):
            if lat != latency_periods(m) and residual({m: lat}) <= 1.2 * best:
                out.append(f"stage {m} at latency {lat}: residual {residual({m: lat}):.3g} against {best:.3g} LSB^2")
    return out


@pytest.mark.parametrize("view,corner,rows", _cases("chain"))
def test_chain(view, corner, rows):
    run = LEDGER.deck("pipeline_adc_chain_sine.spice", corner, view)
    wrong = alignment_is_the_derived_one(run, corner)
    assert not wrong, f"{BLOCK} chain at {corner}: another alignment fits as well: {wrong}"
    mine = chain_figures(run, corner)
    note = (f"this record's ideal quantiser {mine['enob_ideal']:.3f} bits, largest deviation "
            f"{mine['fit_dev_max_LSB']:.3f} LSB")
    for row in rows:
        k = LEDGER.kit(row, corner, view, rows)
        plants = {"one code error": k + 1} if row == "code_errors_chain" else factor_and_sign(k)
        check_and_plant(row, corner, mine[row], k, plants, note)


# ---------------------------------------------------------------------------------------------------------------
# the protection's cost
# ---------------------------------------------------------------------------------------------------------------
N_WARM_P, N_PROT = 3, 32  # the input-network deck's warm-up periods and samples (periods 3..34)
# the deck's cases: index -> (R_S in ohm, protected, cycles in N_PROT samples); 0 ohm / unprotected is the bare input
PROT_CASES = {0: (0.0, False, 15), 1: (1000.0, True, 15), 2: (3000.0, True, 15), 3: (0.0, False, 5),
              4: (1000.0, True, 5)}
OFFSETS = np.arange(64) / 64  # the ideal quantiser's offsets, LSB


def kit_cases() -> list[dict]:
    """The cases of the kit's pipe_protected run the compared figures come from: CI's form (SHORT_BENCH) where it
    has one, else the spec's."""
    short = short_form.SHORT_BENCH.get((BLOCK, SCH), {}).get("pipe_protected", {})
    return list(short.get("cases", SPEC.benches["pipe_protected"].params["cases"]))


def sampled_values(run) -> dict[int, np.ndarray]:
    """The value (V) each case's top plate sampled in each period: (VOUT + VDAC) / 2 at the end of the amplify
    phase, 1 ns before P1 rises again."""
    w = wrdata(run.folder / "sampler.txt")
    t = (N_WARM_P + np.arange(N_PROT) + 1) * T - 1e-9
    return {i: (np.interp(t, w["time"], w[f"v(o{i})"]) + np.interp(t, w["time"], w[f"v(d{i})"])) / 2
            for i in PROT_CASES}


def quantised_noise(x: np.ndarray, cycles: int) -> tuple[np.ndarray, np.ndarray]:
    """(signal power, noise and distortion power), LSB^2, of the ideal 8-bit quantiser's codes of the samples x (V)
    at each offset of OFFSETS, each from a four-parameter sine fit."""
    t_s = (N_WARM_P + np.arange(N_PROT)) * T + T_SAMPLE
    f = 20e6 * cycles / N_PROT
    sig, noise = [], []
    for o in OFFSETS:
        q = np.clip(np.floor((x - (VCM - VR)) / LSB + o), 0, 255)
        fit, amp, _ = sine_fit(q, t_s, f)
        sig.append(amp ** 2 / 2)
        noise.append(float(np.mean((q - fit) ** 2)))
    return np.array(sig), np.array(noise)


def protected_figures(run) -> dict:
    """Per case: ENOB (bits) from the mean signal and noise power over the quantiser's offsets; per protected case
    the loss against the bare case of its tone (bits) and the loss of each offset's record (bits, same offset for
    both); and the sampled values' largest distance from the source's at the sampling edge (V, bare cases)."""
    x = sampled_values(run)
    w = wrdata(run.folder / "sampler.txt")
    t_s = (N_WARM_P + np.arange(N_PROT)) * T + T_SAMPLE
    out: dict = {"enob": {}, "loss": {}, "records": {}}
    per = {}
    for i, (_, _, m) in PROT_CASES.items():
        s, n = quantised_noise(x[i], m)
        per[i] = (s, n)
        out["enob"][i] = enob_from(float(s.mean()), float(n.mean()))
    for i, (r, esd, m) in PROT_CASES.items():
        if not esd:
            continue
        bare = next(b for b, (rb, eb, mb) in PROT_CASES.items() if not eb and mb == m)
        out["loss"][i] = out["enob"][bare] - out["enob"][i]
        (sb, nb), (sp, np_) = per[bare], per[i]
        out["records"][i] = np.array([enob_from(a, b) - enob_from(c, d) for a, b, c, d in zip(sb, nb, sp, np_)])
    out["bare_lag_V"] = max(float(np.max(np.abs(x[i] - np.interp(t_s, w["time"], w[f"v(s{i})"]))))
                            for i in (0, 3))
    return out


def largest_within(losses: dict[float, list[float]], drop: float) -> float:
    """The largest key (ascending) up to which every loss is within `drop` bits; 0 when the first key's is not."""
    best = 0.0
    for key in sorted(losses):
        if max(losses[key]) > drop:
            break
        best = key
    return best


def case_index(r_ohm: float, cycles: int) -> int:
    """This deck's case of a protected (R_S, tone); fails when the deck has none (the kit's grid must be covered)."""
    found = [i for i, (r, esd, m) in PROT_CASES.items() if esd and r == r_ohm and m == cycles]
    assert found, f"the deck has no case R_S = {r_ohm:g} ohm at {cycles} cycles, which the kit's grid holds"
    return found[0]


@pytest.mark.parametrize("view,corner,rows", _cases("protected"))
def test_protected(view, corner, rows):
    extra = f".include {dut_netlist(load_block('esd_in_1v8'), 'extracted')}"
    run = LEDGER.deck("pipeline_adc_prot_sampler.spice", corner, view, extra)
    mine = protected_figures(run)
    # the read-out is the sample: the bare cases' sampled values follow the source within the switches' lag
    assert mine["bare_lag_V"] < 0.02, f"sampled values {mine['bare_lag_V']:.3g} V from the source: read-out wrong"
    params = SPEC.benches["pipe_protected"].params
    m0, drop, r_fin = int(params["n_cycles"]), float(params["enob_drop_bits"]), float(params["fin_r_ohm"])
    grid = [c for c in kit_cases() if c.get("esd")]
    by_r = {float(c["r_ohm"]): [mine["loss"][case_index(float(c["r_ohm"]), m0)]]
            for c in grid if int(c.get("m", m0)) == m0}
    by_f = {20e6 * int(c.get("m", m0)) / N_PROT: [mine["loss"][case_index(r_fin, int(c.get("m", m0)))]]
            for c in grid if float(c["r_ohm"]) == r_fin}
    i1k, i3k = case_index(1000.0, m0), case_index(3000.0, m0)
    prot = [i for i, (_, esd, _) in PROT_CASES.items() if esd]
    figures = {"r_src_max_protected": largest_within(by_r, drop), "fin_max_protected": largest_within(by_f, drop),
               "enob_protected_rsrc": min(mine["enob"][i] for i in prot),
               "enob_loss_1k_protected": mine["loss"][i1k], "enob_loss_3k_protected": mine["loss"][i3k]}
    note = ("losses here " + ", ".join(f"{PROT_CASES[i][0]:g} ohm/{PROT_CASES[i][2]} cycles {mine['loss'][i]:.3f}"
                                       for i in prot) + " bit")
    for row in rows:
        k = LEDGER.kit(row, corner, view, rows)
        if (row, corner) in RULES:
            check_record_spread(row, corner, mine["records"][i1k], figures[row], k)
            continue
        rel, abs_ = TOL[row]
        if row == "r_src_max_protected":
            plants = {**factor_and_sign(k), **({"min for max": min(by_r)} if k != min(by_r) else {})}
        elif row == "fin_max_protected":
            plants = {**factor_and_sign(k), **({"min for max": min(by_f)} if k != min(by_f) else {})}
        elif abs(k) > 2 * abs_:
            plants = factor_and_sign(k)
        else:
            plants = {}  # a figure of ~0 (within the absolute tolerance) has no factor or sign to plant
        if row == "enob_protected_rsrc":
            highest = max(mine["enob"][i] for i in prot)
            if not agree(figures[row], highest, rel, abs_):  # the cases lie apart: the best reported for the worst
                plants["max for min"] = highest
        check_and_plant(row, corner, figures[row], k, plants, note)


def check_record_spread(row: str, corner: str, records: np.ndarray, mine: float, kit_value: float) -> None:
    """RULES' rule: the kit's one-record figure within 2 sigma of this file's figure, sigma the spread of this
    file's 32-sample records (the same samples quantised at each offset); the kit's figure with its sign flipped
    must fall outside. Records whether a factor of 2 or 1/2 would pass (they do: the reason for the rule)."""
    sigma = float(records.std())
    inside = lambda v: abs(v - mine) <= 2 * sigma  # noqa: E731
    LEDGER.record(row, SCH, corner, mine, kit_value, inside(kit_value),
                  f"the kit's one record within 2 sigma ({2 * sigma:.3f} bit) of this file's figure; this file's "
                  f"records {records.min():.3f}..{records.max():.3f} bit")
    for what, planted in factor_and_sign(kit_value).items():
        RECORD.append({"row": row, "view": SCH, "corner": corner, "planted": what, "value": planted,
                       "independent": mine, "rejected": not inside(planted)})
    assert not inside(-kit_value), (f"{BLOCK} {row} at {corner}: the kit's figure with its sign flipped "
                                    f"({-kit_value:g}) lies within 2 sigma of {mine:g}: the rule would not catch it")


# ---------------------------------------------------------------------------------------------------------------
# the decks hold what the test reads, and the coverage
# ---------------------------------------------------------------------------------------------------------------
def test_decks_hold_the_tones_and_cases():
    """The chain deck's tone is F_CHAIN at the row's amplitude; the input-network deck's cases are PROT_CASES (R_S,
    protection and tone of each copy), their tones those of the kit's bench (fs m / n_sine)."""
    chain = (DECKS / "pipeline_adc_chain_sine.spice").read_text()
    amp = SPEC.benches["pipe_chain"].params["amp_V"]
    assert re.search(rf"^Vin vin 0 sin\(0\.9 {amp} {F_CHAIN / 1e6:g}meg ", chain, re.M), "chain deck's tone"
    prot = (DECKS / "pipeline_adc_prot_sampler.spice").read_text()
    params = SPEC.benches["pipe_protected"].params
    for i, (r, esd, m) in PROT_CASES.items():
        f = float(params["fs_Hz"]) * m / int(params["n_sine"])
        assert re.search(rf"^Vs{i} s{i} 0 sin\({{vcm}} {{amp}} {f / 1e6:g}meg ", prot, re.M), f"case {i}'s tone"
        if esd:
            assert re.search(rf"^XI{i} s{i} i{i} vdd prot_in R={r / 1e3:g}k$", prot, re.M), f"case {i}'s R_S"
        else:
            assert re.search(rf"^X{i} s{i} s{i} ", prot, re.M), f"case {i} is not bare"
    assert re.search(rf"^\.param vcm={VCM} vr={VR} amp={params['amp_V']} ", prot, re.M)


def test_latency_matches_the_designs_description():
    """The latencies derived here are those the design's header states: odd stage m amplifies through P2 of period
    j + (m - 1) / 2, even stage m through P1 of period j + m / 2 (the window that starts in the period before),
    the flash latches at P1's fall of period j + 3."""
    assert [latency_periods(m) for m in range(1, 8)] == [0, 0, 1, 1, 2, 2, 3]
    # a window's middle lies inside the phase it belongs to: odd windows in P2 (T/2 + gap/2 .. T - gap/2), even
    # windows in the next period's P1 (T + gap/2 .. 3T/2 - gap/2)
    assert T / 2 + GAP / 2 < read_window_s(1) < T - GAP / 2
    assert T + GAP / 2 < read_window_s(2) < 3 * T / 2 - GAP / 2


def test_every_chain_and_protected_row_is_covered():
    """Every row of pipe_chain and pipe_protected has a check here at corners CI runs it at, with a tolerance or a
    rule; the block's other rows are test_pipeline_adc.py's."""
    mine = {r.id for r in SPEC.rows if r.bench in ("pipe_chain", "pipe_protected")}
    assert set(COVERED) == mine
    others = sorted(r.id for r in SPEC.rows if r.bench is not None and r.id not in mine)
    problems = coverage_problems(BLOCK, COVERED, CASES, globals(), lambda row: row in TOL, views=(SCH,))
    problems = [p for p in problems if p != f"rows without a check: {others}; checks of no row: []"]
    assert not problems, problems
    out = outside_ci_corners(BLOCK, SCH, CASES)
    assert not out, f"checked where CI does not run the row: {out}"
