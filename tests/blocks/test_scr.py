"""The behavioural stacked-SCR option: the fit, equation (1), and the stack count (compared only)."""
import math

import pytest

from nazap import scr
from tests.conftest import needs_ngspice


def test_equation_1_by_hand():
    # V_cep + V_ben (1 + Rs2 / (Rsub || Rext)): 0.2 + 0.7 * (1 + 50 / 100) with Rext = Rsub = 200
    assert scr.v_hold_eq1(0.2, 0.7, 50.0, 200.0, 200.0) == pytest.approx(1.25)
    assert scr.v_hold_eq1(0.2, 0.7, 50.0, 100.0) == pytest.approx(1.25)
    assert scr.v_hold_eq1(0.2, 0.7, 50.0, 100.0, math.inf) == pytest.approx(1.25)


@needs_ngspice
def test_fit_and_stack_count():
    f = scr.fit()
    assert all(abs(r) < 0.15 for r in f["residuals"]), f["residuals"]
    p = f["params"]
    for t, (v_ref, i_ref) in scr.REF_SINGLE.items():
        h = scr.simulate_hold(p, t)
        assert h.v_hold_V == pytest.approx(v_ref, rel=0.1)
    # the 3-cell turn-on resistance of the reference (slope 20-200 mA) is fitted too
    assert f["ron3_ohm"] == pytest.approx(scr.REF_RON3_OHM, rel=0.15)
    n, v_n, v_n1 = scr.choose_n(p)  # at the reference's hot point, 150 °C
    # the count is held at the reference's hottest measured point, and that point binds: the same stack holds
    # higher at 25 °C and at the kit's 125 °C corner (V_hold falls with temperature, 1.44 -> 1.07 V per cell)
    t_hot = max(scr.REF_SINGLE)
    assert scr.simulate_hold(p, t_hot, n, tag="test_hot").v_hold_V == pytest.approx(v_n, abs=1e-6)
    assert scr.simulate_hold(p, 25.0, n, tag="test_hot").v_hold_V > v_n
    assert scr.simulate_hold(p, scr.T_CORNER_HOT_C, n, tag="test_hot").v_hold_V > v_n
    assert v_n > scr.VDD_MAX_V * (1 + scr.MARGIN)
    assert v_n1 < scr.VDD_MAX_V * (1 + scr.MARGIN)  # the count is the smallest that meets the margin
    assert n >= 2
