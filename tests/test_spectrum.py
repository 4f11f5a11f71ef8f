# Spectrum plot tests

import numpy as np
import pytest

from scripts.plot_spectrum import spectrum_dbfs


def test_full_scale_sine_reads_zero_dbfs():
    n = np.arange(512)
    power = spectrum_dbfs(np.sin(2 * np.pi * 3 * n / 512))
    assert power[3] == pytest.approx(0.0, abs=0.01)
    assert np.argmax(power) == 3


def test_half_scale_reads_minus_six():
    n = np.arange(512)
    power = spectrum_dbfs(0.5 * np.cos(2 * np.pi * 5 * n / 512) + 0.2)
    assert power[5] == pytest.approx(-6.02, abs=0.01)
    assert power[0] < -200


def test_short_record_fails():
    with pytest.raises(ValueError):
        spectrum_dbfs([0.1, -0.1, 0.1])
