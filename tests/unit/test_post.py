"""The kit's SNDR of a coherent sine (nazap.pipeline.sndr_dB, used by flash_adc3's and pipeline_adc's sine tests):
noise at the Nyquist frequency counts with its own power, not twice (issue 52: the independent sine fits found
flash_adc3's SNDR 0.3 dB low at ff/125 °C)."""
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
