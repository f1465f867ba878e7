"""Read Magic .mag files: painted rectangles per layer, child uses with their transforms, bounding boxes.

Coordinates are Magic internal units (magscale 1 2: 1 unit = 5 nm), the unit of the whole layout flow.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

UNIT_UM = 0.005  # one Magic internal unit (magscale 1 2) in µm


def um(x_um: float) -> int:
    """µm to internal units (5 nm), rounded to the grid."""
    return int(round(x_um / UNIT_UM))


@dataclass
class MagCell:
    name: str
    rects: dict[str, list[tuple[int, int, int, int]]] = field(default_factory=dict)
    uses: list[tuple[str, str, tuple[int, ...]]] = field(default_factory=list)  # (cell, inst, transform a..f)
    fixed_bbox: tuple[int, int, int, int] | None = None


def read_mag(path: Path) -> MagCell:
    """Parse one .mag file."""
    cell = MagCell(Path(path).stem)
    layer = None
    use = None
    k = 2  # file units per internal unit: lambda (10 nm) unless "magscale 1 2" says half-lambda
    for line in Path(path).read_text().splitlines():
        if line.startswith("magscale"):
            a, b = (int(v) for v in line.split()[1:3])
            k = 2 * a // b
            continue
        if line.startswith("<< ") and line.endswith(" >>"):
            layer = line[3:-3]
            continue
        parts = line.split()
        if not parts:
            continue
        if parts[0] == "rect" and layer and layer not in ("checkpaint", "properties", "labels"):
            cell.rects.setdefault(layer, []).append(tuple(k * int(p) for p in parts[1:5]))
        elif parts[0] == "use":
            use = (parts[1], parts[2] if len(parts) > 2 else parts[1])
        elif parts[0] == "transform" and use:
            a_, b_, c_, d_, e_, f_ = (int(p) for p in parts[1:7])
            cell.uses.append((use[0], use[1], (a_, b_, k * c_, d_, e_, k * f_)))
            use = None
        elif parts[0] == "string" and len(parts) >= 6 and parts[1] == "FIXED_BBOX":
            cell.fixed_bbox = tuple(k * int(p) for p in parts[2:6])
    return cell


def groups(rects: list[tuple[int, int, int, int]]) -> list[tuple[int, int, int, int]]:
    """Bounding boxes of the connected groups of touching or overlapping rectangles."""
    n = len(rects)
    parent = list(range(n))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(n):
        a = rects[i]
        for j in range(i + 1, n):
            b = rects[j]
            if a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]:
                parent[find(i)] = find(j)
    boxes: dict[int, list[int]] = {}
    for i, r in enumerate(rects):
        k = find(i)
        if k not in boxes:
            boxes[k] = list(r)
        else:
            b = boxes[k]
            boxes[k] = [min(b[0], r[0]), min(b[1], r[1]), max(b[2], r[2]), max(b[3], r[3])]
    return [tuple(b) for b in boxes.values()]
