"""Every sign-off gate fails on a case just past its limit, and passes the same case without the fault.

DRC: one Magic or one KLayout error makes `python -m nazap.signoff` exit 1. LVS: real netgen and KLayout
reports of esd_in_1v8 against mutated schematics (tests/cases/lvs, made by its make_cases.py): a removed
device, merged nets, a changed size, an added or renamed pin each fail `match`; so do two ports swapped in the
schematic's .subckt line, which netgen (pairing pins by name) matches and the kit's port-order comparison does
not. Extraction: `nazap check
BLOCK:extracted` with no, an empty or a device-less extracted netlist exits 2 naming the block.
"""
from dataclasses import asdict
from types import SimpleNamespace

import pytest

import nazap.blocks
import nazap.signoff as so
from nazap import pdk
from nazap.bench import dut_netlist
from nazap.errors import NazapError
from nazap.klayout_lvs import parse_lvsdb
from nazap.signoff import parse_drc_log, parse_lvs, run_drc, signoff_failures, subckt_ports
from tests.conftest import CASES, needs_ngspice, needs_pdk

LVS = CASES / "lvs"
BLOCK = "esd_in_1v8"
FAULTS = ("device", "nets", "property", "pin_added", "pin_renamed")
LAYOUT_PORTS = ["PAD", "CORE", "VDD", "VSS"]  # esd_in_1v8's layout, in its cell's order (its generator's)
SWAPPED = ["CORE", "PAD", "VDD", "VSS"]  # the schematic's first two ports swapped

# Magic 8.3 running signoff/tcl/drc.tcl on a cell holding one met1 stripe 0.10 um wide (met1.1 asks 0.14 um)
MAGIC_LOG_ONE = """\
Magic 8.3 revision 629 - Compiled on Thu Jan  1 00:00:01 UTC 1970.
Starting magic under Tcl interpreter
Loading "/work/main/signoff/tcl/drc.tcl" from command line.
Cell tiny read from current working directory
Scaled magic input cell tiny geometry by factor of 2
DRC style is now "drc(full)"
Loading DRC CIF style.
nazap-drc-rule {Metal1 width < 28 (met1.1)} 1
nazap-drc-box {Metal1 width < 28 (met1.1)} 20 0 28 200
nazap-drc 1
nazap-bbox 0 0 28 200
"""
# the same script on esd_in_1v8 as laid out (build/layout/esd_in_1v8/drc.log)
MAGIC_LOG_CLEAN = """\
Cell esd_in_1v8 read from current working directory
esd_in_1v8: 10000 rects
DRC style is now "drc(full)"
Loading DRC CIF style.
No errors found.
nazap-drc 0
nazap-bbox 0 -11586 26423 2198
"""


def netgen(case: str) -> str:
    return (LVS / f"netgen_{case}.out").read_text()


def klayout(case: str) -> str:
    return (LVS / f"klayout_{case}.lvsdb").read_text()


def lvs(case: str, schematic_ports: list[str] | None = None) -> dict:
    """The LVS result of a case as run_lvs gives it: netgen's report with the top cell's ports of the layout and
    of the case's schematic (or schematic_ports)."""
    sch = schematic_ports or subckt_ports((LVS / f"{case}.spice").read_text(), BLOCK)
    return asdict(parse_lvs(netgen(case), BLOCK, (LAYOUT_PORTS, sch)))


def clean_report() -> dict:
    """A sign-off report as `signoff` returns it, every check clean (the match fixtures of both tools)."""
    return {"block": BLOCK, "drc": asdict(parse_drc_log(MAGIC_LOG_CLEAN)),
            "klayout_drc": {"count": 0, "rules": {}, "examples": [], "bbox_um": []},
            "lvs": lvs("match"),
            "klayout_lvs": asdict(parse_lvsdb(klayout("match"), BLOCK)),
            "area_um2": 9105.4, "pex_reduction": {"tau_max_s": 1e-12, "nodes_before": 10, "nodes_after": 5,
                                                  "r_before": 9, "r_after": 4, "c_before": 2, "c_after": 2}}


