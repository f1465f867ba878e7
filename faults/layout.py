"""Layout-level planted faults: each makes a faulted copy of a block's layout under build/faults/.

  unedited(block)                     the reference: the same path with no edit -> signs off clean
  mis_size(block, cell, key, factor)  a primitive drawn at the wrong size (layout only) -> LVS property error
  short_gate_vss(block)               a met3 bridge from the clamp gate riser to the VSS plate -> LVS fails
  open_vdd(block)                     a cut through the VDD strap between clamp and drivers -> LVS fails
  spacing_cut(block, gap_um)          a met1 shape gap_um from another -> DRC fails (met1.2) below 0.14 µm
  remove_diode(block, which)          a protection diode's junction erased (esd_in_1v8) -> LVS device count
Each returns the folder of the copy; nazap.signoff checks it with signoff(..., layout_dir=folder, build=False).
Every copy, the unedited one included, takes the same path: a fresh build of the block into its own folder (with
the primitives' sizes edited for mis_size), then the Magic edit step (faults/tcl/edit.tcl) on its flat cell, which
applies the copy's paint/erase operations (none for unedited and mis_size), saves the cell and rewrites its GDS.
A fault test signs off the unedited copy the same way and holds it clean, so a fault is caught by its check
and not by a difference of the path.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from nazap import pdk
from nazap.blocks import load_block
from nazap.errors import NazapError
from nazap.layout.build import build_layout, magic
from nazap.layout.magfile import um

EDIT_TCL = Path(__file__).parent / "tcl" / "edit.tcl"


def _fresh(block: str, name: str, edit_specs=None) -> tuple[Path, dict]:
    out = pdk.BUILD / "faults" / block / name
    summary = build_layout(block, load_block(block).design, out=out, edit_specs=edit_specs)
    return out, summary


def _edit(folder: Path, block: str, ops: list[tuple[str, str, tuple]]) -> Path:
    """Apply paint/erase operations (op, layer, box in internal units) to the flat cell, save it and rewrite
    its GDS; with no operation, only the save and the GDS (the unedited copy's no-op edit). Raises NazapError
    when Magic applied another number of operations than given (a malformed line is not applied)."""
    lines = [f"{op} {layer} {' '.join(str(int(v)) for v in box)}" for op, layer, box in ops]
    (folder / "edits.txt").write_text("".join(line + "\n" for line in lines))
    log = folder / "edit.log"
    magic(EDIT_TCL, folder, log, {"NAZAP_TOP": block, "NAZAP_EDITS": str(folder / "edits.txt")})
    m = re.search(r"^nazap-edits (\d+)", log.read_text(errors="replace"), re.M)
    if not m or int(m.group(1)) != len(ops):
        raise NazapError(f"Magic edit step applied {m.group(1) if m else 'no'} of {len(ops)} operations "
                         f"(log {log})")
    return folder


def unedited(block: str) -> Path:
    """The reference copy: a fresh build and the Magic edit step with no operation, as every fault takes."""
    folder, _ = _fresh(block, "unedited")
    return _edit(folder, block, [])


def mis_size(block: str, cell: str, key: str, factor: float) -> Path:
    """Draw one primitive with a parameter scaled by factor (the schematic keeps its size)."""
    def edit(specs):
        hit = [s for s in specs if s.cell == cell]
        if not hit or key not in hit[0].params:
            raise NazapError(f"mis_size: {block} draws no primitive {cell} with a parameter {key}")
        for s in hit:
            s.params[key] = round(s.params[key] * factor, 3)
    folder, _ = _fresh(block, f"mis_size_{cell}_{key}_x{factor:g}", edit)
    return _edit(folder, block, [])  # the geometry is changed by the build; the edit step as for every copy


def short_gate_vss(block: str) -> Path:
    """Bridge the clamp's gate riser to the source (VSS) plate beside it in met3."""
    folder, summary = _fresh(block, "short_gate_vss")
    g = summary["sites"]["gate_riser"]
    x2 = summary["sites"]["vss_plate_x2"]
    return _edit(folder, block, [("paint", "metal3", (x2 - um(0.2), g[1], g[2], g[1] + um(0.6)))])


def open_vdd(block: str) -> Path:
    """Cut the VDD strap (met2 track) between the clamp and the drivers."""
    folder, summary = _fresh(block, "open_vdd")
    return _edit(folder, block, [("erase", "metal2", summary["sites"]["vdd_track_cut"])])


def spacing_cut(block: str, gap_um: float = 0.135) -> Path:
    """Paint a met1 shape gap_um from an isolated met1 pad (rule met1.2 asks 0.14 µm; the default is one 5 nm grid
    step under it)."""
    folder, summary = _fresh(block, f"spacing_cut_{gap_um:g}um")
    p = summary["sites"]["met1_pad"]
    x1 = p[2] + um(gap_um)
    return _edit(folder, block, [("paint", "metal1", (x1, p[1], x1 + um(0.4), p[3]))])


JUNCTION_LAYERS = {"dup": ("pdiodelvt", "pdiodelvtc"), "ddn": ("nndiode", "nndiodec")}


def remove_diode(block: str, which: str = "dup") -> Path:
    """Erase a protection diode's junction (the diffusion and its contacts) from the layout."""
    folder, summary = _fresh(block, f"remove_{which}")
    box = summary["sites"][f"{which}_junction"]
    return _edit(folder, block, [("erase", layer, box) for layer in JUNCTION_LAYERS[which]])


def netgen_top(folder: Path) -> dict:
    """netgen's comparison of the top cell in a signed-off copy (<folder>/lvs.json, its last cell; circuit 1 is
    the layout): {"nets": (layout, schematic), "devices": ({model: n} layout, {model: n} schematic),
    "properties": [(parameter, layout value, schematic value, schematic device), ...]} (devices after netgen's
    merging of parallel fingers; properties only where netgen found an error)."""
    top = json.loads((Path(folder) / "lvs.json").read_text())[-1]
    layout, schematic = ({model: int(n) for model, n in side} for side in top["devices"])
    props = []
    for (_, lay_kv), (sch_dev, sch_kv) in top.get("properties") or []:
        sch = {k: float(v) for k, v in sch_kv}
        props += [(k, float(v), sch.get(k, float("nan")), sch_dev) for k, v in lay_kv]
    return {"nets": tuple(int(n) for n in top["nets"]), "devices": (layout, schematic), "properties": props}


if __name__ == "__main__":
    import sys
    faults = {"unedited": unedited, "short_gate_vss": short_gate_vss, "open_vdd": open_vdd, "spacing_cut": spacing_cut}
    if len(sys.argv) != 3 or sys.argv[1] not in faults:
        print(__doc__)
        sys.exit(2)
    print(json.dumps(str(faults[sys.argv[1]](sys.argv[2]))))
