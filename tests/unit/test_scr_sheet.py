"""The scr_stack comparison: its sentences come from the runs, and a missing figure makes `nazap run scr_stack`
exit non-zero."""
import math

from nazap.check import RowResult
from nazap.datasheet.scr_sheet import eq1_text, turn_on_text
from nazap.scr import missing_figures
from nazap.spec import Row


def _row(rid="clamped_voltage"):
    return Row(id=rid, parameter="p", unit="V", bench="clamp_tlp", measure="v_clamp_V", source="s", brief="b",
               report_only=True)


def test_turn_on_text_follows_the_runs():
    stopped = turn_on_text({"tt_27C_nom": (20.1, 0.61e-9), "ss_m40C_nom": (20.0, 0.63e-9)}, 20.0, 400e-9)
    assert "2 of 2 corners" in stopped and "610 ps" in stopped and "does not clamp" in stopped
    held = turn_on_text({"tt_27C_nom": (3.1, 500e-9)}, 20.0, 400e-9)
    assert "held the rail below" in held and "does not clamp" not in held
    assert turn_on_text({"tt_27C_nom": (20.1, 0.61e-9), "ff_125C_nom": (3.0, 500e-9)}, 20.0, 400e-9).count(
        "1 of 2") == 1


def test_eq1_text_follows_the_sign_and_size_of_the_difference():
    below = eq1_text([(25.0, 1.8, 1.5), (150.0, 1.5, 1.0)])
    assert "below it, by up to 0.500 V (150 °C)" in below
    above = eq1_text([(25.0, 1.4, 1.5), (150.0, 1.0, 1.3)])
    assert "above it, by up to 0.300 V (150 °C)" in above


def test_a_missing_figure_is_named():
    ok = RowResult(_row(), values={"tt_27C_nom": 2.5})
    assert missing_figures([ok], "scr_stack") == []
    crashed = RowResult(_row(), errors=["tt_27C_nom: non-convergence"])
    nan = RowResult(_row("tlp_voltage"), values={"ss_m40C_nom": math.nan})
    never = RowResult(_row("turn_on_time"))
    got = missing_figures([crashed, nan, never], "scr_stack")
    assert got == ["scr_stack clamped_voltage at tt_27C_nom", "scr_stack tlp_voltage at ss_m40C_nom",
                   "scr_stack turn_on_time at every corner (not run)"]