def faulty_report(fault: str) -> dict:
    """The clean report with one fault: one Magic or KLayout DRC error, or a netgen/KLayout LVS fixture."""
    rep = clean_report()
    if fault == "magic_drc":
        rep["drc"] = asdict(parse_drc_log(MAGIC_LOG_ONE))
    elif fault == "klayout_drc":
        rep["klayout_drc"] = {"count": 1, "rules": {"m1.1": 1}, "examples": [], "bbox_um": []}
    elif fault == "netgen_port_order":
        rep["lvs"] = lvs("match", SWAPPED)
    elif fault.startswith("netgen_"):
        rep["lvs"] = lvs(fault[7:])
    else:
        rep["klayout_lvs"] = asdict(parse_lvsdb(klayout(fault[8:]), BLOCK))
    return rep


def run_main(monkeypatch, report: dict, argv=(BLOCK,)) -> int:
    """nazap.signoff.main with the block lookup and the sign-off replaced: nothing runs, the report is given."""
    monkeypatch.setattr(nazap.blocks, "load_block", lambda name: SimpleNamespace(design=LVS / "match.spice", rows=[]))
    monkeypatch.setattr(so, "signoff", lambda block, design, **kw: report)
    return so.main(list(argv))


# --- DRC gate -------------------------------------------------------------------------------------------


def test_magic_log_with_one_error_counts_one():
    one = parse_drc_log(MAGIC_LOG_ONE)
    assert one.count == 1 and one.rules == {"Metal1 width < 28 (met1.1)": 1}
    assert one.examples == ["{Metal1 width < 28 (met1.1)} 20 0 28 200"]
    assert one.bbox_um == pytest.approx([0, 0, 0.14, 1.0])
    clean = parse_drc_log(MAGIC_LOG_CLEAN)
    assert clean.count == 0 and clean.rules == {}


def test_run_drc_reads_the_log_magic_wrote(monkeypatch, tmp_path):
    logs = iter([MAGIC_LOG_ONE, MAGIC_LOG_CLEAN])
    monkeypatch.setattr(so, "magic", lambda script, cwd, log, env: log.write_text(next(logs)))
    assert run_drc(tmp_path, "tiny").count == 1
    assert run_drc(tmp_path, "tiny").count == 0


def test_magic_log_without_a_count_is_an_error():
    with pytest.raises(NazapError, match="no count"):
        parse_drc_log(MAGIC_LOG_ONE.replace("nazap-drc 1\n", ""))


def test_clean_report_passes_and_exits_0(monkeypatch, capsys):
    assert signoff_failures(clean_report()) == []
    assert run_main(monkeypatch, clean_report()) == 0
    assert "FAIL" not in capsys.readouterr().out


@pytest.mark.parametrize("fault", ["magic_drc", "klayout_drc", "netgen_port_order"] + [f"netgen_{c}" for c in FAULTS]
                         + [f"klayout_{c}" for c in FAULTS])
def test_one_fault_makes_signoff_exit_1(monkeypatch, capsys, fault):
    rep = faulty_report(fault)
    reasons = signoff_failures(rep)
    assert reasons, fault
    assert run_main(monkeypatch, rep) == 1
    tool = {"magic": "Magic DRC", "klayout_drc": "KLayout DRC", "netgen": "netgen LVS", "klayout": "KLayout LVS"}
    name = next(v for k, v in tool.items() if fault.startswith(k))
    assert all(r.startswith(name) for r in reasons), reasons
    assert f"FAIL {reasons[0]}" in capsys.readouterr().out


def test_skipped_klayout_is_no_failure(monkeypatch):
    rep = clean_report()
    rep["klayout_drc"] = rep["klayout_lvs"] = None
    assert signoff_failures(rep) == []
    assert run_main(monkeypatch, rep, (BLOCK, "--no-klayout")) == 0


# --- LVS gate: netgen -------------------------------------------------------------------------------------


def test_netgen_match_report_matches():
    r = parse_lvs(netgen("match"), BLOCK)
    assert r.match and r.pins_match
    assert not (r.property_errors or r.device_mismatch or r.net_mismatch)


@pytest.mark.parametrize("case, flag", [("device", "device_mismatch"), ("nets", "net_mismatch"),
                                        ("property", "property_errors")])
