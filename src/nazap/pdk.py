"""The only place that reads PDK_ROOT / PDK: model library, Magic rcfile, netgen setup.

It also builds one-section corner libraries under build/models/: ngspice's
`.lib` cost grows with the number of sections in the file, so each corner gets
a file of its own with absolute include paths (never committed).
"""
from __future__ import annotations

import os
import re
import threading
from pathlib import Path

from .errors import NazapError

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("NAZAP_BUILD", ROOT / "build"))


def pdk_dir() -> Path:
    """Return $PDK_ROOT/$PDK (default sky130A), checking that it exists."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NazapError("PDK_ROOT is not set: export PDK_ROOT=/path/to/pdks (holding sky130A)")
    pdk = Path(root) / os.environ.get("PDK", "sky130A")
    if not pdk.is_dir():
        raise NazapError(f"PDK not found: {pdk} (from PDK_ROOT={root}, PDK={os.environ.get('PDK', 'sky130A')})")
    return pdk


def combined_lib() -> Path:
    """Path of the PDK's combined ngspice model library."""
    lib = pdk_dir() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise NazapError(f"model library missing: {lib}")
    return lib


def magicrc() -> Path:
    p = pdk_dir() / "libs.tech" / "magic" / "sky130A.magicrc"
    if not p.is_file():
        raise NazapError(f"Magic rcfile missing: {p}")
    return p


def netgen_setup() -> Path:
    p = pdk_dir() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    if not p.is_file():
        raise NazapError(f"netgen setup missing: {p}")
    return p


def klayout_drc_deck() -> Path:
    return pdk_dir() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


_INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)


def lib_sections(lib: Path) -> list[str]:
    """Names of the `.lib` sections in a model library file."""
    names = []
    for line in lib.read_text().splitlines():
        m = re.match(r"^\.lib\s+(\S+)\s*$", line, re.IGNORECASE)
        if m:
            names.append(m.group(1))
    return names


_LOCK = threading.Lock()
# named in each corner library's first line: a library written before a correction is rewritten
MODEL_FIXES = "fixes: diode-rs0"


def corner_lib(section: str, out_dir: Path | None = None) -> Path:
    """Write (once) a one-section copy of the combined library for `section`; return its path.

    The copy holds only the lines of that section, with include paths made
    absolute, so ngspice loads it in a fraction of the time of the full file.
    """
    with _LOCK:  # runner threads render decks in parallel: write each file once
        return _corner_lib(section, out_dir)


def _corner_lib(section: str, out_dir: Path | None) -> Path:
    lib = combined_lib()
    out_dir = out_dir or BUILD / "models"
    out = out_dir / f"sky130_{section}.lib.spice"
    if out.is_file() and out.stat().st_mtime >= lib.stat().st_mtime and MODEL_FIXES in out.read_text()[:300]:
        return out
    lines = lib.read_text().splitlines()
    body: list[str] = []
    inside = False
    for line in lines:
        if re.match(rf"^\.lib\s+{re.escape(section)}\s*$", line, re.IGNORECASE):
            inside = True
            continue
        if inside and re.match(rf"^\.endl\b", line, re.IGNORECASE):
            break
        if inside:
            m = _INCLUDE.match(line)
            if m and not os.path.isabs(m.group(2)):
                line = f"{m.group(1)}{(lib.parent / m.group(2)).resolve()}"
            body.append(line)
    body = [diode_rs_line(line, out_dir) for line in body]
    if not inside:
        raise NazapError(f"unknown model section '{section}' in {lib} (have: {', '.join(lib_sections(lib))})")
    out_dir.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(f"* one-section copy of {lib} [{section}], made by nazap.pdk ({MODEL_FIXES})\n"
                   + "\n".join(body) + "\n")
    tmp.replace(out)
    return out


# ---- model-layer correction: the diodes' series resistance (docs/esd_in_1v8_hand_analysis.md §4) ----
DIODE_MODELS = "models_diodes.spice"
_DIODE_RS = re.compile(r"^(\+\s*rs\s*=\s*)(\S.*)$", re.IGNORECASE)


def diode_rs_corrected(models: Path, out_dir: Path) -> Path:
    """Write (once) a copy of the PDK's diode model file with every diode's `rs` set to 0; return its path.

    The PDK writes rs as e.g. {600*1e-12} (Ω) and ngspice divides it by the instance area in µm²:
    a 400 µm² junction gets rs ≈ 1.5e-12 Ω, a 1e12 S conductance to an internal node. Behind a
    resistor that node's rounding breaks Kirchhoff's current law at DC (µA to 100 µA of current that
    no device carries at the source, where the junctions sum to nA). rs = 0 removes the internal
    node; at 1.5e-12 Ω it carried no voltage anyway, so no figure moves. The physical series resistance
    (well between junction and tap) is in the extracted view, not in the model."""
    out = out_dir / f"{models.stem}_rs0.spice"
    if out.is_file() and out.stat().st_mtime >= models.stat().st_mtime:
        return out
    lines = []
    for ln in models.read_text().splitlines():
        m = _DIODE_RS.match(ln)
        lines += [f"* nazap: rs was {m.group(2).strip()}", m.group(1) + "0"] if m else [ln]
    out_dir.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(f"* copy of {models} with diode rs = 0, made by nazap.pdk.diode_rs_corrected\n"
                   + "\n".join(lines) + "\n")
    tmp.replace(out)
    return out


def diode_rs_line(line: str, out_dir: Path) -> str:
    """An `.include` line of a corner library, pointed at the rs-corrected diode models when it names them."""
    m = _INCLUDE.match(line)
    if not m or Path(m.group(2)).name != DIODE_MODELS:
        return line
    return f"{m.group(1)}{diode_rs_corrected(Path(m.group(2)), out_dir)}"
