import pytest

from nazap.corners import CORNER_SETS, FAST_HOT_HIGH, SLOW_COLD_LOW, TYPICAL, corner_set
from nazap.errors import NazapError


def test_named_sets():
    assert corner_set("typical") == (TYPICAL,)
    ext = corner_set("extreme")
    assert TYPICAL in ext and SLOW_COLD_LOW in ext and FAST_HOT_HIGH in ext
    assert {c.section for c in ext} >= {"tt", "ss", "ff", "hh", "ll"}
    assert len(CORNER_SETS["all"]) == 7 * 3 * 3


def test_names_and_supply():
    assert SLOW_COLD_LOW.name == "ss_m40C_low"
    assert FAST_HOT_HIGH.vdd_V(1.8) == pytest.approx(1.98)
    assert SLOW_COLD_LOW.vdd_V(1.8) == pytest.approx(1.62)
    assert corner_set("tt_27C_nom,ff_125C_high") == (TYPICAL, FAST_HOT_HIGH)


def test_unknown_corner_is_a_clear_error():
    with pytest.raises(NazapError, match="unknown corner 'xx_27C_nom'"):
        corner_set("xx_27C_nom")
