"""Sign-off of a block's layout: Magic full DRC, KLayout DRC and LVS (second opinions), netgen LVS, RC extraction.

Each check ends in a count; the results go to build/signoff/<block>/report.json and the extracted
netlist to build/signoff/<block>/<block>.pex.spice (the kit's `extracted` view: the R+C network reduced by
nazap.pex_reduce; the full one is kept beside it as <block>.pex_full.spice).
Usage: python -m nazap.signoff BLOCK [--layout-dir DIR] [--skip-build] [--no-klayout]
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import pdk
from .pex_reduce import reduce_netlist, stats_dict
from .errors import NazapError
from .klayout_drc import run_klayout_drc
from .klayout_lvs import run_klayout_lvs
from .pex_caps import drop_coupling_copies
from .layout.build import TCL, build_layout, magic
from .run import require_tool, run


# parasitic nodes faster than this are folded into their neighbours (nazap.pex_reduce; the benches'
# fastest edge is 6 ns, their finest step 0.1 ns); 0 keeps every node with a capacitor
TAU_MAX_S = 1e-12


@dataclass
class DrcResult:
    count: int
    rules: dict[str, int] = field(default_factory=dict)
    examples: list[str] = field(default_factory=list)
    bbox_um: list[float] = field(default_factory=list)


@dataclass
class LvsResult:
    match: bool
    property_errors: bool
    device_mismatch: bool
    net_mismatch: bool
    pins_match: bool
    summary: str
    # the top cell's ports in order, in the layout's netlist and in the schematic's (None: not compared). netgen
    # pairs pins by name; the order, which a parent's instance line connects by, is compared by the kit
    layout_ports: list[str] | None = None
    schematic_ports: list[str] | None = None


def run_drc(folder: Path, top: str) -> DrcResult:
    """Magic drc(full) over the whole cell; returns its DrcResult (count from `drc listall why`)."""
    log = folder / "drc.log"
    magic(TCL / "drc.tcl", folder, log, {"NAZAP_TOP": top})
    return parse_drc_log(log.read_text(errors="replace"), log)


def parse_drc_log(text: str, log: Path | None = None) -> DrcResult:
    """Read the log of signoff/tcl/drc.tcl; returns the DrcResult: the total of `nazap-drc N`, errors per
    rule, the first example boxes and the cell's bounding box in µm. Raises NazapError when the log
    holds no count (Magic stopped before the end of the script)."""
    m = re.search(r"^nazap-drc (\d+)", text, re.M)
    if not m:
        raise NazapError(f"Magic DRC printed no count (log {log or 'text'})")
    rules = {r: int(n) for r, n in re.findall(r"^nazap-drc-rule \{(.*)\} (\d+)", text, re.M)}
    boxes = re.findall(r"^nazap-drc-box (.*)$", text, re.M)
    bb = re.search(r"^nazap-bbox (-?\d+) (-?\d+) (-?\d+) (-?\d+)", text, re.M)
    bbox = [int(v) * 0.005 for v in bb.groups()] if bb else []
    return DrcResult(int(m.group(1)), rules, boxes[:10], bbox)


def run_lvs(folder: Path, top: str, schematic: Path, layout_spice: Path | None = None) -> LvsResult:
    """netgen LVS of the extracted layout against the schematic; returns the parsed report (netgen always
    exits 0)."""
    require_tool("netgen")
    layout_spice = layout_spice or folder / f"{top}.lvs.spice"
    out = folder / "lvs.out"
    out.unlink(missing_ok=True)
    run(["netgen", "-batch", "lvs", f"{layout_spice} {top}", f"{schematic} {top}", str(pdk.netgen_setup()),
         str(out), "-json"], folder, folder / "netgen.log", 600)
    if not out.is_file():
        raise NazapError(f"netgen wrote no report (log {folder / 'netgen.log'})")
    ports = (subckt_ports(Path(layout_spice).read_text(errors="replace"), top),
             subckt_ports(Path(schematic).read_text(errors="replace"), top))
    return parse_lvs(out.read_text(errors="replace"), top, ports)


def parse_lvs(text: str, top: str | None = None, ports: tuple[list[str], list[str]] | None = None) -> LvsResult:
    """Read a netgen report; returns the LvsResult: property errors, device and net count mismatches, whether
    the top cell's pins match (see `pins_match`), and `match`, true only when the final result is a unique
    match, none of those four faults is present and, when ports gives the top cell's ports in the layout's and
    the schematic's netlist, they are the same names in the same order (`port_order_fault`). top names the top
    cell (default: the last cell netgen compared)."""
    final = re.findall(r"Final result: (.*)", text)
    unique = bool(final) and final[-1].strip().startswith("Circuits match uniquely")
    prop = "Property errors were found" in text or bool(re.search(r"^\s*\S+\s+circuit\d: .*vs\. circuit\d", text, re.M))
    dev = bool(re.search(r"Number of devices:.*\*\*Mismatch\*\*", text))
    net = bool(re.search(r"Number of nets:.*\*\*Mismatch\*\*", text))
    pins = pins_match(text, top)
    lines = [ln for ln in text.splitlines() if re.search(r"Final result|Property|Mismatch|do not match|pin", ln)]
    layout_ports, schematic_ports = ports if ports is not None else (None, None)
    order = port_order_fault(*ports) if ports is not None else ""
    if order:
        lines.append(order)
    return LvsResult(unique and not (prop or dev or net) and pins and not order, prop, dev, net, pins,
                     "\n".join(lines[-12:]), layout_ports, schematic_ports)


def subckt_ports(text: str, name: str) -> list[str]:
    """The ports of subcircuit `name` in a SPICE netlist, in the order of its .subckt line (continuation lines
    joined; parameters name=value left out); raises NazapError when the netlist defines no such subcircuit."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*)$", joined, re.M | re.I)
    if not m:
        raise NazapError(f"the netlist defines no subcircuit {name}")
    return [t for t in m.group(1).split() if "=" not in t]


