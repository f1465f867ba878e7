"""Netlist-level planted faults: rewrite one instance line of a copy of a block's SPICE netlist.

Usage: python -m faults.netlist FAULT SRC DST [value]
  cap_scale    scale the detector MIM capacitor's W and L by sqrt(value) (value = area factor)
  width_scale  scale the clamp FET's total width and finger count by value
  res_scale    scale the detector resistor's length by value
  remove       comment out the instance named by value (e.g. XDup)
  keeper_rev_b esd_clamp_1v8's rev B keeper put back: XPK 8 um / 0.5 um from VDD, not from the timer's nk
  keeper_on_vdd esd_clamp_1v8's keeper XPK as drawn (16 um / 0.5 um) but its source on VDD, not on the timer's nk
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path


def _sub_param(line: str, key: str, fn) -> str:
    def rep(m):
        return f"{key}={fn(float(m.group(1)))}"
    new, n = re.subn(rf"\b{key}=([0-9.eE+-]+)", rep, line)
    if n == 0:
        raise ValueError(f"no {key}= in: {line.strip()}")
    return new


def _edit(src: Path, dst: Path, inst: str, edit) -> Path:
    lines = Path(src).read_text().splitlines()
    hit = 0
    for i, line in enumerate(lines):
        if re.match(rf"^{re.escape(inst)}\s", line, re.IGNORECASE):
            lines[i] = edit(line)
            hit += 1
    if hit != 1:
        raise ValueError(f"{src}: instance {inst} found {hit} times")
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(lines) + "\n")
    return dst


def cap_scale(src: Path, dst: Path, area_factor: float, inst: str = "XCdet") -> Path:
    """Shrink (or grow) a MIM capacitor's area by area_factor, keeping it square."""
    k = math.sqrt(area_factor)
    return _edit(src, dst, inst, lambda ln: _sub_param(_sub_param(ln, "w", lambda v: f"{v * k:.3f}"),
                                                           "l", lambda v: f"{v * k:.3f}"))


def width_scale(src: Path, dst: Path, factor: float, inst: str = "XMclamp") -> Path:
    """Cut a multi-finger FET's width by factor, keeping W per finger (fewer fingers)."""
    def edit(ln):
        nf = float(re.search(r"\bnf=([0-9.]+)", ln).group(1))
        w = float(re.search(r"\bw=([0-9.]+)", ln).group(1))
        new_nf = max(1, round(nf * factor))
        ln = _sub_param(ln, "nf", lambda v: f"{new_nf}")
        ln = _sub_param(ln, "w", lambda v: f"{w / nf * new_nf:g}")
        for key in ("ad", "as", "pd", "ps"):
            ln = _sub_param(ln, key, lambda v: f"{v * new_nf / nf:.4g}")
        return ln
    return _edit(src, dst, inst, edit)


def res_scale(src: Path, dst: Path, factor: float, inst: str = "XRdet") -> Path:
    """Lengthen (or shorten) a resistor by factor (its body resistance scales about as much)."""
    return _edit(src, dst, inst, lambda ln: _sub_param(ln, "l", lambda v: f"{v * factor:.4g}"))


def param_scale(src: Path, dst: Path, factor: float, inst: str, key: str) -> Path:
    """Scale one parameter (w, l, ...) of one instance by factor, written to 6 significant digits; the rest of the
    line as it was (no finger count or diffusion kept in step: a size that disagrees with the layout, for LVS)."""
    return _edit(src, dst, inst, lambda ln: _sub_param(ln, key, lambda v: f"{v * factor:.6g}"))


def remove(src: Path, dst: Path, inst: str) -> Path:
    """Remove one instance (commented out, so the change is visible in the copy)."""
    return _edit(src, dst, inst, lambda ln: "* FAULT removed: " + ln)


REV_B_KEEPER = "XPK n1 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58"


def keeper_rev_b(src: Path, dst: Path, _value=None) -> Path:
    """esd_clamp_1v8: put the rev B keeper back (8 um / 0.5 um, source on VDD, gated by n2 only), so no timer
    cuts its current once the detector is back at VDD (the rev C timer's devices stay, driving nothing)."""
    return _edit(src, dst, "XPK", lambda ln: "* FAULT rev B keeper: " + ln.strip() + "\n" + REV_B_KEEPER)


def keeper_on_vdd(src: Path, dst: Path, _value=None) -> Path:
    """esd_clamp_1v8: the rev C keeper (16 um / 0.5 um, twice rev B's width) with its source on VDD instead of the
    timer inverter's output nk -- the timer forgotten in the wiring (the timer's devices stay, driving nothing).
    Nothing then cuts the keeper's current once the detector is back at VDD: it out-pulls the first inverter's 1 um
    lvt nfet and a fired clamp stays on (hand analysis section 15)."""
    def edit(ln):
        fields = ln.split()
        if fields[3] != "nk":
            raise ValueError(f"XPK's source is not nk: {ln.strip()}")
        fields[3] = "VDD"
        return "* FAULT keeper source on VDD: " + ln.strip() + "\n" + " ".join(fields)
    return _edit(src, dst, "XPK", edit)


FAULTS = {"cap_scale": cap_scale, "width_scale": width_scale, "res_scale": res_scale, "remove": remove,
          "keeper_rev_b": keeper_rev_b, "keeper_on_vdd": keeper_on_vdd}

if __name__ == "__main__":
    if len(sys.argv) < 4 or sys.argv[1] not in FAULTS:
        print(__doc__)
        sys.exit(2)
    fault, src, dst = sys.argv[1:4]
    arg = sys.argv[4] if len(sys.argv) > 4 else None
    value = arg if fault == "remove" else (None if fault in ("keeper_rev_b", "keeper_on_vdd") else float(arg))
    print(FAULTS[fault](Path(src), Path(dst), value))