def test_netgen_fault_fails_match_and_sets_its_flag(case, flag):
    r = parse_lvs(netgen(case), BLOCK)
    assert not r.match
    assert getattr(r, flag)
    assert not getattr(parse_lvs(netgen("match"), BLOCK), flag)


@pytest.mark.parametrize("case", ["pin_added", "pin_renamed"])
def test_netgen_pin_fault_fails_match(case):
    r = parse_lvs(netgen(case), BLOCK)
    assert not r.match and not r.pins_match
    assert not (r.property_errors or r.device_mismatch or r.net_mismatch)


def test_pins_are_part_of_match():
    """A pin table with a flagged row fails `match` even under netgen's "Circuits match uniquely"."""
    good = netgen("match")
    row = "CORE                                       |CORE                                       "
    assert row in good
    bad = good.replace(row, "CORE                                       |CORE_IN **Mismatch**                       ")
    assert "Final result: Circuits match uniquely." in bad
    assert parse_lvs(good, BLOCK).match
    r = parse_lvs(bad, BLOCK)
    assert not r.pins_match and not r.match


def test_ports_in_another_order_fail_match_although_netgen_matches():
    """Issue 41: the schematic's .subckt line with two ports swapped, every device line unchanged. netgen pairs
    pins by name ("Circuits match uniquely", pin lists equivalent); the kit compares the order, by which a parent's
    instance line connects, and fails the match naming both lists. The same order passes; a report whose ports were
    not compared fails the sign-off."""
    same = parse_lvs(netgen("match"), BLOCK, (LAYOUT_PORTS, list(LAYOUT_PORTS)))
    assert same.match and same.pins_match
    r = parse_lvs(netgen("match"), BLOCK, (LAYOUT_PORTS, SWAPPED))
    assert r.pins_match and not (r.property_errors or r.device_mismatch or r.net_mismatch)
    assert not r.match and "port order differs: layout (PAD CORE VDD VSS), schematic (CORE PAD VDD VSS)" in r.summary
    rep = clean_report()
    rep["lvs"] = asdict(parse_lvs(netgen("match"), BLOCK))  # no port lists
    assert signoff_failures(rep) == ["netgen LVS: port order not compared"]
    last = list(LAYOUT_PORTS[:2]) + ["VSS", "VDD"]  # the last two swapped, in a 4-port cell
    assert signoff_failures({**clean_report(), "lvs": lvs("match", last)}) == [
        "netgen LVS: port order differs: layout (PAD CORE VDD VSS), schematic (PAD CORE VSS VDD)"]


def test_subckt_ports_read_in_order_with_continuations():
    text = "* x\n.SUBCKT blk A B\n+ C D w=1\nXa A B n\n.ends\n"
    assert subckt_ports(text, "blk") == ["A", "B", "C", "D"]
    with pytest.raises(NazapError, match="no subcircuit other"):
        subckt_ports(text, "other")


def test_flagged_pin_rows_fail_despite_equivalent_lists():
    """netgen prints "Cell pin lists are equivalent." under the merged-nets case's top table although its
    rows are flagged **Mismatch**: the rows decide."""
    text = netgen("nets")
    top_table = text[text.rfind("Subcircuit pins:"):]
    assert "**Mismatch**" in top_table and "Cell pin lists are equivalent." in top_table
    assert not parse_lvs(text, BLOCK).pins_match


# --- LVS gate: KLayout ------------------------------------------------------------------------------------


def test_klayout_match_report_matches():
    r = parse_lvsdb(klayout("match"), BLOCK)
    assert r.match, r.summary
    assert (r.nets_unmatched, r.devices_unmatched, r.pins_unmatched, r.property_errors) == (0, 0, 0, 0)


@pytest.mark.parametrize("case, field, needle", [
    ("device", "devices_unmatched", ""),
    ("nets", "nets_unmatched", "CORE and PAD"),
    ("property", "property_errors", "L 16 (layout) vs 20 (reference)"),
    ("pin_added", "pins_unmatched", "pin EN of the schematic has no layout partner"),
    ("pin_renamed", "pins_unmatched", "CORE (layout) is paired with pin CORE_IN"),
])
def test_klayout_fault_fails_match_and_counts_it(case, field, needle):
    r = parse_lvsdb(klayout(case), BLOCK)
    assert not r.match
    assert getattr(r, field) > 0
    assert needle in r.summary
    assert getattr(parse_lvsdb(klayout("match"), BLOCK), field) == 0