def port_order_fault(layout: list[str], schematic: list[str]) -> str:
    """'' when the top cell's ports are the same names in the same order in the layout's netlist and the
    schematic's (SPICE names: case aside); else the fault, naming both lists. A parent instantiates the cell by
    position, so a swap connects one net where the other was meant, though netgen, pairing pins by name, matches."""
    if [p.upper() for p in layout] == [p.upper() for p in schematic]:
        return ""
    return f"port order differs: layout ({' '.join(layout)}), schematic ({' '.join(schematic)})"


def _pin_tables(text: str) -> list[tuple[str, list[str], str]]:
    """The "Subcircuit pins:" tables of a netgen report, in order: (cell name as printed in the table's
    header, possibly truncated; the table's rows; the verdict line that follows, "Cell pin lists ...")."""
    tables = []
    for part in text.split("Subcircuit pins:")[1:]:
        lines = part.splitlines()[1:]
        head = next((ln for ln in lines if ln.startswith("Circuit 1:")), "")
        cell = head.split("|")[0].replace("Circuit 1:", "").strip()
        rows, verdict = [], ""
        for ln in lines:
            if "|" not in ln:
                if ln.startswith("Cell pin lists"):
                    verdict = ln
                    break
                if ln.strip("-") == "":
                    continue
                break
            if not ln.startswith("Circuit 1:") and ln.strip("-|") != "":
                rows.append(ln)
        if not verdict:
            verdict = next((ln for ln in lines if ln.startswith("Cell pin lists")), "")
        tables.append((cell, rows, verdict))
    return tables


def pins_match(text: str, top: str | None = None) -> bool:
    """Whether a netgen report shows the top cell's pins matching; returns False when its pin table flags a
    row (**Mismatch**, "(no matching pin)"), when netgen had to alter the pin lists ("altered to match")
    or when the final result is a pin-matching failure. The top cell's table is the last one whose header
    names top (netgen truncates long names), or the last table. A report without any pin table passes
    on "Cell pin lists are equivalent" alone."""
    final = re.findall(r"Final result: (.*)", text)
    if final and "pin matching" in final[-1]:
        return False
    tables = _pin_tables(text)
    if top is not None:
        tables = [t for t in tables if t[0] and top.lower().startswith(t[0].lower())
                  and (len(t[0]) == len(top) or len(t[0]) >= 30)] or tables
    if not tables:
        return "Cell pin lists are equivalent" in text and "altered to match" not in text
    _, rows, verdict = tables[-1]
    bad = [r for r in rows if "**Mismatch**" in r or "(no matching pin)" in r]
    return not bad and verdict.startswith("Cell pin lists are equivalent")


