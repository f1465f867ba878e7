"""`nazap release`: refuse while the unmet list holds an entry; otherwise write release notes from the
committed datasheets and tag the version."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

from . import __version__, pdk
from .unmet import load_unmet, text


def release_notes(datasheets: Path, version: str) -> str:
    """Release notes: per committed datasheet, its corner coverage and its failing rows (Markdown)."""
    lines = [f"# nazap {version}", "", "| block | corners | failing rows |", "|---|---|---|"]
    for md in sorted(datasheets.glob("*.md")):
        t = md.read_text()
        corners = re.search(r"^Corners: (.*?);", t, re.M)
        failing = len(re.findall(r"\*\*FAIL\*\*", t))
        lines.append(f"| {md.stem} | {corners.group(1) if corners else '—'} | {failing} |")
    return "\n".join(lines) + "\n"


def make_release(unmet_file: Path | None = None, tag: bool = True) -> int:
    """Exit code 1 and the list printed while any figure is unmet; else notes under build/release/, tag."""
    entries = load_unmet(unmet_file)
    if entries:
        print(text(entries))
        print(f"nazap: release refused: {len(entries)} unmet figure(s) listed in docs/unmet.yaml", file=sys.stderr)
        return 1
    version = f"v{__version__}"
    out = pdk.BUILD / "release" / f"NOTES-{version}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(release_notes(pdk.ROOT / "datasheets", version))
    print(f"wrote {out}")
    if tag:
        subprocess.run(["git", "-C", str(pdk.ROOT), "tag", "-a", version, "-F", str(out)], check=True)
        print(f"tagged {version}")
    return 0
