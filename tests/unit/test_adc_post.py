"""The ADC post-processing issue 52's independent checks mended. The SNDR of a coherent sine (nazap.pipeline.sndr_dB,
used by flash_adc3's and pipeline_adc's sine tests): noise at the Nyquist frequency counts with its own power, not
twice (the independent sine fits found flash_adc3's SNDR 0.3 dB low at ff/125 °C). slope_adc's first codes
(nazap.slope.bottom_linearity): a narrow or skipped code among them shows as DNL (the code test sampled levels 16
codes apart and reported 0.014 LSB where code 1 is 0.35 LSB wide)."""
import math

import numpy as np
import pytest

from nazap.pipeline import sndr_dB


@pytest.mark.parametrize("where", ["nyquist", "mid-band"])
def test_sndr_of_a_sine_and_one_tone_is_their_power_ratio(where):
    n, m, a, b = 64, 29, 1.0, 0.01
    k = np.arange(n)
    tone = (-1.0) ** k if where == "nyquist" else np.sqrt(2) * np.cos(2 * np.pi * 11 * k / n)  # power b² either way
    y = a * np.sin(2 * np.pi * m * k / n + 0.3) + b * tone
    assert math.isclose(sndr_dB(y, m), 10 * math.log10((a * a / 2) / (b * b)), abs_tol=1e-9)


def test_an_odd_record_has_no_nyquist_bin():
    n, m = 63, 29
    k = np.arange(n)
    y = np.sin(2 * np.pi * m * k / n) + 0.01 * np.sqrt(2) * np.cos(2 * np.pi * 31 * k / n)
    assert math.isclose(sndr_dB(y, m), 10 * math.log10(0.5 / 1e-4), abs_tol=1e-9)


def _bottom(count_of_x):
    """nazap.slope.bottom_linearity over inputs every 0.1 LSB from -1.5 LSB, the counts given as a function of the
    input in LSB (-inf: CMP high at the ramp start), against an ideal endpoint line (count = x)."""
    from nazap.slope import bottom_linearity
    lsb, v_lo = 1.953e-3, 0.25
    x = -1.5 + 0.1 * np.arange(56)
    counts = np.array([count_of_x(v) for v in x])
    return bottom_linearity(v_lo + x * lsb, counts, v_lo, lsb, (1.5, 1.5, 1.0))


def test_the_first_codes_of_an_ideal_converter_have_no_dnl():
    out = _bottom(lambda x: x if x > 0.05 else -np.inf)
    assert out["dnl_max_LSB"] < 1e-9 and out["inl_max_LSB"] < 1e-9 and out["missing_codes"] == 0


def test_a_narrow_or_skipped_first_code_shows_as_dnl():
    """Inputs from 0.95 LSB up counting 0.65 above the line (the comparator deciding sooner near its trip point):
    code 1 runs from 0.95 to 1.35 LSB, 0.4 LSB wide (DNL 0.6 LSB, INL 0.65 LSB); counts jumping from below 2 to
    above 3 between two inputs 0.1 LSB apart skip code 2: a code narrower than the inputs' step, DNL above 0.9 LSB."""
    narrow = _bottom(lambda x: x + 0.65 if x > 0.925 else -np.inf)
    assert abs(narrow["dnl_max_LSB"] - 0.6) < 0.02 and abs(narrow["inl_max_LSB"] - 0.65) < 1e-9
    skipped = _bottom(lambda x: -np.inf if x < 0.95 else (x if x < 2.0 else x + 1.2))
    assert skipped["dnl_max_LSB"] > 0.9