def extract(folder: Path, top: str, pex: bool) -> Path:
    """Magic extraction: the LVS netlist (devices and connectivity), or with pex the parasitic R and C."""
    (folder / "extfiles").mkdir(exist_ok=True)
    kind = "pex" if pex else "lvs"
    magic(TCL / f"extract_{kind}.tcl", folder, folder / f"extract_{kind}.log", {"NAZAP_TOP": top})
    out = folder / f"{top}.{kind}.spice"
    if not out.is_file():
        raise NazapError(f"extraction wrote no {out}")
    out.write_text(diode_units_um(out.read_text()))
    return out


DIODE_SCALE = {"area": 1e-12, "perim": 1e-6}


def diode_units_um(text: str) -> str:
    """Rewrite Magic's diode area/perim (written as µm² × 1e12 and µm × 1e6) in µm² and µm.

    The PDK's diode models take µm² and µm (as the schematics do): a pw2nd of 200 µm² carries
    0.55 mA at 0.7 V with area=200 and 5e8 A with Magic's area=2e14, measured here with ngspice 45.
    Only the unit changes, so LVS still compares the drawn sizes and the extracted view simulates."""
    def fix(line: str) -> str:
        if "diode" not in line or not line[:1].upper() == "X":
            return line
        for key, k in DIODE_SCALE.items():
            line = re.sub(rf"\b{key}=([0-9.eE+-]+)", lambda m: f"{key}={float(m.group(1)) * k:.6g}", line)
        return line
    return "\n".join(fix(ln) for ln in text.splitlines()) + "\n"


def _device_key(line: str) -> tuple | None:
    """(model, terminal nets) of an X device line; net names without Magic's .tN/.nN node suffixes.

    Drain and source of a MOSFET, and the two ends of a resistor, are interchangeable: the layout draws
    every other finger of a multi-finger device with them swapped, so they are keyed as an unordered pair
    (diodes and capacitors keep their order: their terminals are not interchangeable)."""
    toks = line.split()
    if not toks or toks[0][:1].upper() != "X":
        return None
    model = next((i for i, tk in enumerate(toks) if tk.startswith("sky130_")), None)
    if model is None:
        return None
    nets = [re.sub(r"\.[tn]\d+$", "", n).upper() for n in toks[1:model]]
    kind = toks[model].lower()
    if re.search(r"__[np]fet_", kind) and len(nets) >= 3:  # d g s [b]
        nets[0], nets[2] = sorted((nets[0], nets[2]))
    elif "__res_" in kind and len(nets) >= 2:  # r0 r1 [body]
        nets[0], nets[1] = sorted((nets[0], nets[1]))
    return toks[model], tuple(nets)


def name_like_schematic(text: str, schematic: str) -> str:
    """Give each extracted device the schematic's instance name when exactly one schematic device has
    its model and terminal nets (benches that probe a device by name then run on either view); where
    the layout draws that device as k parallel fingers, they are named <name>_F0 … <name>_F(k-1)."""
    sch: dict[tuple, list[str]] = {}
    for line in schematic.splitlines():
        key = _device_key(line)
        if key:
            sch.setdefault(key, []).append(line.split()[0])
    ext: dict[tuple, list[int]] = {}
    lines = text.splitlines()
    for i, line in enumerate(lines):
        key = _device_key(line)
        if key:
            ext.setdefault(key, []).append(i)
    for key, idx in ext.items():
        names = sch.get(key, [])
        if len(names) != 1:
            continue
        # one device: its name; the fingers of one schematic device: its name with _F0, _F1, ...
        new = [names[0]] if len(idx) == 1 else [f"{names[0]}_F{k}" for k in range(len(idx))]
        for i, name in zip(idx, new):
            lines[i] = name + lines[i][len(lines[i].split()[0]):]
    return "\n".join(lines) + "\n"


def canonical_netlist(text: str) -> str:
    """Sort and renumber parasitic R and C lines: Magic writes them in an order that changes from run
    to run, which would defeat the simulation cache although the circuit is the same."""
    out, parasitics = [], {"R": [], "C": []}
    for line in text.splitlines():
        t = line.split()
        if t and t[0][0] in "RC" and t[0][1:].isdigit() and len(t) >= 4:
            parasitics[t[0][0]].append(" ".join(t[1:]))
            continue
        if t and t[0].lower() == ".ends":
            for kind in ("R", "C"):
                out.extend(f"{kind}{i} {body}" for i, body in enumerate(sorted(parasitics[kind])))
        out.append(line)
    return "\n".join(out) + "\n"


