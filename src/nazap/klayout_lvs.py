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
Result: the top circuit's match flag from the .lvsdb cross-reference, with counts of the nets, devices
and pins that did not match and of the devices whose parameters differ.

The .lvsdb (KLayout's short format, one space of indent per level) holds the layout netlist (J), the
reference netlist (H) and the cross-reference (the last Z). Each cross-reference entry is
N|D|P(<layout id> <reference id> <status>), an id `()` when one side has no partner; P ids are the pins'
positions (from 0) in their circuit's list of P(<net> I(<name>)) lines. Status (KLayout 0.30, checked
with its Python API): 1 match, W match with warning (a device: its parameters differ), 0 mismatch,
X no match (a circuit), S skipped. KLayout pairs the top circuit's pins by topology, not by name, and
calls a reference pin with no layout partner a match: `parse_lvsdb` compares the names itself.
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
    pins_unmatched: int = 0  # schematic pins of the top circuit without a layout pin, or paired with another name
    property_errors: int = 0  # devices paired but with parameters out of tolerance (xref status W)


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
    """Read a KLayout .lvsdb; returns the KlvsResult of the top circuit: unmatched nets and devices (status
    not 1), devices whose parameters differ (W), unmatched pins (a schematic pin without a layout partner,
    a status not 1, or names that differ, case aside), the log messages, and `match`, true only when
    KLayout matched the circuit and none of these counts is above zero."""
    xref = text[text.rfind("\nZ(") + 1:] if "\nZ(" in text else ""
    m = re.search(rf"X\(({re.escape(top)})\s+(\S+)\s+(\S+)", xref, re.I)
    circuit_ok = bool(m) and m.group(3).rstrip(")") == "1"
    pairs = {k: re.findall(rf"^\s*{k}\((\S+) (\S+) (\w+)\b", xref, re.M) for k in "NDP"}
    bad_n = sum(1 for a, b, s in pairs["N"] if s not in ("1", "W"))  # W: nets paired among symmetric ones
    bad_d = sum(1 for a, b, s in pairs["D"] if s not in ("1", "W"))
    warned = [(a, b) for a, b, s in pairs["D"] if s == "W"]
    msgs = re.findall(r"B\('([^']*)'\)", xref)
    layout, ref = (_circuit_block(text, section, name) for section, name in
                   (("J", m.group(1) if m else top), ("H", m.group(2) if m else top)))
    pin_msgs = _pin_faults(pairs["P"], _pin_names(layout), _pin_names(ref))
    dev_msgs = [_device_fault(a, b, layout, ref) for a, b in warned]
    summary = "\n".join((msgs + pin_msgs + dev_msgs)[:12])
    ok = circuit_ok and bad_n == 0 and bad_d == 0 and not warned and not pin_msgs
    return KlvsResult(ok, bad_n, bad_d, summary, len(pin_msgs), len(warned))


def _circuit_block(text: str, section: str, name: str) -> str:
    """The lines of circuit `name` (case aside) in section J (layout) or H (reference) of a .lvsdb; '' when
    the section or the circuit is absent."""
    m = re.search(rf"^{section}\($(.*?)^\)$", text, re.M | re.S)
    if not m:
        return ""
    c = re.search(rf"^ X\({re.escape(name)}\b.*?$(.*?)^ \)$", m.group(1), re.M | re.S | re.I)
    return c.group(1) if c else ""


def _name(s: str) -> str:
    return s[1:-1] if s[:1] == "'" and s[-1:] == "'" else s


def _pin_names(block: str) -> list[str | None]:
    """Names of a circuit's pins in their order (a pin's id in the cross-reference is its position)."""
    return [_name(n) if n else None for n in re.findall(r"^  P\(\d+(?: I\((.*?)\))?\)$", block, re.M)]


def _pin_faults(pairs: list[tuple[str, str, str]], layout: list, ref: list) -> list[str]:
    """One message per pin pair that does not match: a schematic pin without a layout partner, a status
    not 1, or two names. A layout pin without a schematic partner is no fault: KLayout makes a pin of
    every labelled net of the top cell (esd_clamp_1v8 labels six internal nets), and which labels are
    ports netgen checks on Magic's extraction."""
    def name(names: list, i: str) -> str:
        return str(names[int(i)]) if i.isdigit() and int(i) < len(names) and names[int(i)] else f"#{i}"
    out = []
    for a, b, status in pairs:
        if a == "()":
            out.append(f"pin {name(ref, b)} of the schematic has no layout partner")
        elif b == "()":
            continue
        elif status != "1":
            out.append(f"pins {name(layout, a)} (layout) and {name(ref, b)} (reference): status {status}")
        elif name(layout, a)[0] != "#" and name(ref, b)[0] != "#" and name(layout, a).upper() != name(ref, b).upper():
            out.append(f"pin {name(layout, a)} (layout) is paired with pin {name(ref, b)} (reference)")
    return out


def _device_params(block: str, dev_id: str) -> tuple[str, dict[str, str]]:
    """(name, {parameter: value}) of device dev_id in a circuit's lines; ('', {}) when absent."""
    m = re.search(rf"^  D\({re.escape(dev_id)} \S+$(.*?)^  \)$", block, re.M | re.S)
    if not m:
        return "", {}
    name = re.search(r"^   I\((.*?)\)$", m.group(1), re.M)
    return (_name(name.group(1)) if name else "", dict(re.findall(r"^   E\((\w+) (\S+)\)$", m.group(1), re.M)))


def _device_fault(a: str, b: str, layout: str, ref: str) -> str:
    """A message naming a device whose parameters differ, with the differing values."""
    (lname, lp), (rname, rp) = _device_params(layout, a), _device_params(ref, b)
    # R is computed by the deck on the layout side only; a reference value 0 is a parameter the CDL leaves unset
    diff = [f"{k} {lp[k]} (layout) vs {rp[k]} (reference)" for k in sorted(set(lp) & set(rp))
            if k != "R" and rp[k] != "0" and lp[k] != rp[k]]
    return f"device {rname or lname or a + '/' + b}: parameters differ" + (f": {', '.join(diff)}" if diff else "")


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
