"""pipeline_adc: planted faults make their rows fail on measured figures, and the design passes the same rows
(docs/pipeline_adc_analysis.md §10). The read-out (alignment, redundancy correction, the stage-composed
converter) is checked against ideal stages without a simulator.

Each fault test is two-sided (tests/faultcheck.py): the committed design and the faulted copy run the same rows,
corners and Monte Carlo runs; the design passes each row with finite figures, the faulted copy gives a finite
figure past the limit at a named corner with no run error. An unmet-listed row (settling) is held at a corner
where the design passes it, so neither a run error nor the unmet list stands in for either side."""
import re
from pathlib import Path

import numpy as np
import pytest

from nazap import pipeline as P
from nazap.blocks import load_block
from tests.conftest import needs_ngspice, needs_pdk, unmet_slow
from tests.faultcheck import assert_caught, assert_passes, measure

BLOCK = "pipeline_adc"
DESIGN = load_block(BLOCK).design


def edit_in(src: Path, dst: Path, subckt: str, edits: dict) -> Path:
    """Copy of the netlist with instance lines of one subcircuit rewritten: edits maps an instance name to a
    function of its line (the name '+' appends the returned text before the subcircuit's .ends)."""
    out, inside, hit = [], False, set()
    for line in Path(src).read_text().splitlines():
        toks = line.split()
        head = toks[0].lower() if toks else ""
        if head == ".subckt":
            inside = len(toks) > 1 and toks[1].lower() == subckt.lower()
        elif head == ".ends" and inside:
            if "+" in edits:
                out.append(edits["+"](""))
                hit.add("+")
            inside = False
        elif inside and toks and toks[0] in edits:
            line = edits[toks[0]](line)
            hit.add(toks[0])
        out.append(line)
    missing = set(edits) - hit
    if missing:
        raise ValueError(f"{src}: {subckt} has no {', '.join(sorted(missing))}")
    dst = Path(dst)
    dst.write_text("\n".join(out) + "\n")
    return dst


def param(key: str, fn):
    """An edit setting key= on an instance line to fn(old value)."""
    def edit(line: str) -> str:
        new, n = re.subn(rf"\b{key}=([0-9.eE+-]+)", lambda m: f"{key}={fn(float(m.group(1)))}", line)
        if n != 1:
            raise ValueError(f"no {key}= in: {line}")
        return new
    return edit


def both(*edits):
    def edit(line):
        for e in edits:
            line = e(line)
        return line
    return edit


# fault -> (netlist edit, rows that must fail, corners, Monte Carlo runs). Each runs on both sides: the committed
# design on the same rows, corners and runs passes every row with finite figures. The opamp and settling rows at
# the typical corner (settling is on the unmet list at six hot corners, hh and 125 °C; it passes at tt, 0.089 LSB),
# the stage bench at ss/-40 C/1.62 V (the corner CI's short form runs it at: the clean run is shared), the offset
# Monte Carlo with two runs at the typical corner. Measured figures, clean -> faulted:
#   opamp_short_outputs    DC gain 62.3 -> 8.5 dB (limit 55 dB)
#   opamp_quarter_current  f_u 147 -> 42 MHz (limit 90 MHz); settling 0.089 -> 34 LSB (limit 0.25 LSB)
#   opamp_gate_resistor    phase margin 79.7 -> 31.2° (limit 60°)
#   cs_small               ENOB 7.66 -> 5.04 bit (limit 7.5), DNL 0.14 -> 1.0 LSB (0.5), INL 0.19 -> 6.4 LSB (1),
#                          missing codes 0 -> 13 (0)
#   comparator_mismatch    threshold error +6/+14 -> +66/+76 mV (limit ±50 mV), margin 67/57 -> 7/-5 mV (min 25 mV)
#   opamp_pair_mismatch    opamp offset -1.8/+4.0 -> -33/-26 mV (limit ±15 mV)
STAGE_CORNER = "ss_m40C_low"
TYPICAL = "tt_27C_nom"
FAULTS = {
    # the output devices at minimum length: their r_o falls, so does the opamp's gain
    "opamp_short_outputs": (lambda d: edit_in(DESIGN, d, "pa_opamp", {
        n: param("l", lambda v: 0.15) for n in ("XM3", "XM4", "XM9", "XM10", "XM7", "XM8")}), ["opamp_dc_gain"],
        TYPICAL, None),
    # a quarter of the opamp's currents: g_m and slew rate fall, the residue is far from settled when the next
    # stage samples it
    "opamp_quarter_current": (lambda d: edit_in(DESIGN, d, "pa_opamp", {
        "XMT": both(param("w", lambda v: 3), param("nf", lambda v: 1)),
        "XM3": both(param("w", lambda v: 6), param("nf", lambda v: 1)),
        "XM4": both(param("w", lambda v: 6), param("nf", lambda v: 1))}), ["opamp_ugf", "settling"], TYPICAL, None),
    # 100 kohm in series with the inverting input's gate (a resistive contact): a pole near f_u in the loop
    "opamp_gate_resistor": (lambda d: edit_in(DESIGN, d, "pa_opamp", {
        "XM2": lambda ln: ln.replace("XM2 f2 INM ", "XM2 f2 inmg "),
        "+": lambda _: "XRFAULT INM inmg VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.6"}), ["opamp_pm"], TYPICAL, None),
    # CS 15 % smaller than CF in every stage: residue gain 1.85, codes at the DAC transitions go missing
    "cs_small": (lambda d: edit_in(DESIGN, d, "pa_stage", {
        "XCS": both(param("w", lambda v: round(v * 0.85 ** 0.5, 3)), param("l", lambda v: round(v * 0.85 ** 0.5, 3)))}),
        ["dnl_stage", "inl_stage", "missing_codes_stage", "enob_stage"], STAGE_CORNER, None),
    # one comparator input device 2 -> 1.2 um: a systematic threshold error of ≈ 70 mV, beyond the Vr/4 - 25 mV the
    # redundancy margin allows and inside the bench's ±120 mV ramp (at 0.42 um, as before, the threshold left
    # the ramp: no crossing, no figure, a run error and no catch)
    "comparator_mismatch": (lambda d: edit_in(DESIGN, d, "pa_cmp", {"XI1": param("w", lambda v: 1.2)}),
                            ["margin_mc", "comparator_offset_mc"], TYPICAL, 2),
    # opamp input pair 16 -> 10 um on one side: a systematic offset above 15 mV
    "opamp_pair_mismatch": (lambda d: edit_in(DESIGN, d, "pa_opamp", {"XM1": param("w", lambda v: 10)}),
                            ["opamp_offset_mc"], TYPICAL, 2),
}