def signoff(block: str, design: Path, layout_dir: Path | None = None, build: bool = True,
            klayout: bool = True) -> dict:
    """Build (unless given) and sign off a block's layout; return and save the report."""
    summary = {}
    if build:
        summary = build_layout(block, design)
    folder = layout_dir or pdk.BUILD / "layout" / block
    # KLayout DRC (the longest step, 5-17 s) reads only the GDS: it runs beside Magic and netgen
    pool = ThreadPoolExecutor(max_workers=1)
    kl_job = pool.submit(run_klayout_drc, folder, block) if klayout else None
    drc = run_drc(folder, block)
    extract(folder, block, pex=False)
    lvs = run_lvs(folder, block, design)
    pex = extract(folder, block, pex=True)
    schematic = Path(design).read_text()
    pex_text, cap_fix = drop_coupling_copies(pex.read_text(), folder / "extfiles" / f"{block}.res.ext",
                                             folder / "extfiles" / f"{block}.ext")
    pex.write_text(name_like_schematic(pex_text, schematic))  # the ports in the layout's order
    klvs = run_klayout_lvs(folder, block, design) if klayout else None
    kl = kl_job.result() if kl_job else None
    pool.shutdown()
    dest = pdk.BUILD / "signoff" / block
    dest.mkdir(parents=True, exist_ok=True)
    full = canonical_netlist(pex.read_text())
    reduced, stats = reduce_netlist(full, TAU_MAX_S)
    pex_reduced = folder / f"{block}.pex_reduced.spice"
    pex_reduced.write_text(reduced)
    if layout_dir is None:
        # the extracted view is the reduced network; the full one stays beside it for comparison
        (dest / f"{block}.pex_full.spice").write_text(full)
        (dest / f"{block}.pex.spice").write_text(reduced)
    area = (drc.bbox_um[2] - drc.bbox_um[0]) * (drc.bbox_um[3] - drc.bbox_um[1]) if drc.bbox_um else None
    report = {"block": block, "drc": asdict(drc), "klayout_drc": asdict(kl) if kl else None, "lvs": asdict(lvs),
              "klayout_lvs": asdict(klvs) if klvs else None,
              "area_um2": area, "pex": str(pex_reduced), "pex_full": str(pex),
              "pex_reduction": {"tau_max_s": TAU_MAX_S, **stats_dict(stats)},
              "pex_coupling_copies_removed": cap_fix, "layout": summary}
    (folder / "report.json").write_text(json.dumps(report, indent=1))
    if layout_dir is None:
        (dest / "report.json").write_text(json.dumps(report, indent=1))
    return report


def signoff_failures(report: dict) -> list[str]:
    """The reasons a sign-off report fails, one string each; returns [] when it passes. A check that was
    skipped (None: signed off with --no-klayout) is no reason; a DRC error, an LVS fault of either tool (a mismatch,
    property errors, device or net count mismatch, unmatched pins) is, and so are ports in another order in the
    layout than in the schematic, or not compared."""
    out = []
    drc, kl, lvs, klvs = report["drc"], report.get("klayout_drc"), report["lvs"], report.get("klayout_lvs")
    if drc["count"] != 0:
        out.append(f"Magic DRC: {drc['count']} errors")
    if kl is not None and kl["count"] != 0:
        out.append(f"KLayout DRC: {kl['count']} errors")
    out += [f"netgen LVS: {r}" for r in _lvs_faults(lvs)]
    if klvs is not None:
        out += [f"KLayout LVS: {r}" for r in _klvs_faults(klvs)]
    return out


def layout_row_failures(spec, report: dict) -> tuple[list[str], list[str]]:
    """The spec's layout rows (a measure of nazap.spec.LAYOUT_MEASURES, no bench: the area in µm²) held against
    the sign-off report: (failures, listed), a failing row that names an unmet entry going to `listed` (it spares
    the exit code, as in `nazap check`) and one that names none to `failures`. A layout row without its figure in
    the report fails."""
    from .spec import fmt
    failures, listed = [], []
    for row in spec.rows:
        if row.bench is not None or row.measure is None or row.report_only:
            continue
        value = report.get(row.measure)
        if value is None:
            failures.append(f"row {row.id}: the report holds no {row.measure}")
            continue
        if not row.passes(float(value)):
            text = f"row {row.id}: {fmt(float(value), row.unit)}, limit {row.limit_text()}"
            entry = row.listed_unmet("extracted")  # the layout's own view
            (listed if entry else failures).append(text + (f" (listed unmet: {entry})" if entry else ""))
    return failures, listed