def test_klayout_property_mismatch_is_not_a_device_mismatch():
    r = parse_lvsdb(klayout("property"), BLOCK)
    assert r.property_errors == 1 and r.devices_unmatched == 0


@pytest.mark.parametrize("case", ["pin_added", "pin_renamed"])
def test_klayout_pin_faults_fail_although_klayout_calls_them_a_match(case):
    text = klayout(case)
    assert f"X({BLOCK} {BLOCK.upper()} 1" in text  # KLayout's own verdict on the circuit: match
    assert not parse_lvsdb(text, BLOCK).match


def test_klayout_layout_only_pin_is_no_fault():
    """KLayout makes a pin of each labelled net of the top cell (esd_clamp_1v8 labels internal nets): a
    layout pin without schematic partner passes, a schematic pin without layout partner fails."""
    text = klayout("match")
    layout_only = text.replace("  P(4 I(VDD))\n", "  P(4 I(VDD))\n  P(5 I(ndet))\n").replace(
        "   P(0 3 1)\n", "   P(0 3 1)\n   P(4 () 1)\n")
    assert "P(4 () 1)" in layout_only and parse_lvsdb(layout_only, BLOCK).match
    schematic_only = text.replace("   P(0 3 1)\n", "   P(0 3 1)\n   P(() 4 1)\n")
    r = parse_lvsdb(schematic_only, BLOCK)
    assert not r.match and r.pins_unmatched == 1


# --- extraction gate ----------------------------------------------------------------------------------------

SPEC = SimpleNamespace(block=BLOCK, subckt=BLOCK, design=LVS / "match.spice")
EXTRACTED = {
    "empty": "",
    "no_subckt": "* extracted by nobody\n.subckt other A B\nR1 A B 1k\n.ends\n",
    "no_device": f"* extracted\n.subckt {BLOCK} PAD CORE VDD VSS\n.ends\n",
}


def _extracted(tmp_path, text: str | None):
    if text is not None:
        folder = tmp_path / "signoff" / BLOCK
        folder.mkdir(parents=True)
        (folder / f"{BLOCK}.pex.spice").write_text(text)
    return tmp_path


@pytest.mark.parametrize("case, message", [(None, "no extracted view"), ("empty", "is empty"),
                                           ("no_subckt", f"no `.subckt {BLOCK}` line"),
                                           ("no_device", f"no device in subcircuit {BLOCK}")])
def test_dut_netlist_refuses_a_missing_or_empty_extracted_view(monkeypatch, tmp_path, case, message):
    monkeypatch.setattr(pdk, "BUILD", _extracted(tmp_path, EXTRACTED.get(case)))
    with pytest.raises(NazapError, match=message) as e:
        dut_netlist(SPEC, "extracted")
    assert BLOCK in str(e.value)


def test_dut_netlist_takes_an_extracted_view_with_a_device(monkeypatch, tmp_path):
    good = EXTRACTED["no_device"].replace(".ends", "X0 PAD CORE sky130_fd_pr__res_generic_po w=4 l=16\n.ends")
    monkeypatch.setattr(pdk, "BUILD", _extracted(tmp_path, good))
    assert dut_netlist(SPEC, "extracted") == tmp_path / "signoff" / BLOCK / f"{BLOCK}.pex.spice"


@needs_ngspice
@needs_pdk
@pytest.mark.parametrize("case", [None, "empty", "no_device"])
def test_check_extracted_without_a_usable_netlist_exits_2(monkeypatch, tmp_path, capsys, case):
    from nazap.cli import main
    monkeypatch.setattr(pdk, "BUILD", _extracted(tmp_path, EXTRACTED.get(case)))
    assert main(["check", f"{BLOCK}:extracted", "--corners", "typical", "-q", "--no-cache"]) == 2
    err = capsys.readouterr().err
    assert err.count("nazap: error:") == 1 and BLOCK in err, err
