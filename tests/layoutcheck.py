"""Layout fault tests on both sides: each copy of a generated layout (the unedited one and each faulted one) is made
through the same path (faults.layout: a fresh build, the Magic edit step) and signed off the same way (no rebuild,
no KLayout), once per test module; the unedited copy must sign off clean."""
from __future__ import annotations

import re
from pathlib import Path
from typing import Callable

import pytest

from faults import layout as F
from nazap import pdk
from nazap.blocks import load_block
from nazap.signoff import signoff, signoff_failures

# the gates' limits the layout faults are held just past (and just inside): device sizes against the PDK netgen
# setup's relative tolerance on W and L (`netgen_tolerance`: 1 % for the MOSFETs and the xhigh_po resistors), at
# PAST and INSIDE times it; met1 spacing against rule met1.2, 0.14 µm, one grid step under it and at it
PAST, INSIDE = 1.2, 0.8
SIZE_TOLERANCE = 0.01
MET1_SPACE_UM = 0.14
GRID_UM = 0.005  # the manufacturing grid (Magic's DRC prints distances in these units: "Metal1 spacing < 28")


def size_factor(side: int, times: float) -> float:
    """A drawn size over the schematic's: 1 + side × times × SIZE_TOLERANCE (side +1 larger, −1 smaller)."""
    return round(1 + side * times * SIZE_TOLERANCE, 6)


def signed_off_copies(block: str, design: Path, makers: dict[str, Callable[[], Path]]):
    """get(name) -> (folder, sign-off report) of the copy makers[name]() makes, made and signed off once."""
    done: dict[str, tuple[Path, dict]] = {}

    def get(name: str) -> tuple[Path, dict]:
        if name not in done:
            folder = makers[name]()
            done[name] = (folder, signoff(block, design, layout_dir=folder, build=False, klayout=False))
        return done[name]
    return get


def assert_clean_copy(copy: tuple[Path, dict]) -> dict:
    """The unedited copy, through the faulted copies' path, signs off clean: Magic DRC 0, netgen LVS a unique
    match with the pins matching, no property error, the same device and net counts as the schematic; returns
    netgen's counts of its top cell (faults.layout.netgen_top)."""
    folder, rep = copy
    assert rep["klayout_drc"] is None and rep["klayout_lvs"] is None  # the faulted copies' steps, no more
    assert signoff_failures(rep) == [], signoff_failures(rep)
    assert rep["drc"]["count"] == 0, rep["drc"]["rules"]
    lvs = rep["lvs"]
    assert lvs["match"] and lvs["pins_match"], lvs["summary"]
    assert not (lvs["property_errors"] or lvs["device_mismatch"] or lvs["net_mismatch"]), lvs["summary"]
    top = F.netgen_top(folder)
    assert top["nets"][0] == top["nets"][1] and top["devices"][0] == top["devices"][1] and not top["properties"]
    return top


def layout_fixtures(block: str, makers: dict[str, Callable[[], Path]]):
    """The module-scoped fixtures a layout fault test module uses, as (design, copies, unedited): the block's
    schematic, get(name) of `signed_off_copies`, and the unedited copy (makers["unedited"]) signed off."""
    @pytest.fixture(scope="module")
    def design():
        return load_block(block).design

    @pytest.fixture(scope="module")
    def copies(design):
        return signed_off_copies(block, design, makers)

    @pytest.fixture(scope="module")
    def unedited(copies):
        return copies("unedited")
    return design, copies, unedited


def assert_property_error(copy: tuple[Path, dict], ref: dict, device: str, param: str, ratio: float) -> None:
    """A mis-sized primitive: netgen's one failure is a property error, on `param` of `device`, layout/schematic =
    ratio; DRC clean, pins as drawn, the same nets and devices as the unedited copy (ref, assert_clean_copy's)."""
    folder, rep = copy
    assert signoff_failures(rep) == ["netgen LVS: property errors"], rep["lvs"]["summary"]
    assert rep["drc"]["count"] == 0 and rep["lvs"]["pins_match"]  # the layout itself is legal, pins as drawn
    top = F.netgen_top(folder)
    assert top["nets"] == ref["nets"] and top["devices"] == ref["devices"]
    [(got_param, layout_value, schematic_value, got_device)] = top["properties"]
    assert got_param == param and got_device.split(":")[-1].lower() == device.lower(), top["properties"]
    assert layout_value / schematic_value == pytest.approx(ratio, rel=5e-4)


def assert_net_count_moved(copy: tuple[Path, dict], ref: dict, change: int) -> None:
    """A net shorted (change −1: the layout has one net fewer) or opened (+1: one more) than the unedited copy,
    every device still there, DRC clean; netgen sees a net-count mismatch and no device or property error. An
    open keeps the pins matched; a short may pair a pin with the merged net (netgen's choice: not asserted)."""
    folder, rep = copy
    lvs = rep["lvs"]
    assert rep["drc"]["count"] == 0
    assert not lvs["match"] and lvs["net_mismatch"], lvs["summary"]
    assert not (lvs["device_mismatch"] or lvs["property_errors"]), lvs["summary"]
    if change > 0:
        assert signoff_failures(rep) == ["netgen LVS: net counts differ"] and lvs["pins_match"], lvs["summary"]
    top = F.netgen_top(folder)
    assert top["nets"] == (ref["nets"][0] + change, ref["nets"][1]) and top["devices"] == ref["devices"]


def assert_drc_rule_only(copy: tuple[Path, dict], rule: str, limit_um: float | None = None) -> None:
    """A spacing cut: the sign-off's one failure is Magic DRC, every error under `rule` (LVS as clean as unedited),
    and, given limit_um, the rule as Magic states it ("< 28 (met1.2)", grid units) is that limit."""
    _, rep = copy
    assert signoff_failures(rep) == [f"Magic DRC: {rep['drc']['count']} errors"]
    rules = rep["drc"]["rules"]
    assert rep["drc"]["count"] > 0 and rules and all(f"({rule})" in r for r in rules), rules
    if limit_um is not None:
        stated = [int(re.search(r"< (\d+) ", r).group(1)) * GRID_UM for r in rules]
        assert stated == [pytest.approx(limit_um)] * len(rules), rules


def netgen_tolerance(model: str) -> dict[str, float]:
    """The relative tolerance of each property the PDK's netgen setup file gives a device model ({"w": 0.01, "l":
    0.01} for the 1.8 V MOSFETs and the poly resistors): from the `tolerance {w 0.01} {l 0.01}` lines of the
    `foreach dev $devices` block whose `lappend devices` list names the model. Raises when the setup names it in
    no such block."""
    text = pdk.netgen_setup().read_text()
    for block in re.split(r"^set devices \{\}", text, flags=re.M)[1:]:
        if model in re.findall(r"^lappend devices (.*)$", block, re.M) and "tolerance" in block:
            line = re.search(r"tolerance((?:\s*\{\w+ [0-9.]+\})+)", block).group(1)
            return {k: float(v) for k, v in re.findall(r"\{(\w+) ([0-9.]+)\}", line)}
    raise AssertionError(f"the PDK's netgen setup gives {model} no tolerance")
