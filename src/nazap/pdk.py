"""The only place that reads PDK_ROOT / PDK: model library, Magic rcfile, netgen setup.

It also builds one-section corner libraries under build/models/: ngspice's
`.lib` cost grows with the number of sections in the file, so each corner gets
a file of its own with absolute include paths (never committed).

Model layer correction (temperature coefficient of behavioural resistor bodies):
a PDK resistor whose `r={...}` expression depends on node voltages (the
voltage coefficient of res_xhigh_po's body) becomes a behavioural source in
ngspice, which drops its model card's tc1/tc2. The corner libraries therefore
include a corrected copy of the resistor models in which each such body is
multiplied by 1 + tc1·(T − tnom) + tc2·(T − tnom)² taken from its own model card
(`temper`, °C), the voltage coefficient kept. Resistors whose expression has no
node voltage (res_high_po, res_generic_po, the heads) keep their TC in ngspice
and are left alone. See docs/esd_clamp_1v8_hand_analysis.md §3.

Model layer correction (body resistance of multi-finger FETs): every SKY130 FET card
sets rbodymod = 1 with fixed body resistances rbdb = rbsb = rbpb = rbps = rbpd = 50 Ω
per *instance*; BSIM4 does not scale them with nf. A schematic FET of nf fingers
(the clamp: 200) thus gets one finger's 50 Ω network for its whole width, while the
extracted view (one instance per finger) gets 200 of them in parallel. Under impact
ionisation (the clamp at 3–3.6 V, 2–3 A) the substrate current lifts that lone network
to 0.4–0.8 V, forward-biasing the source junction: the current rises ≈ 7 % and the
transient stalls on the internal body nodes. The corrected FET models give each
subckt's M line rb* = {R/nf} (R from the cards, all 50 Ω), i.e. one network per finger,
as extraction does. See docs/esd_clamp_1v8_hand_analysis.md §8.
"""
from __future__ import annotations

import hashlib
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


# bump when the correction below changes: corner libraries carry it in their first line and are remade
MODEL_LAYER = "nazap-models-3 (tc of behavioural resistor bodies, FET body resistance per finger)"
RESISTOR_FILE = "models_resistors.spice"
FET_FILE = "models_fet.spice"
_RB_KEYS = ("rbdb", "rbsb", "rbpb", "rbps", "rbpd")
_M_NF = re.compile(r"^(M\S+\s[^\n]*?\bnf\s*=\s*\{nf\})", re.IGNORECASE | re.MULTILINE)


def body_r_per_finger(text: str) -> tuple[str, int]:
    """Give every FET subckt's M line body resistances divided by its finger count.

    Returns the corrected text and the number of M lines changed. The resistance R (Ω) is read
    from the model cards (every `rb..` value of the file); the file must hold one value for all
    five (SKY130: 50 Ω), else NazapError (the correction would need a value per card).
    """
    values = {float(v) for k in _RB_KEYS
              for v in re.findall(rf"\b{k}\s*=\s*([0-9.eE+-]+)", text, re.IGNORECASE)}
    if len(values) != 1:
        raise NazapError(f"FET models: body resistances {sorted(values)}: expected one value for all cards")
    r = f"{values.pop():g}"
    extra = " " + " ".join(f"{k} = {{{r}/nf}}" for k in _RB_KEYS)
    return _M_NF.subn(lambda m: m.group(1) + extra, text)


def corrected_fets(src: Path, out_dir: Path) -> Path:
    """Write (when changed) the per-finger body-resistance copy of the PDK's FET models; return its path."""
    text, _ = body_r_per_finger(src.read_text())
    text = f"* body-resistance-corrected copy of {src}, made by nazap.pdk ({MODEL_LAYER})\n" + text
    out = out_dir / f"{src.stem}_rb.spice"
    if not (out.is_file() and out.read_text() == text):
        out_dir.mkdir(parents=True, exist_ok=True)
        tmp = out.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_text(text)
        tmp.replace(out)
    return out

