"""The specs held against the brief: every row of every spec under specs/ against tests/cases/brief_limits.yaml
(limits, strictness, corners, Monte Carlo runs), the corner definitions and sets against src/nazap/corners.py,
and the R/C corner pairs against the PDK's own model files. A mutated copy of a spec shows each check bites."""
import re
from pathlib import Path

import pytest

from nazap import corners as C
from nazap.corners import corner_set
from nazap.spec import Spec, load_spec, read_yaml
from tests.conftest import CASES, ROOT, needs_pdk

BRIEF = read_yaml(CASES / "brief_limits.yaml")
SPECS = sorted((ROOT / "specs").glob("*.yaml"))
SOURCE_WORDS = re.compile(r"\bbrief\b|\bissue \d+|§\s*\d+|\breported\b")


def _names(corners: str) -> set[str]:
    return {c.name for c in corner_set(corners)}


def deviations(spec: Spec, brief: dict) -> list[str]:
    """Every way spec falls short of the brief's lines for its block: a row dropped or added without a line, a
    limit eased or dropped, a strict limit made inclusive, a corner dropped, a Monte Carlo shortened or outside
    the brief's 20–60 runs where the brief asks for one."""
    lines = brief["limits"].get(spec.block)
    if lines is None:
        return [f"{spec.block}: no lines in brief_limits.yaml"]
    out = []
    rows = {r.id: r for r in spec.rows}
    for rid in lines.keys() - rows.keys():
        out.append(f"{spec.block}.{rid}: row dropped from the spec")
    for rid in rows.keys() - lines.keys():
        out.append(f"{spec.block}.{rid}: row without a line (limit and source) in brief_limits.yaml")
    mc_lo, mc_hi = brief["montecarlo_runs"]["min"], brief["montecarlo_runs"]["max"]
    for rid in lines.keys() & rows.keys():
        want, row, at = lines[rid], rows[rid], f"{spec.block}.{rid}"
        if row.unit != want["unit"]:
            out.append(f"{at}: unit {row.unit}, the brief's {want['unit']}")
        if want.get("bench") != "none" and row.bench is None:
            out.append(f"{at}: no bench (the row is no longer measured)")
        if not want.get("report_only") and row.report_only:
            out.append(f"{at}: made report_only (its limit no longer holds)")
        if "max" in want and (row.max is None or row.max > want["max"]):
            out.append(f"{at}: max {row.max} eased from {want['max']}")
        if "min" in want and (row.min is None or row.min < want["min"]):
            out.append(f"{at}: min {row.min} eased from {want['min']}")
        if want.get("strict") and not row.strict:
            out.append(f"{at}: the brief's strict 'below' limit made inclusive")
        if "montecarlo" in want:
            mc = row.montecarlo
            if not mc:
                out.append(f"{at}: Monte Carlo dropped")
                continue
            runs = mc.get("runs", 40)
            if runs < want["montecarlo"]["runs"]:
                out.append(f"{at}: Monte Carlo shortened to {runs} runs from {want['montecarlo']['runs']}")
            if want.get("brief_mc") and not mc_lo <= runs <= mc_hi:
                out.append(f"{at}: {runs} Monte Carlo runs, outside the brief's {mc_lo}–{mc_hi}")
            have = set().union(*(_names(c) for c in mc.get("corners", ["typical"])))
            lost = set().union(*(_names(c) for c in want["montecarlo"]["corners"])) - have
            if lost:
                out.append(f"{at}: Monte Carlo corners dropped: {', '.join(sorted(lost))}")
        else:
            lost = _names(str(want["corners"])) - _names(row.corners)
            if lost:
                out.append(f"{at}: {len(lost)} corner(s) dropped, e.g. {sorted(lost)[0]}")
    return out


@pytest.mark.parametrize("path", SPECS, ids=[p.stem for p in SPECS])
def test_spec_holds_the_brief(path):
    spec = load_spec(path, root=ROOT)
    assert not deviations(spec, BRIEF), "\n".join(deviations(spec, BRIEF))


def test_every_line_names_its_source():
    for block, lines in BRIEF["limits"].items():
        for rid, want in lines.items():
            assert SOURCE_WORDS.search(str(want.get("source", ""))), \
                f"{block}.{rid}: source names neither the brief, an issue nor a hand-analysis section"


def test_every_block_of_the_file_has_a_spec():
    assert set(BRIEF["limits"]) <= {p.stem for p in SPECS}


MUTATIONS = [
    ("leakage max eased", "  - id: leakage\n", "    max: 1.0e-6\n", "    max: 1.1e-6\n", "max 1.1e-06 eased"),
    ("leakage made inclusive", "  - id: leakage\n", "    strict: true\n", "", "made inclusive"),
    ("hold_gate min eased", "  - id: hold_gate\n", "    min: 0.8\n", "    min: 0.79\n", "min 0.79 eased"),
    ("rc_constant corners dropped", "  - id: rc_constant\n", "    corners: all\n", "    corners: extreme\n",
     "corner(s) dropped"),
    ("rc_constant min eased", "  - id: rc_constant\n", "    min: 0.1e-6\n", "    min: 0.09e-6\n", "eased from 1e-07"),
    ("leakage_mc shortened", "  - id: leakage_mc\n", "runs: 40", "runs: 30", "shortened to 30 runs"),
    ("leakage_mc lengthened past the brief", "  - id: leakage_mc\n", "runs: 40", "runs: 61", "outside the brief"),
    ("leakage_mc corner dropped", "  - id: leakage_mc\n", "corners: [tt_27C_nom, ff_125C_high]",
     "corners: [tt_27C_nom]", "Monte Carlo corners dropped: ff_125C_high"),
    ("turn_on_time made report_only", "  - id: turn_on_time\n", "    max: 20.0e-9\n", "    report_only: true\n",
     "made report_only"),
]


