# Spectrum plot tests

import sys

import numpy as np
import pytest

from scripts import measure, plot_spectrum
from scripts.plot_spectrum import spectrum_dbfs

# Level of the first bins beside a sine on an exact bin, dB
HANN_SIDE = 20 * np.log10(0.5)
BLACKMAN_HARRIS_SIDE = 20 * np.log10(0.48829 / (2 * 0.35875))


@pytest.mark.parametrize("window", ["hann", "blackmanharris"])
def test_full_scale_sine_reads_zero_dbfs(window):
    n = np.arange(512)
    power = spectrum_dbfs(np.sin(2 * np.pi * 3 * n / 512 + 0.4), window)
    assert power[3] == pytest.approx(0.0, abs=0.01)
    assert np.argmax(power) == 3


@pytest.mark.parametrize("window", ["hann", "blackmanharris"])
def test_half_scale_reads_minus_six(window):
    n = np.arange(512)
    power = spectrum_dbfs(0.5 * np.cos(2 * np.pi * 5 * n / 512) + 0.2, window)
    assert power[5] == pytest.approx(-6.02, abs=0.01)
    assert power[0] < -200


def test_default_window_is_hann():
    n = np.arange(512)
    power = spectrum_dbfs(0.5 * np.cos(2 * np.pi * 9 * n / 512))
    assert power[8] == pytest.approx(-6.02 + HANN_SIDE, abs=0.01)
    assert power[10] == pytest.approx(-6.02 + HANN_SIDE, abs=0.01)
    assert power[7] < -200 and power[11] < -200


def test_blackman_harris_lobe_holds_seven_bins():
    n = np.arange(512)
    power = spectrum_dbfs(0.5 * np.cos(2 * np.pi * 9 * n / 512), "blackmanharris")
    assert power[8] == pytest.approx(-6.02 + BLACKMAN_HARRIS_SIDE, abs=0.01)
    assert power[10] == pytest.approx(-6.02 + BLACKMAN_HARRIS_SIDE, abs=0.01)
    assert np.all(power[6:13] > -60)
    assert power[5] < -200 and power[13] < -200


def test_short_record_fails():
    with pytest.raises(ValueError):
        spectrum_dbfs([0.1, -0.1, 0.1])


def test_unknown_window_fails():
    with pytest.raises(ValueError):
        spectrum_dbfs(np.zeros(512), "rectangular")


@pytest.mark.parametrize("window,label", [("hann", "Hann"), ("blackmanharris", "Blackman-Harris")])
def test_plot_names_its_window_and_estimate(tmp_path, monkeypatch, capsys, window, label):
    n = np.arange(2048)
    rng = np.random.default_rng(11)

    # write the codes of a sine on bin 23 with some noise
    wave = 3.5 + 2.5 * np.sin(2 * np.pi * 23 * n / 2048) + rng.normal(0, 0.6, n.size)
    codes = np.clip(np.round(wave), 0, 7).astype(int)
    np.savetxt(tmp_path / "codes.txt", codes, fmt="%d")
    png = tmp_path / "spectrum.png"

    # run the script as from the command line
    monkeypatch.setattr(sys, "argv", ["plot_spectrum.py", str(tmp_path / "codes.txt"), str(png),
                                      "--window", window])
    plot_spectrum.main()
    out = capsys.readouterr().out
    print(out)
    expected = measure.sndr_db(measure.code_level(codes), 23, 51, window=window)
    assert f"{label} window, signal in bin 23, SNDR {expected:.2f} dB" in out
    assert png.stat().st_size > 0
