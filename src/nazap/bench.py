"""Render bench decks from jinja2 templates: corner, temperature, supply, seed and the DUT view."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import pdk
from .corners import Corner
from .errors import NazapError
from .spec import Bench, Spec

VIEWS = ("schematic", "extracted")


def canonical_corner(bench: Bench, corner: Corner) -> Corner:
    """The corner a bench actually needs: unused axes fall back to typical (27 °C, nominal supply)."""
    return Corner(corner.section if "section" in bench.depends_on else "tt",
                  corner.temp_C if "temp" in bench.depends_on else 27.0,
                  corner.supply if "supply" in bench.depends_on else "nom")


def dut_netlist(spec: Spec, view: str) -> Path:
    """Netlist file of the block for a view: the committed schematic, or the extracted one under build/."""
    if view == "schematic":
        return spec.design
    if view == "extracted":
        p = pdk.BUILD / "signoff" / spec.block / f"{spec.block}.pex.spice"
        if not p.is_file():
            raise NazapError(f"no extracted view of {spec.block}: run `make signoff` first ({p} missing)")
        return p
    raise NazapError(f"unknown view '{view}' (one of {', '.join(VIEWS)})")


@dataclass
class Deck:
    text: str
    context: dict


def render(spec: Spec, bench: Bench, corner: Corner, view: str, mc_runs: int = 0, mc_seed: int = 1,
           overrides: dict | None = None, dut: Path | None = None) -> Deck:
    """Render one bench deck for one corner (and, when mc_runs > 0, one Monte Carlo chunk)."""
    section = corner.mismatch_section() if mc_runs else corner.section
    ctx = {
        "block": spec.block,
        "subckt": spec.subckt,
        "bench": bench.name,
        "corner": corner.name,
        "section": corner.section,
        "model_lib": str(pdk.corner_lib(section)),
        "dut": str(dut or dut_netlist(spec, view)),
        "view": view,
        "temp_C": corner.temp_C,
        "vdd_V": corner.vdd_V(spec.vdd_nominal_V),
        "vdd_nominal_V": spec.vdd_nominal_V,
        "mc_runs": int(mc_runs),
        "mc_seed": int(mc_seed),
        "raw": "out.raw",
        "design_dir": str(pdk.ROOT / "design"),
        **bench.params,
        **(overrides or {}),
    }
    env = jinja2.Environment(loader=jinja2.FileSystemLoader([str(bench.template.parent), str(pdk.ROOT / "benches")]),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        text = env.get_template(bench.template.name).render(**ctx)
    except jinja2.TemplateError as e:
        raise NazapError(f"{bench.template}: {e}") from None
    return Deck(text, ctx)