def _mutate(text: str, row_head: str, old: str, new: str) -> str:
    """Replace the first `old` after the row's `- id:` line (within that row) by `new`."""
    i = text.index(row_head)
    j = text.find("\n  - id:", i + 1)
    j = len(text) if j < 0 else j + 1
    assert old in text[i:j], (row_head, old)
    return text[:i] + text[i:j].replace(old, new, 1) + text[j:]


@pytest.mark.parametrize("what,row_head,old,new,expect", MUTATIONS, ids=[m[0] for m in MUTATIONS])
def test_a_mutated_spec_fails(tmp_path, what, row_head, old, new, expect):
    src = ROOT / "specs" / "esd_clamp_1v8.yaml"
    clean = load_spec(src, root=ROOT)
    assert not deviations(clean, BRIEF)
    copy = tmp_path / "esd_clamp_1v8.yaml"
    copy.write_text(_mutate(src.read_text(), row_head, old, new))
    found = deviations(load_spec(copy, root=ROOT), BRIEF)
    assert any(expect in d for d in found), found


def test_a_dropped_row_and_an_unlisted_row_fail(tmp_path):
    src = ROOT / "specs" / "esd_clamp_1v8.yaml"
    text = src.read_text()
    i = text.index("  - id: leakage_mc_global\n")
    j = text.index("\n  - id:", i + 1) + 1
    copy = tmp_path / "esd_clamp_1v8.yaml"
    copy.write_text(text[:i] + text[j:])
    assert any("leakage_mc_global: row dropped" in d for d in deviations(load_spec(copy, root=ROOT), BRIEF))
    copy.write_text(text[:j] + text[i:j].replace("id: leakage_mc_global", "id: leakage_new") + text[j:])
    assert any("leakage_new: row without a line" in d for d in deviations(load_spec(copy, root=ROOT), BRIEF))


def test_corner_definitions_and_sets_are_the_brief_s():
    want = BRIEF["corners"]
    assert list(C.PROCESS_SECTIONS) == want["process"]
    assert list(C.RC_SECTIONS) == want["rc"]
    assert [float(t) for t in C.TEMPERATURES_C] == [float(t) for t in want["temperatures_C"]]
    assert C.SUPPLY_FACTORS == want["supply_factors"]
    sets = BRIEF["corner_sets"]
    assert set(C.CORNER_SETS) == set(sets)
    for name, corners in sets.items():
        if name == "all":
            assert len(C.CORNER_SETS["all"]) == (len(want["process"]) + len(want["rc"])) * len(
                want["temperatures_C"]) * len(want["supply_factors"]) == 63
        else:
            assert [c.name for c in C.CORNER_SETS[name]] == corners, name
    extreme = {c.name for c in C.CORNER_SETS["extreme"]}
    assert "tt_27C_nom" in extreme and len(extreme - {"tt_27C_nom"}) >= 2  # typical and two or more extremes


def test_ci_monte_carlo_runs_within_the_brief():
    """CI's short fixed-seed Monte Carlo (Makefile check-short) runs within the brief's 20–60 runs."""
    m = re.search(r"^check-short:.*?--mc-runs (\d+)", (ROOT / "Makefile").read_text(), re.S | re.M)
    assert m, "check-short passes no --mc-runs"
    assert BRIEF["montecarlo_runs"]["min"] <= int(m.group(1)) <= BRIEF["montecarlo_runs"]["max"]


def _rc_params(pdk_lib: Path, section: str) -> dict[str, float]:
    """xhigh_po's var_mult and the MIM's area capacitance (camimc) of a section of the PDK's library."""
    text = pdk_lib.read_text()
    body = re.search(rf"^\.lib {section}\n(.*?)^\.endl", text, re.M | re.S).group(1)
    out = {}
    for inc in re.findall(r'^\.include\s+"?([^"\s]+)"?', body, re.M):
        f = (pdk_lib.parent / inc)
        if not f.is_file() or "r+c" not in inc:
            continue
        t = f.read_text()
        m = re.search(r"sky130_fd_pr__res_xhigh_po__var_mult\s*=\s*([-0-9.eE+]+)", t)
        if m:
            out["res_xhigh_po"] = float(m.group(1))
        m = re.search(r"camimc\s*=\s*([-0-9.eE+]+)", t)
        if m:
            out["cap_mim_m3_1"] = float(m.group(1))
    return out


@needs_pdk
def test_rc_pairs_move_the_detector_as_the_brief_says():
    """hh raises both the xhigh_po resistance and the MIM capacitance against tt; ll lowers both (read from the
    PDK's r+c files, not assumed)."""
    from nazap.pdk import pdk_dir
    lib = pdk_dir() / "libs.tech" / "ngspice" / "sky130.lib.spice"
    tt = _rc_params(lib, "tt")
    assert set(tt) == {"res_xhigh_po", "cap_mim_m3_1"}, tt
    assert set(BRIEF["rc_pairs"]) == set(C.RC_SECTIONS)
    for section, moves in BRIEF["rc_pairs"].items():
        got = _rc_params(lib, section)
        for device, way in moves.items():
            sign = 1 if way == "up" else -1
            assert sign * (got[device] - tt[device]) > 0, (section, device, got[device], tt[device])