_MODEL_R = re.compile(r"^\.model\s+(\S+)\s+r\b(.*)$", re.IGNORECASE)
_R_EXPR = re.compile(r"^(R\S*\s+\S+\s+\S+\s+)(\S+)(\s+r\s*=\s*)\{(.*)\}\s*$", re.IGNORECASE | re.DOTALL)


def _logical_lines(text: str) -> list[str]:
    """SPICE lines with their `+` continuations joined (continuations keep a newline before them)."""
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += "\n" + line
        else:
            out.append(line)
    return out


def _model_param(rest: str, key: str) -> str | None:
    m = re.search(rf"\b{key}\s*=\s*(\{{[^}}]*\}}|[^\s]+)", rest, re.IGNORECASE)
    return m.group(1).strip("{}") if m else None


def tc_correct(text: str) -> tuple[str, list[str]]:
    """Multiply every voltage-dependent resistor body by its model card's temperature factor.

    Returns the corrected model text and the names (subckt/instance) of the bodies corrected.
    A body is an `R... n1 n2 MODEL r = {expr}` line whose expr contains `v(`; MODEL must be an
    `r` model card of the same file with tc1 (tc2 and tnom optional: 0 and 27 °C, ngspice's
    defaults). The factor is 1 + tc1·(temper − tnom) + tc2·(temper − tnom)², dimensionless.
    """
    lines = _logical_lines(text)
    models = {}
    for ln in lines:
        m = _MODEL_R.match(ln.replace("\n+", " "))
        if m:
            rest = m.group(2)
            tc1 = _model_param(rest, "tc1")
            if tc1 is not None:
                models[m.group(1).lower()] = (tc1, _model_param(rest, "tc2") or "0",
                                              _model_param(rest, "tnom") or "27")
    out, done, subckt = [], [], ""
    for ln in lines:
        head = ln.split()[0].lower() if ln.split() else ""
        if head == ".subckt":
            subckt = ln.split()[1]
        m = _R_EXPR.match(ln)
        if m and "v(" in m.group(4).replace(" ", "").lower() and m.group(2).lower() in models:
            tc1, tc2, tnom = models[m.group(2).lower()]
            dt = f"(temper-({tnom}))"
            factor = f"(1+({tc1})*{dt}+({tc2})*{dt}*{dt})"
            ln = (f"* nazap: body below multiplied by its model's TC ({m.group(2)}), which ngspice drops for a "
                  f"behavioural body\n{m.group(1)}{m.group(2)}{m.group(3)}{{({m.group(4)})*{factor}}}")
            done.append(f"{subckt}/{ln.split(chr(10))[1].split()[0]}")
        out.append(ln)
    return "\n".join(out) + "\n", done


def corrected_resistors(src: Path, out_dir: Path) -> Path:
    """Write (when changed) the TC-corrected copy of a PDK resistor model file; return its path."""
    text, _ = tc_correct(src.read_text())
    text = f"* TC-corrected copy of {src}, made by nazap.pdk ({MODEL_LAYER})\n" + text
    out = out_dir / f"{src.stem}_tc.spice"
    if not (out.is_file() and out.read_text() == text):
        out_dir.mkdir(parents=True, exist_ok=True)
        tmp = out.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_text(text)
        tmp.replace(out)
    return out


_LOCK = threading.Lock()
# named in each corner library's first line: a library written before a correction is rewritten
MODEL_FIXES = "fixes: diode-rs0"


