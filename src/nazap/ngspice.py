"""Run one ngspice deck and read its results: `NAZAP` echo lines and binary raw files into numpy.

A bench's `.control` section prints each measured figure as
`NAZAP <name> <value>` and, in a Monte Carlo loop, `NAZAP_MC <run> <name> <value>`.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from . import run as runmod

SPICEINIT = """\
* nazap bench folder settings (see FLOW-NOTES): HSPICE-compatible parsing,
* no model checks, one thread per ngspice (parallel runs scale with processes).
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# the value is read as a number prefix: ngspice may print a warning on the same line right after it
_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|\S+)"
_LINE = re.compile(r"^NAZAP\s+(\S+)\s+" + _NUM)
_MC = re.compile(r"^NAZAP_MC\s+(\d+)\s+(\S+)\s+" + _NUM)


def _num(text: str) -> float:
    try:
        v = float(text)
        return v if math.isfinite(v) else math.nan
    except ValueError:
        return math.nan  # ngspice echoes the literal when a meas failed


def parse_results(log_text: str) -> tuple[dict[str, float], dict[str, list[float]]]:
    """Parse NAZAP and NAZAP_MC lines: (scalar figures, Monte Carlo figures by run order)."""
    scalars: dict[str, float] = {}
    mc: dict[str, dict[int, float]] = {}
    for line in log_text.splitlines():
        m = _MC.match(line)
        if m:
            mc.setdefault(m.group(2), {})[int(m.group(1))] = _num(m.group(3))
            continue
        m = _LINE.match(line)
        if m:
            scalars[m.group(1)] = _num(m.group(2))
    return scalars, {k: [v[i] for i in sorted(v)] for k, v in mc.items()}


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Read an ngspice binary raw file (real data) into {vector name: array}."""
    data = path.read_bytes()
    idx = data.find(b"Binary:\n")
    if idx < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:idx].decode(errors="replace").splitlines()
    nvars = npts = 0
    names: list[str] = []
    complex_ = False
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:"):
            complex_ = "complex" in line
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            parts = line.split()
            names.append(parts[1])
    body = np.frombuffer(data, dtype=np.float64, offset=idx + len(b"Binary:\n"))
    width = nvars * (2 if complex_ else 1)
    npts = min(npts, body.size // width) if width else 0
    arr = body[: npts * width].reshape(npts, width)
    if complex_:
        arr = arr[:, 0::2] + 1j * arr[:, 1::2]
    return {n: arr[:, i] for i, n in enumerate(names[:nvars])}


def run_deck(deck: Path, timeout_s: float = 300.0) -> runmod.Completed:
    """Run `ngspice -b deck` in the deck's folder (with the kit's .spiceinit), log to ngspice.log."""
    (deck.parent / ".spiceinit").write_text(SPICEINIT)
    return runmod.run(["ngspice", "-b", deck.name], cwd=deck.parent, log=deck.parent / "ngspice.log",
                      timeout_s=timeout_s, separate_stderr=True)