def two_sided(rows, corners, faulted, mc_runs=None):
    """(clean, faulty) results of the committed design and the faulted copy on the same rows, corners and Monte
    Carlo runs; the clean side passes every row with finite figures."""
    clean = measure(BLOCK, rows, corners, mc_runs=mc_runs, jobs=2)
    faulty = measure(BLOCK, rows, corners, design=faulted, mc_runs=mc_runs, jobs=2)
    assert_passes(clean, rows)
    return clean, faulty


@needs_ngspice
@needs_pdk
@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_planted_fault_fails_its_rows(tmp_path, fault):
    make, rows, corner, mc_runs = FAULTS[fault]
    _, faulty = two_sided(rows, corner, make(tmp_path / f"{fault}.spice"), mc_runs)
    for row in rows:
        assert_caught(faulty, row, corner)


@needs_ngspice
@needs_pdk
@unmet_slow("ci-slow-tests")
def test_chain_fails_on_capacitor_mismatch(tmp_path):
    """The whole converter with CS 15 % below CF, at the typical corner (enob_chain is on the unmet list at
    ss/-40 C only; the design passes both rows here): ENOB and code errors fail (a slow test: ~5 CPU-min a
    side)."""
    rows = ["enob_chain", "code_errors_chain"]
    clean, faulty = two_sided(rows, "typical", FAULTS["cs_small"][0](tmp_path / "cs_small.spice"))
    assert assert_caught(faulty, "enob_chain", TYPICAL) < clean["enob_chain"].values[TYPICAL] - 1.0
    assert_caught(faulty, "code_errors_chain", TYPICAL)


# ---- the read-out without a simulator ----

def test_ideal_stages_give_the_ideal_quantiser():
    """Six ideal 1.5-bit stages and the ideal flash, through the redundancy correction, are the ideal
    8-bit quantiser of VCM ± Vr (every input of a fine sweep, away from the exact transitions)."""
    vcm, vr = 0.9, 0.3
    x = np.linspace(vcm - vr + 1e-6, vcm + vr - 1e-6, 20001)
    lsb = 2 * vr / 256
    x = x[np.abs((x - (vcm - vr)) / lsb - np.round((x - (vcm - vr)) / lsb)) > 1e-6]
    code = P.model_codes(x, [P.ideal_stage(vcm, vr)] * 6, (vcm - vr / 2, vcm, vcm + vr / 2))
    assert np.array_equal(code, P.ideal_code(x, vcm, vr))


def test_redundancy_absorbs_threshold_errors():
    """Comparator thresholds moved by up to Vr/4 change no code; the composed linearity stays ideal."""
    vcm, vr = 0.9, 0.3
    st = P.ideal_stage(vcm, vr)
    shifted = P.StageFit(vcm, st.t_lo + 0.07, st.t_hi - 0.06, st.a, st.b)
    lin = P.composed_linearity(shifted, vcm, vr)
    assert lin["missing_codes"] == 0 and lin["dnl_max_LSB"] < 0.02 and lin["inl_max_LSB"] < 0.02


def test_residue_gain_off_two():
    """Residue gain 1.85 (CS < CF) leaves missing codes; 2.15 (CS > CF) leaves DNL far above ½ LSB."""
    vcm, vr = 0.9, 0.3
    st = P.ideal_stage(vcm, vr)
    for g, missing in ((1.85, True), (2.15, False)):
        k = (g - 1)  # CS/CF: the DAC step is CS/CF · Vr
        fit = P.StageFit(vcm, st.t_lo, st.t_hi, {-1: k * vr, 0: 0.0, 1: -k * vr}, {-1: g, 0: g, 1: g})
        lin = P.composed_linearity(fit, vcm, vr)
        assert (lin["missing_codes"] > 0) == missing and lin["dnl_max_LSB"] > 0.5, (g, lin["missing_codes"])


def test_sndr_of_ideal_quantiser():
    """A coherent −0.5 dBFS sine through the ideal 8-bit quantiser gives ≈ 7.9 bits on 1024 samples."""
    n, m = 1024, 101
    x = 0.9 + 0.2832 * np.sin(2 * np.pi * m * np.arange(n) / n + 0.3)
    e = P.enob_bits(P.sndr_dB(P.ideal_code(x, 0.9, 0.3), m))
    assert 7.8 < e < 8.1
