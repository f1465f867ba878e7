"""The LVS gate held just past its limits on real layouts (issue 41): a layout generated from the unchanged
schematic, signed off against damaged copies of the schematic.

- Issue 41's case, read where it lies (../shared/cases/c-lvs-damage/): esd_clamp_1v8 against each damaged copy there
  (ports swapped, XMclamp W +2 %, XRdet L +2 %), by the kit's own sign-off (`signoff` on the built layout, then
  KLayout's LVS): each must fail on LVS alone (a damaged copy of another laid-out block is signed off against that
  block's layout); the unchanged schematic, the same way, signs off clean.
- Device sizes, each side of the PDK netgen setup's tolerance (1 % on W and L, read from the setup file): W and L of
  the clamp FET and L of the detector resistor scaled to 1.2 × the tolerance (just past: a netgen property error on
  that device alone) and to 0.8 × (just inside: netgen matches). KLayout's second opinion compares sizes exactly: it
  fails the just-inside size as well, so the sign-off with both tools fails any size difference KLayout sees.
- Port order: every two ports of esd_clamp_1v8 (2 ports) and esd_in_1v8 (4 ports) swapped on the schematic's
  .subckt line: netgen matches (it pairs pins by name) and the kit's port-order comparison fails, naming both lists.
  From the other side, a layout whose generator gives another order fails against the unchanged schematic, and a
  generator order naming a port the layout lacks stops the build.
"""
import re
import shutil
from dataclasses import asdict
from pathlib import Path

import pytest

from faults.layout import netgen_top
from faults.netlist import param_scale
from nazap import pdk
from nazap.blocks import load_block
from nazap.errors import NazapError
from nazap.klayout_lvs import run_klayout_lvs
from nazap.layout.build import build_layout, netlist_devices
from nazap.signoff import run_lvs, signoff, signoff_failures, subckt_ports
from tests.conftest import SHARED_CASES, needs_magic, needs_pdk, shared_case
from tests.layoutcheck import INSIDE, PAST, SIZE_TOLERANCE, netgen_tolerance

pytestmark = [needs_magic, needs_pdk]
CASE = "c-lvs-damage"
CLAMP = "esd_clamp_1v8"
PAD = "esd_in_1v8"
SIZES = [("XMclamp", "w"), ("XMclamp", "l"), ("XRdet", "l")]


def _built(block: str, name: str = "unchanged") -> tuple[Path, dict]:
    """The block's layout generated from its unchanged schematic into its own folder, signed off once without
    KLayout (Magic DRC, extraction, netgen LVS): (the folder, its sign-off report)."""
    folder = pdk.BUILD / "lvs_edges" / block / name
    design = load_block(block).design
    build_layout(block, design, out=folder)
    return folder, signoff(block, design, layout_dir=folder, build=False, klayout=False)


_LAYOUTS: dict[str, tuple[Path, dict]] = {}


def _layout(block: str) -> tuple[Path, dict]:
    """`_built(block)`, once per test session."""
    if block not in _LAYOUTS:
        _LAYOUTS[block] = _built(block)
    return _LAYOUTS[block]


@pytest.fixture(scope="module")
def clamp_layout() -> tuple[Path, dict]:
    return _layout(CLAMP)


def _with_ports(block: str, ports: list[str], dst: Path) -> Path:
    """The block's schematic with its .subckt line's ports replaced by `ports` (device lines unchanged), at dst."""
    out, n = re.subn(rf"^(\.subckt\s+{block}\s+)(.*)$", lambda m: m.group(1) + " ".join(ports),
                     load_block(block).design.read_text(), count=1, flags=re.M | re.I)
    assert n == 1
    dst.write_text(out)
    return dst


def _model(block: str, device: str) -> str:
    return netlist_devices(load_block(block).design)[device]["model"]