def corner_lib(section: str, out_dir: Path | None = None, correct_tc: bool = True) -> Path:
    """Write (once) a one-section copy of the combined library for `section`; return its path.

    The copy holds only the lines of that section, with include paths made
    absolute, so ngspice loads it in a fraction of the time of the full file.
    With correct_tc (the default, and the only setting benches use) it includes
    the TC-corrected resistor models and the per-finger FET body network; correct_tc=False keeps
    the PDK's files (tests).
    """
    with _LOCK:  # runner threads render decks in parallel: write each file once
        key = (section, str(out_dir or BUILD / "models"), correct_tc)
        known = _MADE.get(key)
        # once made and checked in this process, a library is taken as it is (checking re-reads the PDK's
        # model files: ~0.15 s, which every cached run of a re-run used to pay, one at a time under the lock)
        if known is not None and known.is_file():
            return known
        _MADE[key] = _corner_lib(section, out_dir, correct_tc)
        return _MADE[key]


_MADE: dict[tuple[str, str, bool], Path] = {}

# Sections nazap derives from a PDK section by setting its switches. `mc_mm`: the PDK's global process
# variation (`mc`, MC_PR_SWITCH=1) with the per-instance mismatch turned on as well (MC_MM_SWITCH=1), for a
# Monte Carlo that draws both (the PDK has no such section; its `<corner>_mm` sections draw mismatch alone).
DERIVED_SECTIONS: dict[str, tuple[str, dict[str, str]]] = {"mc_mm": ("mc", {"MC_MM_SWITCH": "1"})}


def _corner_lib(section: str, out_dir: Path | None, correct_tc: bool = True) -> Path:
    lib = combined_lib()
    out_dir = out_dir or BUILD / "models"
    out = out_dir / f"sky130_{section}{'' if correct_tc else '_pdk_tc'}.lib.spice"
    res_src = lib.parent / "continuous" / RESISTOR_FILE
    res_fixed = corrected_resistors(res_src, out_dir) if correct_tc and res_src.is_file() else None
    fet_src = lib.parent / "continuous" / FET_FILE
    fet_fixed = corrected_fets(fet_src, out_dir) if correct_tc and fet_src.is_file() else None
    stamp = f"* one-section copy of {lib} [{section}], made by nazap.pdk; " + (
        MODEL_LAYER if correct_tc else "resistor TC and FET body network as in the PDK (uncorrected)") + f"; {MODEL_FIXES}"
    if res_fixed is not None:  # a changed correction changes this line, hence the runner's cache key
        stamp += f"; resistors {hashlib.sha256(res_fixed.read_bytes()).hexdigest()[:16]}"
    if fet_fixed is not None:
        stamp += f"; fets {hashlib.sha256(fet_fixed.read_bytes()).hexdigest()[:16]}"
    if (out.is_file() and out.stat().st_mtime >= lib.stat().st_mtime
            and out.read_text().split("\n", 1)[0] == stamp):
        return out
    lines = lib.read_text().splitlines()
    body: list[str] = []
    inside = False
    base, switches = DERIVED_SECTIONS.get(section, (section, {}))
    for line in lines:
        if re.match(rf"^\.lib\s+{re.escape(base)}\s*$", line, re.IGNORECASE):
            inside = True
            continue
        if inside and re.match(rf"^\.endl\b", line, re.IGNORECASE):
            break
        if inside:
            m = _INCLUDE.match(line)
            if m and not os.path.isabs(m.group(2)):
                target = (lib.parent / m.group(2)).resolve()
                if res_fixed is not None and target == res_src.resolve():
                    target = res_fixed
                if fet_fixed is not None and target == fet_src.resolve():
                    target = fet_fixed
                line = f"{m.group(1)}{target}"
            pm = re.match(r"^\.param\s+(\w+)\s*=", line, re.IGNORECASE)
            if pm and pm.group(1) in switches:
                line = f".param {pm.group(1)}={switches[pm.group(1)]}  $ nazap: {section} = {base} with this switch"
            body.append(line)
    body = [diode_rs_line(line, out_dir) for line in body]
    if not inside:
        raise NazapError(f"unknown model section '{section}' in {lib} (have: {', '.join(lib_sections(lib))})")
    out_dir.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(stamp + "\n" + "\n".join(body) + "\n")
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
