"""Render bench decks from jinja2 templates: corner, temperature, supply, seed and the DUT view."""
from __future__ import annotations

import functools
import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import pdk
from .corners import Corner
from .errors import NazapError
from .spec import MC_RUNS_MAX, Bench, Spec

VIEWS = ("schematic", "extracted")


SEED_SPACING = 1024  # > MC_RUNS_MAX: the run seeds base..base+runs-1 of two chunks never overlap
# ngspice's `echo $&seed` (which the benches pass to setseed) prints 6 significant digits: a seed of
# 1,000,000 or more comes out rounded (7.99386E+08) and every run of the chunk then draws the same sample
SEED_MAX = 999_999
SEED_SLOTS = (SEED_MAX - SEED_SPACING) // SEED_SPACING  # 975 chunk slots


def chunk_seed(seed: int, block: str, bench: str, corner: str) -> int:
    """First ngspice seed of a Monte Carlo chunk (the bench adds the run index to it).

    Derived from a hash of the block, bench and corner plus the user's seed, in steps of SEED_SPACING:
    two user seeds of one chunk give disjoint sets of run seeds (seed+run would share all but one),
    chunks of different corners or benches mostly draw unrelated samples (975 slots), and one seed
    always gives the same. All run seeds stay below SEED_MAX."""
    assert MC_RUNS_MAX < SEED_SPACING and SEED_SLOTS * SEED_SPACING + MC_RUNS_MAX <= SEED_MAX
    h = int.from_bytes(hashlib.sha256(f"{block}\0{bench}\0{corner}".encode()).digest()[:8], "big")
    return ((h + int(seed)) % SEED_SLOTS) * SEED_SPACING + 1


def canonical_corner(bench: Bench, corner: Corner) -> Corner:
    """The corner a bench actually needs: unused axes fall back to typical (27 °C, nominal supply)."""
    return Corner(corner.section if "section" in bench.depends_on else "tt",
                  corner.temp_C if "temp" in bench.depends_on else 27.0,
                  corner.supply if "supply" in bench.depends_on else "nom")


def dut_netlist(spec: Spec, view: str) -> Path:
    """Netlist file of the block for a view: the committed schematic, or the extracted one under build/.
    Raises NazapError naming the block when the extracted netlist is missing, empty (zero bytes), has no
    `.subckt <subckt>` line or holds no device in that subcircuit."""
    if view == "schematic":
        return spec.design
    if view == "extracted":
        p = pdk.BUILD / "signoff" / spec.block / f"{spec.block}.pex.spice"
        if not p.is_file():
            raise NazapError(f"no extracted view of {spec.block}: run `make signoff` first ({p} missing)")
        st = p.stat()
        problem = _netlist_problem(str(p), st.st_mtime_ns, st.st_size, spec.subckt)
        if problem:
            raise NazapError(f"the extracted view of {spec.block} is unusable: {p} {problem}; "
                             "run `make signoff` again")
        return p
    raise NazapError(f"unknown view '{view}' (one of {', '.join(VIEWS)})")


@functools.lru_cache(maxsize=64)
def _netlist_problem(path: str, mtime_ns: int, size: int, subckt: str) -> str:
    """What makes a netlist unusable as the block's subcircuit ('' when nothing): empty, no `.subckt <subckt>`
    line, or no element line (a device, R or C) inside it. Cached per file version (path, mtime, size):
    every rendered deck asks."""
    if size == 0:
        return "is empty (0 bytes)"
    inside, found, devices = False, False, 0
    for line in Path(path).read_text(errors="replace").splitlines():
        toks = line.split()
        head = toks[0].lower() if toks else ""
        if head == ".subckt":
            inside = len(toks) > 1 and toks[1].lower() == subckt.lower()
            found = found or inside
        elif head.startswith(".ends"):
            inside = False
        elif inside and head[:1].isalpha():
            devices += 1
    if not found:
        return f"has no `.subckt {subckt}` line"
    return "" if devices else f"has no device in subcircuit {subckt}"


