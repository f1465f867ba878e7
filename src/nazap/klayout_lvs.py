"""KLayout LVS (second opinion beside netgen): the PDK's sky130.lvs through its run_lvs.py.

run_lvs.py runs under $PYTHON_EXE (a Python with the klayout module and docopt). It reads a
schematic written as SPICE elements in SI units (M, R, C, D lines; L=0.18u, A=900p), not the
X-instances of the PDK subcircuits the designs use, so `cdl_for_klayout` rewrites the design netlist:
  MOSFET   M<name> d g s b <model> L=..u W=..u          (W total; KLayout adds parallel fingers)
  poly R   R<name> a b [bulk] <model> L=..u W=..u        (xhigh_po/high_po: W from the model name)
  MIM      C<name> top bottom sky130_fd_pr__model__cap_mim A=..p P=..u   (the name the deck extracts)
  diode    D<name> <diffusion> <well> <model> A=..p P=..u
The deck's diode terminal A is the diffusion and C the well or substrate (sky130.lvs: "tA" =>
*diode_terminal_n), so an n+/p-well diode (pw2nd), written (anode p-well, cathode n+) in the
designs, is written with its terminals swapped.
Result: the top circuit's match flag from the .lvsdb cross-reference, with counts of the nets and
devices that did not match.
"""
from __future__ import annotations

import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import pdk
from .errors import NazapError
from .run import run

THREADS = 2  # the machine is shared with other jobs


@dataclass
class KlvsResult:
    match: bool
    nets_unmatched: int
    devices_unmatched: int
    summary: str


def _params(line: str) -> dict[str, float]:
    return {k.lower(): float(v) for k, v in re.findall(r"(\w+)=([0-9.eE+-]+)", line)}


# KLayout's sky130 deck measures a poly resistor's length as its body area over its width, so each bend of a
# serpentine counts one width more than Magic's extraction, whose count the design netlists carry (measured on
# esd_clamp_1v8's 22-stripe 0p35 timer resistor: Magic 872.93 um, KLayout 880.28 um = 872.93 + 21 x 0.35)


def serpentine_bends(prims_txt: Path) -> dict[str, int]:
    """{instance name (upper case): number of bends} of the serpentine resistors a layout build drew, from its
    primitive list (build/layout/<block>/prims.txt: `nazap_<inst> <device> l SEG nx N snake 1 ...`: N - 1 bends)."""
    out = {}
    if not prims_txt.is_file():
        return out
    for line in prims_txt.read_text().splitlines():
        t = line.split()
        kv = dict(zip(t[2::2], t[3::2]))
        if len(t) > 2 and kv.get("snake") == "1" and int(kv.get("nx", "1")) > 1:
            out[t[0].split("_", 1)[1].upper()] = int(kv["nx"]) - 1
    return out


def cdl_for_klayout(text: str, bends: dict[str, int] | None = None) -> str:
    """The design netlist with each PDK device instance written as a SPICE element (SI units). A resistor named in
    bends (a serpentine: `serpentine_bends`) gets the length KLayout measures on it: its length (Magic's count)
    plus one width per bend."""
    bends = bends or {}
    out = []
    for line in text.splitlines():
        t = line.split()
        if not t or t[0][0] not in "Xx":
            out.append(line)
            continue
        mi = next((i for i, tk in enumerate(t) if tk.startswith("sky130_")), None)
        if mi is None:
            raise NazapError(f"KLayout LVS: no sky130 device model on line: {line}")
        name, nets, model, p = t[0][1:], t[1:mi], t[mi], _params(line)
        if "fet" in model:
            out.append(f"M{name} {' '.join(nets)} {model} L={p['l']:g}u W={p['w']:g}u")
        elif "_res_" in model:
            m = re.search(r"_(\d+)p(\d+)$", model)
            w = float(f"{m.group(1)}.{m.group(2)}") if m else p["w"]
            length = p["l"] + bends.get(t[0].upper(), 0) * w
            out.append(f"R{name} {' '.join(nets)} {model} L={length:g}u W={w:g}u")
        elif "cap_mim_m3" in model:
            w, ln = p["w"], p["l"]
            out.append(f"C{name} {' '.join(nets)} sky130_fd_pr__model__cap_mim A={w * ln:g}p P={2 * (w + ln):g}u")
        elif "diode" in model:
            a, k = nets
            diff, well = (k, a) if "pw2nd" in model else (a, k)
            out.append(f"D{name} {diff} {well} {model} A={p['area']:g}p P={p['perim']:g}u")
        else:
            raise NazapError(f"KLayout LVS: no translation for device model {model}")
    return "\n".join(out) + "\n"


def parse_lvsdb(text: str, top: str) -> KlvsResult:
    """Match of the top circuit and unmatched nets/devices from a KLayout .lvsdb cross-reference (Z)."""
    xref = text[text.rfind("\nZ(") + 1:] if "\nZ(" in text else ""
    m = re.search(rf"X\({re.escape(top)}\s+\S+\s+(\S+)", xref, re.I)
    circuit_ok = bool(m) and m.group(1).rstrip(")") == "1"
    nets = re.findall(r"^\s*N\((\S+) (\S+) (\d)\)", xref, re.M)
    devs = re.findall(r"^\s*D\((\S+) (\S+) (\d)\)", xref, re.M)
    bad_n = sum(1 for a, b, s in nets if s != "1")
    bad_d = sum(1 for a, b, s in devs if s != "1")
    msgs = re.findall(r"B\('([^']*)'\)", xref)
    return KlvsResult(circuit_ok and bad_n == 0 and bad_d == 0, bad_n, bad_d, "\n".join(msgs[:12]))


def run_klayout_lvs(folder: Path, top: str, schematic: Path) -> KlvsResult:
    """KLayout LVS of <folder>/<top>.gds against the schematic (a missing KLayout, $PYTHON_EXE or PDK
    deck is an error: sign-off without the second opinion is asked for with --no-klayout)."""
    py = os.environ.get("PYTHON_EXE")
    script = pdk.pdk_dir() / "libs.tech" / "klayout" / "lvs" / "run_lvs.py"
    if not py:
        raise NazapError("KLayout LVS: $PYTHON_EXE (a Python with the klayout module) is not set; "
                         "use --no-klayout to sign off without the KLayout second opinion")
    if shutil.which("klayout") is None:
        raise NazapError("KLayout LVS: klayout is not on PATH (or sign off with --no-klayout)")
    if not script.is_file():
        raise NazapError(f"KLayout LVS: the PDK's run_lvs.py is missing: {script}")
    cdl = folder / "klvs_schematic.cdl"
    cdl.write_text(cdl_for_klayout(Path(schematic).read_text(), serpentine_bends(folder / "prims.txt")))
    report = folder / "klvs.lvsdb"
    report.unlink(missing_ok=True)
    # run_lvs.py looks for the deck at $PDK_ROOT/$PDK/sky130.lvs when PDK_ROOT is set (not where the PDK
    # installs it); without them it takes the deck beside itself. The substrate is the VSS net.
    argv = ["env", "-u", "PDK_ROOT", "-u", "PDK", py, str(script), f"--design={top}.gds", f"--net={cdl.name}",
            "--report=klvs", f"--thr={THREADS}", "--lvs_sub=VSS"]
    done = run(argv, folder, folder / "klayout_lvs.log", 900)
    if not report.is_file():
        raise NazapError(f"KLayout LVS wrote no report (log {folder / 'klayout_lvs.log'}):\n{done.tail(10)}")
    return parse_lvsdb(report.read_text(errors="replace"), top)
