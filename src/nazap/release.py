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


def release_notes(datasheets: Path, version: str, out_of_reach: str = "") -> str:
    """Release notes: per committed datasheet, its corner coverage and its failing rows (Markdown), then the
    figures out of reach with their best figures."""
    lines = [f"# nazap {version}", "", "| block | corners | failing rows |", "|---|---|---|"]
    for md in sorted(datasheets.glob("*.md")):
        t = md.read_text()
        corners = re.search(r"^Corners: (.*?);", t, re.M)
        failing = len(re.findall(r"\*\*FAIL\*\*", t))
        lines.append(f"| {md.stem} | {corners.group(1) if corners else '—'} | {failing} |")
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