def subckt_instances(netlist: Path, subckt: str) -> list[str]:
    """Instance names (lower case) of the X devices inside a netlist's subcircuit."""
    names, inside = [], False
    for line in netlist.read_text().splitlines():
        toks = line.split()
        if not toks:
            continue
        head = toks[0].lower()
        if head == ".subckt":
            inside = len(toks) > 1 and toks[1].lower() == subckt.lower()
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            names.append(head)
    return names


def finger_lookup(netlist: Path, subckt: str):
    """A function giving the instances that make up a schematic device on this view: the device itself,
    or its fingers <name>_f0, <name>_f1, … (extracted view); it raises when there is neither."""
    names = subckt_instances(netlist, subckt)

    def instances_of(name: str) -> list[str]:
        name = name.lower()
        found = [n for n in names if n == name or re.fullmatch(rf"{re.escape(name)}_f\d+", n)]
        if not found:
            raise NazapError(f"{netlist}: subcircuit {subckt} has no device {name} (nor fingers {name}_f0…)")
        return found
    return instances_of


def neighbour_netlist(block: str, view: str, needed_by: str = "") -> str:
    """Netlist of another block that a bench includes beside its DUT (e.g. esd_in_1v8 in front of an ADC), for a
    view: the file and checks of that block's own DUT netlist (`dut_netlist`), so the extracted view comes from
    pdk.BUILD (NAZAP_BUILD) and a missing or unusable one is a NazapError naming the file, not a deck that
    includes nothing. Benches call it as `neighbour_netlist("esd_in_1v8", esd_view)`."""
    from .blocks import load_block
    try:
        return str(dut_netlist(load_block(block), view))
    except NazapError as e:
        raise NazapError(f"{needed_by + ': ' if needed_by else ''}includes {block} ({view} view): {e}") from None


@dataclass
class Deck:
    text: str
    context: dict


@functools.lru_cache(maxsize=None)
def _environment(template_dir: str) -> jinja2.Environment:
    """One jinja2 environment per template folder (it caches compiled templates, and re-reads a template
    whose file changed)."""
    return jinja2.Environment(loader=jinja2.FileSystemLoader([template_dir, str(pdk.ROOT / "benches")]),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(spec: Spec, bench: Bench, corner: Corner, view: str, mc_runs: int = 0, mc_seed: int = 1,
           overrides: dict | None = None, dut: Path | None = None, mc_first: int = 0) -> Deck:
    """Render one bench deck for one corner (and, when mc_runs > 0, one Monte Carlo chunk: runs mc_first to
    mc_first + mc_runs - 1 of the row's runs, whose seeds do not depend on how the runs are chunked)."""
    # Monte Carlo draws per-instance mismatch (<section>_mm) unless the bench names its own model
    # section (`mc_section: mc`, the PDK's global process variation)
    section = (bench.params.get("mc_section") or corner.mismatch_section()) if mc_runs else corner.section
    dut_path = Path(dut or dut_netlist(spec, view))
    ctx = {
        "block": spec.block,
        "subckt": spec.subckt,
        "bench": bench.name,
        "corner": corner.name,
        "section": corner.section,
        "model_lib": str(pdk.corner_lib(section)),
        "dut": str(dut_path),
        "instances_of": finger_lookup(dut_path, spec.subckt),
        "view": view,
        "temp_C": corner.temp_C,
        "vdd_V": corner.vdd_V(spec.vdd_nominal_V),
        "vdd_nominal_V": spec.vdd_nominal_V,
        "mc_runs": int(mc_runs),
        "mc_seed": chunk_seed(mc_seed, spec.block, bench.name, corner.name) + int(mc_first) if mc_runs else int(mc_seed),
        "mc_seed_user": int(mc_seed),
        "raw": "out.raw",
        "design_dir": str(pdk.ROOT / "design"),
        "neighbour_netlist": functools.partial(neighbour_netlist, needed_by=f"{spec.block} bench {bench.name}"),
        **bench.params,
        **(overrides or {}),
    }
    env = _environment(str(bench.template.parent))
    try:
        text = env.get_template(bench.template.name).render(**ctx)
    except jinja2.TemplateError as e:
        raise NazapError(f"{bench.template}: {e}") from None
    return Deck(text, ctx)