def _lvs_verdict(layout: tuple[Path, dict], block: str, schematic: Path, out: Path) -> tuple[dict, list[str]]:
    """The sign-off verdict of a signed-off layout (its folder and report) against another schematic, changing only
    its LVS step: netgen run in `out` on the layout's extracted netlist; returns (the LVS result, signoff_failures of
    the layout's own report with that LVS result)."""
    folder, report = layout
    out.mkdir(parents=True, exist_ok=True)
    lvs = asdict(run_lvs(out, block, schematic, folder / f"{block}.lvs.spice"))
    return lvs, signoff_failures({**report, "lvs": lvs})


# --- the case --------------------------------------------------------------------------------------------


def _case_files() -> list[Path]:
    files = sorted(shared_case(CASE).glob("*.spice"))
    assert files, f"no damaged schematic in {shared_case(CASE)}"
    return files


def _full_verdict(block: str, schematic: Path, tmp_path: Path) -> list[str]:
    """The kit's sign-off of the block's layout built from its unchanged schematic, against another schematic (on a
    copy of the folder): `signoff` with build=False (Magic DRC, extraction, netgen LVS with the port order), then
    KLayout's LVS; its failures."""
    folder = tmp_path / "layout"
    shutil.copytree(_layout(block)[0], folder)
    report = signoff(block, schematic, layout_dir=folder, build=False, klayout=False)
    report["klayout_lvs"] = asdict(run_klayout_lvs(folder, block, schematic))
    return signoff_failures(report)


def _block_of(schematic: Path) -> str:
    """The laid-out block a damaged copy is of: the first subcircuit it defines."""
    m = re.search(r"^\.subckt\s+(\S+)", schematic.read_text(), re.M | re.I)
    assert m, f"{schematic.name} defines no subcircuit"
    return m.group(1)


def test_the_unchanged_schematic_signs_off_through_the_case_path(tmp_path):
    assert _full_verdict(CLAMP, load_block(CLAMP).design, tmp_path) == []


@pytest.mark.parametrize("name", [p.name for p in sorted((SHARED_CASES / CASE).glob("*.spice"))] or ["missing"])
def test_each_damaged_copy_of_the_case_fails_on_lvs_alone(tmp_path, name):
    path = next((p for p in _case_files() if p.name == name), None)
    assert path is not None, f"{name} is not in {shared_case(CASE)}"
    failures = _full_verdict(_block_of(path), path, tmp_path)
    assert failures, f"{name}: the sign-off passes"
    assert all(f.startswith(("netgen LVS: ", "KLayout LVS: ")) for f in failures), failures
    if name == "esd_clamp_1v8_ports_swapped.spice":  # netgen and KLayout pair pins by name: the order alone
        assert failures == ["netgen LVS: port order differs: layout (VDD VSS), schematic (VSS VDD)"], failures
    if "plus2pct" in name:  # past both tools' tolerances (KLayout then leaves the device's nets unpaired too)
        assert {"netgen LVS: property errors", "KLayout LVS: 1 devices with parameter mismatches"} <= set(failures), \
            failures


# --- sizes, each side of the tolerance ---------------------------------------------------------------------------


@pytest.mark.parametrize("device, key", SIZES)
@pytest.mark.parametrize("sign", [+1, -1])
def test_a_size_just_past_the_tolerance_fails_and_just_inside_passes(clamp_layout, tmp_path, device, key, sign):
    design = load_block(CLAMP).design
    tol = netgen_tolerance(_model(CLAMP, device))[key]
    assert tol == SIZE_TOLERANCE  # the setup's value the brief's sign-off is held to
    past = param_scale(design, tmp_path / "past.spice", 1 + sign * PAST * tol, device, key)
    lvs, failures = _lvs_verdict(clamp_layout, CLAMP, past, tmp_path / "past")
    assert failures == ["netgen LVS: property errors"], (failures, lvs["summary"])
    props = netgen_top(tmp_path / "past")["properties"]
    assert [(p, d.split(":")[-1].lower()) for p, _, _, d in props] == [(key, device[1:].lower())], props
    [(_, layout_value, schematic_value, _)] = props
    assert schematic_value / layout_value == pytest.approx(1 + sign * PAST * tol, rel=1e-4)
    inside = param_scale(design, tmp_path / "inside.spice", 1 + sign * INSIDE * tol, device, key)
    lvs, failures = _lvs_verdict(clamp_layout, CLAMP, inside, tmp_path / "inside")
    assert failures == [] and lvs["match"], (failures, lvs["summary"])