def _lvs_faults(lvs: dict) -> list[str]:
    """The faults a netgen LvsResult (as a dict) shows; [] for a clean match."""
    faults = [text for key, text in (("device_mismatch", "device counts differ"), ("net_mismatch", "net counts differ"),
                                     ("property_errors", "property errors")) if lvs.get(key)]
    if not lvs.get("pins_match", False):
        faults.append("pins do not match")
    if lvs.get("layout_ports") is None or lvs.get("schematic_ports") is None:
        faults.append("port order not compared")
    elif order := port_order_fault(lvs["layout_ports"], lvs["schematic_ports"]):
        faults.append(order)
    if not lvs["match"] and not faults:
        faults.append("netlists do not match")
    return faults


def _klvs_faults(klvs: dict) -> list[str]:
    """The faults a KLayout KlvsResult (as a dict) shows; [] for a clean match."""
    faults = [f"{klvs.get(key)} {text}" for key, text in (
        ("nets_unmatched", "nets unmatched"), ("devices_unmatched", "devices unmatched"),
        ("property_errors", "devices with parameter mismatches"), ("pins_unmatched", "pins unmatched"))
        if klvs.get(key)]
    if not klvs["match"] and not faults:
        faults.append("netlists do not match")
    return faults


def main(argv=None) -> int:
    """Sign off one block; returns the exit code: 0 when `signoff_failures` finds nothing, 1 when it
    finds a reason, 2 on an error (a tool missing or failing)."""
    ap = argparse.ArgumentParser(prog="nazap.signoff", description=__doc__.splitlines()[0])
    ap.add_argument("block")
    ap.add_argument("--no-klayout", action="store_true", help="skip the KLayout second opinions (DRC, LVS)")
    args = ap.parse_args(argv)
    try:
        from .blocks import load_block
        spec = load_block(args.block)
        rep = signoff(args.block, spec.design, klayout=not args.no_klayout)
    except NazapError as e:
        print(f"nazap.signoff: error: {e}", file=sys.stderr)
        return 2
    _print_report(args.block, rep)
    rows_failing, rows_listed = layout_row_failures(spec, rep)
    failures = signoff_failures(rep) + rows_failing
    for reason in failures:
        print(f"  FAIL {reason}")
    for reason in rows_listed:
        print(f"  FAIL {reason}")
    return 1 if failures else 0


def _print_report(block: str, rep: dict) -> None:
    """Print a sign-off report's summary lines (counts, rules, LVS summaries)."""
    kl, klvs = rep["klayout_drc"], rep["klayout_lvs"]
    area = f"{rep['area_um2']:.0f} µm²" if rep.get("area_um2") is not None else "unknown"
    print(f"{block}: Magic DRC {rep['drc']['count']} errors; KLayout DRC "
          f"{kl['count'] if kl else 'skipped'}; LVS {'match' if rep['lvs']['match'] else 'FAIL'}"
          f"{' (property errors)' if rep['lvs']['property_errors'] else ''}; KLayout LVS "
          f"{('match' if klvs['match'] else 'FAIL') if klvs else 'skipped'}; area {area}")
    red = rep.get("pex_reduction")
    if red:
        print(f"  parasitic network: {red['nodes_before']} -> {red['nodes_after']} nodes, {red['r_before']} -> "
              f"{red['r_after']} R, {red['c_before']} -> {red['c_after']} C "
              f"(nazap.pex_reduce, tau < {red['tau_max_s']:g} s)")
    for rule, n in rep["drc"]["rules"].items():
        print(f"  DRC {rule}: {n}")
    if kl:
        for rule, n in kl["rules"].items():
            print(f"  KLayout {rule}: {n}")
    if not rep["lvs"]["match"]:
        print(rep["lvs"]["summary"])
    if klvs and not klvs["match"]:
        print(f"  KLayout LVS: {klvs['nets_unmatched']} nets, {klvs['devices_unmatched']} devices unmatched\n"
              f"{klvs['summary']}")


if __name__ == "__main__":
    sys.exit(main())
