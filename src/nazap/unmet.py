"""The one list of unmet figures (docs/unmet.yaml): loaded, validated and printed."""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from . import pdk
from .errors import NazapError
from .spec import read_yaml

FIELDS = ("id", "figure", "target", "measured", "planned")
OPTIONAL = ("issue",)


@dataclass(frozen=True)
class Unmet:
    id: str
    figure: str
    target: str
    measured: str
    planned: str
    issue: str = ""


def unmet_path() -> Path:
    """docs/unmet.yaml of the project (NAZAP_UNMET names another file, for the kit's own tests)."""
    return Path(os.environ.get("NAZAP_UNMET") or pdk.ROOT / "docs" / "unmet.yaml")


def load_unmet(path: Path | None = None) -> list[Unmet]:
    """Every entry of the unmet list; a missing field, an unknown key or a repeated id is a NazapError."""
    path = path or unmet_path()
    if not path.is_file():
        raise NazapError(f"unmet list not found: {path}")
    data = read_yaml(path) or []
    if not isinstance(data, list):
        raise NazapError(f"{path}: the unmet list is a YAML list of entries")
    out, seen = [], set()
    for i, e in enumerate(data):
        where = f"{path}: entry {i}" + (f" ({e.get('id')})" if isinstance(e, dict) and e.get("id") else "")
        if not isinstance(e, dict):
            raise NazapError(f"{where}: an entry is a mapping with {', '.join(FIELDS)}")
        for k in e:
            if k not in FIELDS + OPTIONAL:
                raise NazapError(f"{where}: unknown key '{k}' (allowed: {', '.join(FIELDS + OPTIONAL)})")
        for k in FIELDS:
            if not str(e.get(k) or "").strip():
                raise NazapError(f"{where}: missing or empty '{k}'")
        if e["id"] in seen:
            raise NazapError(f"{where}: id '{e['id']}' given twice")
        seen.add(e["id"])
        out.append(Unmet(**{k: str(e[k]) for k in FIELDS}, issue=str(e.get("issue", ""))))
    return out


def text(entries: list[Unmet]) -> str:
    """The list as printed at the end of `make test` and by a refused `make release`."""
    if not entries:
        return "Unmet figures: none."
    lines = [f"Unmet figures ({len(entries)}, docs/unmet.yaml):"]
    for e in entries:
        issue = f" [issue {e.issue}]" if e.issue else ""
        lines += [f"- {e.id}{issue}: {e.figure}",
                  f"    target:   {e.target}",
                  f"    measured: {e.measured}",
                  f"    planned:  {e.planned}"]
    return "\n".join(lines)