def test_klayout_compares_sizes_exactly(clamp_layout, tmp_path):
    """The second opinion has no tolerance: the clamp FET's W just inside netgen's 1 % fails KLayout's LVS, on that
    device's parameters alone, and the same folder with the schematic as it stands matches."""
    design = load_block(CLAMP).design
    folder = tmp_path / "layout"
    shutil.copytree(clamp_layout[0], folder)
    assert run_klayout_lvs(folder, CLAMP, design).match
    factor = 1 + INSIDE * netgen_tolerance(_model(CLAMP, "XMclamp"))["w"]
    r = run_klayout_lvs(folder, CLAMP, param_scale(design, tmp_path / "inside.spice", factor, "XMclamp", "w"))
    assert not r.match and r.property_errors == 1 and r.devices_unmatched == r.pins_unmatched == 0, r.summary
    assert "MCLAMP: parameters differ: W" in r.summary, r.summary


# --- port order ----------------------------------------------------------------------------------------------------


@pytest.mark.parametrize("block, i, j", [(CLAMP, 0, 1)] + [(PAD, i, j) for i in range(4) for j in range(i + 1, 4)])
def test_two_ports_swapped_fail_on_the_order(tmp_path, block, i, j):
    layout = _layout(block)
    ports = subckt_ports(load_block(block).design.read_text(), block)
    swapped = list(ports)
    swapped[i], swapped[j] = swapped[j], swapped[i]
    lvs, failures = _lvs_verdict(layout, block, _with_ports(block, swapped, tmp_path / "swapped.spice"),
                                 tmp_path / "swapped")
    assert lvs["pins_match"] and not (lvs["property_errors"] or lvs["device_mismatch"] or lvs["net_mismatch"])
    assert failures == [f"netgen LVS: port order differs: layout ({' '.join(ports)}), schematic "
                        f"({' '.join(swapped)})"], failures
    lvs, failures = _lvs_verdict(layout, block, load_block(block).design, tmp_path / "same")
    assert failures == [] and lvs["layout_ports"] == ports, (failures, lvs["summary"])


def _generator_ports(monkeypatch, ports_of) -> None:
    """Make the clamp's generator give ports_of(its own port order) as the cell's order."""
    gen = __import__(f"nazap.layout.cells.{CLAMP}", fromlist=["generate"])
    real = gen.generate

    def generate(prims, *a, **kw):
        dsn, summary = real(prims, *a, **kw)
        return dsn, {**summary, "ports": ports_of(summary["ports"])}
    monkeypatch.setattr(gen, "generate", generate)


def test_a_layout_drawn_in_another_port_order_fails(monkeypatch):
    """The generator's order is the layout's: given reversed, the extracted cell has VSS first and the sign-off
    against the unchanged schematic fails on the order alone."""
    _generator_ports(monkeypatch, lambda ports: ports[::-1])
    _, report = _built(CLAMP, "reversed")
    assert signoff_failures(report) == ["netgen LVS: port order differs: layout (VSS VDD), schematic (VDD VSS)"]


def test_a_port_order_naming_no_port_stops_the_build(monkeypatch):
    _generator_ports(monkeypatch, lambda ports: ["VDD", "VCC"])
    with pytest.raises(NazapError, match=r"not numbered in the generator's order \(VDD VCC\)"):
        build_layout(CLAMP, load_block(CLAMP).design, out=pdk.BUILD / "lvs_edges" / CLAMP / "no_such_port")
