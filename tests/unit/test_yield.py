import math

import numpy as np
import pytest

from nazap.yield_ import clopper_pearson_lower, cpk, cpk_text, yield_stats


def test_clopper_pearson_known_values():
    # all n pass: the two-sided 95 % lower bound is (0.025)^(1/n)
    assert clopper_pearson_lower(40, 40) == pytest.approx(0.025 ** (1 / 40), rel=1e-9)
    assert clopper_pearson_lower(0, 10) == 0.0
    assert clopper_pearson_lower(10, 20) == pytest.approx(0.27196, abs=1e-4)


def test_yield_counts_failures_and_nan():
    st = yield_stats([1.0, 2.0, 3.0, float("nan")], None, 2.5)
    assert st.n == 4 and st.passed == 2 and st.yield_ == 0.5
    assert st.worst == 3.0


def test_cpk():
    v = np.array([0.9, 1.0, 1.1])
    assert cpk(v, None, 1.4) == pytest.approx((1.4 - 1.0) / (3 * 0.1))
    assert cpk(v, 0.7, 1.4) == pytest.approx((1.0 - 0.7) / 0.3)
    assert math.isnan(cpk(v, None, None))


def test_cpk_text_caps_numerical_floor():
    assert cpk_text(1.333) == "1.33"
    assert cpk_text(7.0e9) == "> 100"
    assert cpk_text(math.inf) == "> 100"
    assert cpk_text(math.nan) == "—"
