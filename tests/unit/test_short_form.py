"""The CI short form runs every row: costly rows at their argued corners, all others at `extreme`."""
import pytest

from nazap import short_form
from nazap.blocks import load_block
from nazap.corners import corner_set
from nazap.unmet import load_unmet


@pytest.mark.parametrize("block,view", [("esd_in_1v8", "extracted"), ("esd_clamp_1v8", "extracted"),
                                        ("esd_in_1v8", "schematic"), ("flash_adc3", "schematic"),
                                        ("esd_clamp_3v3", "schematic"), ("esd_clamp_3v3", "extracted"),
                                        ("esd_in_3v3", "schematic"), ("esd_in_3v3", "extracted")])
def test_every_row_runs_exactly_once(block, view):
    deferred = short_form.DEFERRED.get((block, view), {})
    ids = [r.id for r in load_block(block).rows if r.bench is not None and r.id not in deferred]
    got = []
    groups = short_form.groups(block, view)
    for corners, rows in groups:
        got += ids if rows is None else rows
        assert corner_set(corners), corners  # a known set or list of known corner names (else NazapError)
    assert len({c for c, _ in groups}) == len(groups), groups  # one invocation per corner set
    assert sorted(got) == sorted(ids)


# The groups written out by hand from short_form's COSTLY/DEFERRED/BASE and the specs' rows (issue 33 §4): the
# corners of each invocation and the rows it runs, as literals.
HAND = {
    ("esd_clamp_1v8", "extracted"): {
        "extreme": {"rc_constant", "timer_rc_constant", "turn_on_time", "turn_on_peak", "hold_voltage", "hold_gate",
                    "clamped_voltage", "tlp_voltage", "overshoot_3v0_current", "overshoot_3v0_droop",
                    "overshoot_3v0_release", "overshoot_3v6_current", "overshoot_3v6_droop", "overshoot_3v6_release",
                    "power_up_10us", "power_up_1ms", "leakage", "leakage_mc"},
        "ff_125C_high": {"power_up_fire_ramp", "power_up_fire_current"},
        "typical": {"overshoot_trigger_V", "overshoot_trigger_edge"},
        "ss_125C_high,ff_125C_high": {"power_up_release", "power_up_release_ramp", "glitch_fire_current",
                                      "glitch_release", "glitch_release_worst_V", "powered_hbm_current",
                                      "powered_hbm_release", "powered_hbm_peak", "powered_pulse_current",
                                      "powered_pulse_release"},
        "tt_27C_nom,tt_125C_high": {"leakage_mc_global"},
    },
    ("pipeline_adc", "schematic"): {
        "extreme": {"opamp_dc_gain", "opamp_ugf", "opamp_pm", "settling"},
        "ss_m40C_low,ff_125C_high": {"enob_stage", "dnl_stage", "inl_stage", "missing_codes_stage",
                                     "gain_error_stage", "dac_step_error_stage", "residue_offset_stage"},
        "ss_m40C_low": {"enob_chain", "code_errors_chain", "power"},
        "typical": {"margin_mc", "comparator_offset_mc", "opamp_offset_mc"},
    },
    ("slope_adc", "schematic"): {"extreme": None},  # nothing costly: one invocation, the whole spec
}
# rows of those specs that no group runs: DEFERRED to `make all`, or measured without a bench (area)
HAND_NOT_RUN = {
    ("esd_clamp_1v8", "extracted"): {"release_mc", "release_mc_global", "area"},
    ("pipeline_adc", "schematic"): {"r_src_max_protected", "fin_max_protected", "enob_protected_rsrc",
                                    "enob_loss_1k_protected", "enob_loss_3k_protected"},
    ("slope_adc", "schematic"): set(),
}


@pytest.mark.parametrize("block,view", list(HAND))
def test_groups_as_written_by_hand(block, view):
    groups = short_form.groups(block, view)
    assert {c: (None if rows is None else set(rows)) for c, rows in groups} == HAND[(block, view)]
    assert len(groups) == len(HAND[(block, view)])
    runs = [r for _, rows in groups if rows is not None for r in rows]
    assert len(runs) == len(set(runs)), "a row in two groups"
    every = {r.id for r in load_block(block).rows}
    ran = every if any(rows is None for _, rows in groups) else set(runs)
    assert every - ran == HAND_NOT_RUN[(block, view)]


def test_unknown_costly_row_is_an_error(monkeypatch):
    monkeypatch.setitem(short_form.COSTLY, ("esd_in_1v8", "extracted"), {"no_such_row": "tt_27C_nom"})
    with pytest.raises(SystemExit):
        short_form.groups("esd_in_1v8", "extracted")


def test_deferred_rows_name_an_unmet_entry():
    """a row left out of a view's CI short form names the docs/unmet.yaml entry that records it"""
    ids = {e.id for e in load_unmet()}
    for (block, view), rows in short_form.DEFERRED.items():
        known = {r.id for r in load_block(block).rows}
        for row, unmet_id in rows.items():
            assert row in known, (block, row)
            assert unmet_id in ids, (block, view, row, unmet_id)


def _ci_targets() -> list[tuple[str, str]]:
    """The (block, view) pairs CI's check-short runs, read from the Makefile."""
    import re
    from tests.conftest import ROOT
    text = (ROOT / "Makefile").read_text()
    blocks = re.search(r"^BLOCKS\s*:=\s*(.*)$", text, re.M).group(1).split()
    laid = re.search(r"^LAYOUT_BLOCKS\s*:=\s*(.*)$", text, re.M).group(1).split()
    return [(b, "schematic") for b in blocks] + [(b, "extracted") for b in laid]


def _unlisted(block: str, view: str) -> list[tuple[str, str]]:
    listed = {**short_form.DEFERRED.get((block, view), {}), **short_form.MC_DEFERRED.get((block, view), {})}
    return [(row, c) for row, c in short_form.left_out(block, view) if row not in listed]


def test_every_monte_carlo_corner_ci_leaves_out_names_an_unmet_entry():
    """CI runs each Monte Carlo row at every corner it holds over, or the omission is on the unmet list."""
    ids = {e.id for e in load_unmet()}
    for block, view in _ci_targets():
        assert not _unlisted(block, view), (block, view, _unlisted(block, view))
    for rows in short_form.MC_DEFERRED.values():
        assert set(rows.values()) <= ids


def test_a_monte_carlo_corner_dropped_from_ci_is_seen(monkeypatch):
    """leakage_mc_global's 125 °C corner left out of esd_clamp_1v8's short form, unlisted: the check sees it."""
    assert ("leakage_mc_global", "tt_125C_high") not in short_form.left_out("esd_clamp_1v8", "schematic")
    costly = dict(short_form.COSTLY[("esd_clamp_1v8", "schematic")])
    costly.pop("leakage_mc_global")
    monkeypatch.setitem(short_form.COSTLY, ("esd_clamp_1v8", "schematic"), costly)
    assert ("leakage_mc_global", "tt_125C_high") in _unlisted("esd_clamp_1v8", "schematic")
