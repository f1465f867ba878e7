"""`nazap release`: refuse while the unmet list holds an entry without an analysis and three recorded attempts;
otherwise print each remaining entry with its best figure, write release notes from the committed datasheets
and tag the version."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

from . import __version__, pdk
from .unmet import gate_text, load_unmet, text


def failing_rows(md_text: str) -> tuple[int, int]:
    """(failing, failing but listed unmet): the rows of a datasheet's tables whose verdict is `**FAIL**` in any
    view, and the rows whose only failing verdicts are `**FAIL (unmet: <entry>)**`. A row is counted once,
    however many views (sch, ext) fail it."""
    failing = listed = 0
    for line in md_text.splitlines():
        if not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if "**FAIL**" in cells:
            failing += 1
        elif any(c.startswith("**FAIL (unmet:") and c.endswith(")**") for c in cells):
            listed += 1
    return failing, listed


def release_notes(datasheets: Path, version: str, out_of_reach: str = "") -> str:
    """Release notes: per committed datasheet, its corner coverage and its failing rows, those not listed and
    those listed on the unmet list, counted apart (Markdown); then the figures out of reach with their best
    figures."""
    lines = [f"# nazap {version}", "", "| block | corners | failing rows | failing rows listed unmet |",
             "|---|---|---|---|"]
    for md in sorted(datasheets.glob("*.md")):
        t = md.read_text()
        corners = re.search(r"^Corners: (.*?);", t, re.M)
        failing, listed = failing_rows(t)
        lines.append(f"| {md.stem} | {corners.group(1) if corners else '—'} | {failing} | {listed} |")
    if out_of_reach:
        lines += ["", "## Figures out of reach", "", out_of_reach]
    return "\n".join(lines) + "\n"


def make_release(unmet_file: Path | None = None, tag: bool = True) -> int:
    """Exit code 1 and the list printed while any unmet entry blocks; else notes under build/release/, tag."""
    entries = load_unmet(unmet_file)
    allowed, message = gate_text(entries)
    if not allowed:
        print(text(entries))
        print(message, file=sys.stderr)
        return 1
    if message:
        print(message)
    version = f"v{__version__}"
    out = pdk.BUILD / "release" / f"NOTES-{version}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(release_notes(pdk.ROOT / "datasheets", version, message))
    print(f"wrote {out}")
    if tag:
        subprocess.run(["git", "-C", str(pdk.ROOT), "tag", "-a", version, "-F", str(out)], check=True)
        print(f"tagged {version}")
    return 0
