"""The one list of unmet figures (docs/unmet.yaml): loaded, validated, printed, and the release gate it holds.

Each entry names a figure not yet met or a row, cell or fault of the brief not yet built (or left out of CI),
where the hand analysis says why (`analysis`) and every attempt made to meet it (`attempts`: what was tried,
the figure it gave). The release gate refuses while any entry lacks an analysis or three recorded attempts;
an entry that has both is out of reach for this release and is printed with its best figure.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from . import pdk
from .errors import NazapError
from .spec import read_yaml

FIELDS = ("id", "figure", "target", "measured", "planned", "analysis", "attempts")
OPTIONAL = ("issue",)
ATTEMPT_FIELDS = ("tried", "figure")
ATTEMPTS_FOR_RELEASE = 3  # attempts that, with an analysis, show a figure out of reach for a release
NO_ANALYSIS = "none yet"  # an entry whose figure no hand analysis explains yet


@dataclass(frozen=True)
class Attempt:
    tried: str
    figure: str


@dataclass(frozen=True)
class Unmet:
    id: str
    figure: str
    target: str
    measured: str  # the best figure so far, with where it was measured
    planned: str
    analysis: str  # "<file>.md §N": where the hand analysis says why; or NO_ANALYSIS
    attempts: tuple[Attempt, ...] = ()
    issue: str = ""

    def out_of_reach(self) -> bool:
        """True when an analysis and at least three recorded attempts show the figure out of reach."""
        return self.analysis != NO_ANALYSIS and len(self.attempts) >= ATTEMPTS_FOR_RELEASE


def unmet_path() -> Path:
    """docs/unmet.yaml of the project: the one list (no override: the release gate reads this file)."""
    return pdk.ROOT / "docs" / "unmet.yaml"


def _analysis(value, where: str, root: Path) -> str:
    """An analysis reference: NO_ANALYSIS, or a committed file with a section (`docs/x.md §4`) that exists."""
    text = str(value).strip()
    if text == NO_ANALYSIS:
        return text
    m = re.match(r"^(\S+\.md)\s+§\s*(\d+)", text)
    if not m:
        raise NazapError(f"{where}: analysis '{text}' is neither '{NO_ANALYSIS}' nor '<file>.md §<section>'")
    doc = root / m.group(1)
    if not doc.is_file():
        raise NazapError(f"{where}: analysis names {m.group(1)}, which is not a file of the project")
    if not re.search(rf"^#+\s*(§\s*)?{m.group(2)}\b", doc.read_text(), re.M):
        raise NazapError(f"{where}: analysis names section {m.group(2)} of {m.group(1)}, which has no such heading")
    return text


def _attempts(value, where: str) -> tuple[Attempt, ...]:
    if not isinstance(value, list):
        raise NazapError(f"{where}: attempts is a list of {{tried, figure}} ([] when none was made)")
    out = []
    for j, a in enumerate(value):
        if not isinstance(a, dict) or set(a) != set(ATTEMPT_FIELDS) or not all(str(a[k]).strip() for k in a):
            raise NazapError(f"{where}: attempts[{j}] is not a mapping of exactly {', '.join(ATTEMPT_FIELDS)}")
        out.append(Attempt(str(a["tried"]), str(a["figure"])))
    return tuple(out)


def load_unmet(path: Path | None = None) -> list[Unmet]:
    """Every entry of the unmet list; a missing field, an unknown key, a repeated id or an analysis that names
    no existing section is a NazapError."""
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
            if k not in e or (k != "attempts" and not str(e.get(k) or "").strip()):
                raise NazapError(f"{where}: missing or empty '{k}'")
        if e["id"] in seen:
            raise NazapError(f"{where}: id '{e['id']}' given twice")
        seen.add(e["id"])
        out.append(Unmet(**{k: str(e[k]) for k in FIELDS if k not in ("analysis", "attempts")},
                         analysis=_analysis(e["analysis"], where, pdk.ROOT),
                         attempts=_attempts(e["attempts"], where), issue=str(e.get("issue", ""))))
    return out


def blocking(entries: list[Unmet]) -> list[Unmet]:
    """The entries that refuse a release: those without an analysis or without three recorded attempts."""
    return [e for e in entries if not e.out_of_reach()]


def text(entries: list[Unmet]) -> str:
    """The list as printed at the end of `make test` and by `make release`."""
    if not entries:
        return "Unmet figures: none."
    lines = [f"Unmet figures ({len(entries)}, docs/unmet.yaml):"]
    for e in entries:
        issue = f" [issue {e.issue}]" if e.issue else ""
        lines += [f"- {e.id}{issue}: {e.figure}",
                  f"    target:   {e.target}",
                  f"    best:     {e.measured}",
                  f"    planned:  {e.planned}",
                  f"    analysis: {e.analysis}; {len(e.attempts)} attempt(s) recorded"
                  + ("" if e.out_of_reach() else f" (a release needs an analysis and {ATTEMPTS_FOR_RELEASE})")]
    return "\n".join(lines)


def gate_text(entries: list[Unmet]) -> tuple[bool, str]:
    """(release allowed, what the gate prints): refused while any entry blocks; else every entry printed as out
    of reach with its best figure."""
    refused = blocking(entries)
    if refused:
        return False, (f"nazap: release refused: {len(refused)} of {len(entries)} unmet entr"
                       f"{'y' if len(refused) == 1 else 'ies'} in docs/unmet.yaml lack an analysis or "
                       f"{ATTEMPTS_FOR_RELEASE} recorded attempts: " + ", ".join(e.id for e in refused))
    lines = [f"released with {len(entries)} figure(s) out of reach (analysis and "
             f"{ATTEMPTS_FOR_RELEASE}+ attempts each):"] if entries else []
    lines += [f"- {e.id}: best figure {e.measured} (target {e.target}; {e.analysis})" for e in entries]
    return True, "\n".join(lines)
