"""Find a block's spec table: specs/<block>.yaml under the project, or a path given directly."""
from __future__ import annotations

from pathlib import Path

from . import pdk
from .errors import NazapError
from .spec import Spec, load_spec


def spec_path(block: str) -> Path:
    p = Path(block)
    if p.suffix in (".yaml", ".yml"):
        return p
    p = pdk.ROOT / "specs" / f"{block}.yaml"
    if not p.is_file():
        have = sorted(q.stem for q in (pdk.ROOT / "specs").glob("*.yaml"))
        raise NazapError(f"unknown block '{block}' (no {p}); blocks: {', '.join(have)}")
    return p


def load_block(block: str) -> Spec:
    """Load the spec of a block named by name or by the path of its YAML file."""
    p = spec_path(block)
    root = pdk.ROOT if p.resolve().is_relative_to(pdk.ROOT / "specs") else p.resolve().parent
    return load_spec(p, root=root)
