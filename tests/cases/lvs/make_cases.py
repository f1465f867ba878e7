"""Regenerate the LVS fixtures of this folder: real netgen and KLayout reports of esd_in_1v8's layout against
its schematic and against mutated copies of it (one fault each).

Run from the repository, after a sign-off of esd_in_1v8 (it reads build/layout/esd_in_1v8/: the Magic LVS
netlist esd_in_1v8.lvs.spice, the GDS and prims.txt):
    build/venv/bin/python tests/cases/lvs/make_cases.py
Needs netgen, klayout, $PYTHON_EXE (a Python with the klayout module) and the PDK, as sign-off does.
Writes, for each case: <case>.spice (the schematic compared), netgen_<case>.out (netgen's whole report,
from nazap.signoff.run_lvs) and klayout_<case>.lvsdb (KLayout's .lvsdb from nazap.klayout_lvs.run_klayout_lvs,
trimmed: see `trim_lvsdb`). It checks that the trimmed .lvsdb parses as the full one did.
"""
from __future__ import annotations

import re
import shutil
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT / "src"))

from nazap import pdk  # noqa: E402
from nazap.blocks import load_block  # noqa: E402
from nazap.klayout_lvs import parse_lvsdb, run_klayout_lvs  # noqa: E402
from nazap.signoff import parse_lvs, run_lvs  # noqa: E402

BLOCK = "esd_in_1v8"


def _devices(text: str, fn) -> str:
    """Apply fn to each device (X) line of a netlist."""
    return "\n".join(fn(ln) if ln[:1] in "Xx" else ln for ln in text.splitlines()) + "\n"


def _subckt_line(text: str, fn) -> str:
    """Apply fn to the .subckt line's port list."""
    return re.sub(r"^(\.subckt\s+\S+\s+)(.*)$", lambda m: m.group(1) + fn(m.group(2)), text, count=1,
                  flags=re.M | re.I)


# case -> (what it is, mutation of the schematic text)
CASES = {
    "match": ("the schematic as committed: both tools match", lambda t: t),
    "device": ("device XD2UP removed: device count 5 vs 4", lambda t: re.sub(r"^XD2UP .*\n", "", t, flags=re.M)),
    "nets": ("nets CORE and PAD merged (CORE left a pin without devices): net count 4 vs 3",
             lambda t: _devices(t, lambda ln: re.sub(r"\bCORE\b", "PAD", ln))),
    "property": ("XRS length 16 -> 20 um: a property error (netgen) / parameter mismatch (KLayout)",
                 lambda t: _devices(t, lambda ln: re.sub(r"\bl=16\b", "l=20", ln) if ln.startswith("XRS ") else ln)),
    "pin_added": ("pin EN added to the .subckt line (connected to nothing)",
                  lambda t: _subckt_line(t, lambda ports: ports + " EN")),
    "pin_renamed": ("pin CORE renamed CORE_IN (on the .subckt line and its devices)",
                    lambda t: re.sub(r"\bCORE\b", "CORE_IN", t)),
}


def trim_lvsdb(text: str) -> str:
    """A .lvsdb cut to what nazap.klayout_lvs.parse_lvsdb reads: the header; the section lines; of the top
    circuit in the layout (J) and reference (H) netlists its pins (P), the reference's nets (N) and its
    devices' names and parameters (D blocks without geometry); and the whole cross-reference (the last Z)."""
    lines = text.splitlines()
    z = max(i for i, ln in enumerate(lines) if ln == "Z(")
    tops = re.search(r"^ X\((\S+) (\S+)", "\n".join(lines[z:]), re.M)
    top = {"J": tops.group(1).lower(), "H": tops.group(2).lower()}
    out = [lines[0], "# trimmed by tests/cases/lvs/make_cases.py (geometry, layers and other circuits left out)"]
    section, inside, in_dev = "", False, False
    for ln in lines[1:z]:
        if not ln.startswith(" "):
            section = ln[:1]
            out.append(ln)
        elif ln.startswith(" X("):
            inside = ln[3:].split()[0].lower() == top.get(section)
            out += [ln] if inside else []
        elif not inside:
            continue
        elif ln == " )":
            inside = False
            out.append(ln)
        elif ln.startswith("  P(") or (section == "H" and ln.startswith("  N(") and ln.endswith(")")):
            out.append(ln)
        elif ln.startswith("  D("):
            in_dev = True
            out.append(ln)
        elif in_dev and (ln == "  )" or re.match(r"^   [IE]\(.*\)$", ln)):
            in_dev = ln != "  )"
            out.append(ln)
    return "\n".join(out + lines[z:]) + "\n"


def make(case: str, schematic: str, layout: Path, work: Path) -> None:
    """Run both tools on one case; write its three files here."""
    sch = HERE / f"{case}.spice"
    sch.write_text(schematic)
    folder = work / case
    folder.mkdir()
    lvs = run_lvs(folder, BLOCK, sch, layout / f"{BLOCK}.lvs.spice")
    (HERE / f"netgen_{case}.out").write_text((folder / "lvs.out").read_text())
    for name in (f"{BLOCK}.gds", "prims.txt"):
        shutil.copy(layout / name, folder / name)
    klvs = run_klayout_lvs(folder, BLOCK, sch)
    trimmed = trim_lvsdb((folder / "klvs.lvsdb").read_text())
    if parse_lvsdb(trimmed, BLOCK) != klvs:
        raise SystemExit(f"{case}: the trimmed .lvsdb does not parse as the full one")
    (HERE / f"klayout_{case}.lvsdb").write_text(trimmed)
    again = parse_lvs((HERE / f"netgen_{case}.out").read_text(), BLOCK)
    print(f"{case}: netgen match={again.match} (prop {again.property_errors}, devices {again.device_mismatch}, "
          f"nets {again.net_mismatch}, pins {again.pins_match}); KLayout {klvs}")


def main() -> None:
    design = Path(load_block(BLOCK).design)
    layout = pdk.BUILD / "layout" / BLOCK
    with tempfile.TemporaryDirectory(prefix="nazap_lvs_cases_") as tmp:
        for case, (_, mutate) in CASES.items():
            text = design.read_text()
            mutated = mutate(text)
            if case != "match" and mutated == text:
                raise SystemExit(f"{case}: the mutation changed nothing in {design}")
            make(case, mutated, layout, Path(tmp))


if __name__ == "__main__":
    main()
