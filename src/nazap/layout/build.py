"""Build a block's layout: Magic generators for the primitives, laygo2 for placement and routing,
Magic again to assemble, flatten and write GDS. Everything lands in build/layout/<block>/."""
from __future__ import annotations

import importlib
import os
import re
import shutil
from pathlib import Path

import laygo2.interface
from laygo2.object.database import Library

from .. import pdk
from ..errors import NazapError
from ..run import run
from .primitives import LIBNAME, load_primitive

TCL = pdk.ROOT / "signoff" / "tcl"


def netlist_devices(netlist: Path) -> dict[str, dict]:
    """Devices of a SPICE subcircuit: {instance: {model, w, l, nf, ...}} (sizes in µm)."""
    devs = {}
    for line in netlist.read_text().splitlines():
        if not line.strip() or line.lstrip()[0] in "*." or not line.upper().startswith("X"):
            continue
        toks = line.split()
        params = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", line))
        model = next(t for t in toks[1:] if t.startswith("sky130_"))
        devs[toks[0]] = {"model": model, **{k: float(v) for k, v in params.items()}}
        devs[toks[0]].setdefault("nf", 1.0)
    return devs


def magic(script: Path, cwd: Path, log: Path, env: dict, timeout_s: float = 600) -> None:
    """Run a Magic Tcl script in batch with the PDK's rcfile; raise with the log tail on failure."""
    old = dict(os.environ)
    os.environ.update(env)
    try:
        done = run(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), str(script)], cwd, log,
                   timeout_s)
    finally:
        os.environ.clear()
        os.environ.update(old)
    if done.returncode != 0 or done.timed_out:
        raise NazapError(f"Magic failed on {script.name} (log {log}):\n{done.tail(20)}")


def _check_port_order(log: Path, ports: list[str]) -> None:
    """Raise unless Magic numbered the flat cell's ports 1..n in the generator's order and the cell has no other
    port (assemble.tcl prints `nazap-ports <the name of port 1, 2, ... up to the last index>`)."""
    got = re.search(r"^nazap-ports(.*)$", log.read_text(errors="replace"), re.M)
    if not got or got.group(1).split() != list(ports):
        raise NazapError(f"the layout's ports are not numbered in the generator's order ({' '.join(ports)}): "
                         f"Magic has ({got.group(1).strip() if got else 'no port list'}) (log {log})")


def build_layout(block: str, design: Path, out: Path | None = None, edit_specs=None) -> dict:
    """Generate the block's layout; return paths (flat .mag, GDS) and the generator's summary.

    out: folder (default build/layout/<block>); edit_specs: a function applied to the primitive
    list before generation (used by planted faults to mis-size a device in the layout only).
    """
    gen = importlib.import_module(f"nazap.layout.cells.{block}")
    out = out or pdk.BUILD / "layout" / block
    shutil.rmtree(out, ignore_errors=True)  # Magic would load stale cells of an earlier run
    out.mkdir(parents=True, exist_ok=True)
    (out / LIBNAME).mkdir(exist_ok=True)
    specs = gen.primitive_specs(netlist_devices(design))
    if edit_specs is not None:
        edit_specs(specs)
    (out / "prims.txt").write_text("\n".join(s.gencell_line() for s in specs) + "\n")
    magic(TCL / "prims.tcl", out, out / "prims.log", {"NAZAP_PRIMS": str(out / "prims.txt")})
    prims = {s.cell: load_primitive(s, out) for s in specs}
    dsn, summary = gen.generate(prims)
    lib = Library(name=LIBNAME)
    lib.append(dsn)
    export = out / f"{block}_laygo2.tcl"
    laygo2.interface.magic.export(lib, filename=str(export), cellname=block, libpath=str(out), scale=1,
                                  tech_library="sky130A")
    (out / "labels.txt").write_text("".join(f"{n} {ly} {x} {y}\n" for n, ly, x, y in summary.get("labels", [])))
    if not summary.get("ports"):
        raise NazapError(f"the {block} generator gives no port order (summary['ports'])")
    (out / "ports.txt").write_text("".join(f"{name}\n" for name in summary["ports"]))
    log = out / "assemble.log"
    magic(TCL / "assemble.tcl", out, log,
          {"NAZAP_EXPORT": str(export), "NAZAP_CELL": f"{LIBNAME}_{block}", "NAZAP_TOP": block,
           "NAZAP_LABELS": str(out / "labels.txt"), "NAZAP_PORTS": str(out / "ports.txt")})
    _check_port_order(log, summary["ports"])
    summary.update({"mag": str(out / f"{block}.mag"), "gds": str(out / f"{block}.gds"), "folder": str(out)})
    return summary
