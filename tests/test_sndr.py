# SNDR estimate on an ideal loop

import numpy as np
import pytest

from scripts import measure

THRESHOLDS = np.arange(-6, 7, 2) / 7


def ideal_loop(clocks, amplitude, signal_bin, record, sine_start):
    """Second-order feedforward loop: U = X + I1 + I2, I1 delaying, I2 not, eight levels."""
    i1 = i2 = 0.0
    levels = np.zeros(clocks)
    for n in range(clocks):
        x = 0.0
        if n >= sine_start:
            x = amplitude * np.sin(2 * np.pi * signal_bin * (n - sine_start + 0.5) / record)
        i2 += i1
        code = int(np.sum(x + i1 + i2 > THRESHOLDS))
        levels[n] = (2 * code - 7) / 7
        i1 += x - levels[n]
    return levels


def dbfs(level):
    return 10 ** (level / 20)


@pytest.fixture(scope="module")
def long_run():
    print("running the ideal loop for 12,288 clocks at -6 dBFS, bin 47 of 8192")
    return ideal_loop(4096 + 8192, dbfs(-6), 47, 8192, 64)


@pytest.fixture(scope="module")
def short_run():
    print("running the ideal loop for 2,048 clocks at -6 dBFS, bin 3 of 512")
    return ideal_loop(1500 + 512, dbfs(-6), 3, 512, 48)


def test_long_record_steady_as_start_moves(long_run):
    figures = [measure.sndr_db(long_run[start:start + 8192], 47, measure.band_bins(8192),
                               window="blackmanharris") for start in (128, 640, 1500, 2600, 4000)]
    print("Blackman-Harris, 8192 clocks:", " ".join(f"{f:.2f}" for f in figures))
    assert max(figures) - min(figures) < 2
    assert 63.5 < np.median(figures) < 67


def test_short_records_stay_near_the_long_figure(long_run, short_run):
    long_figure = measure.sndr_db(long_run[128:128 + 8192], 47, measure.band_bins(8192),
                                  window="blackmanharris")
    figures = [measure.sndr_db(short_run[start:start + 512], 3, measure.band_bins(512), window="hann")
               for start in (64, 112, 200, 500, 1000, 1500)]
    print("Hann, 512 clocks:", " ".join(f"{f:.2f}" for f in figures), f"against {long_figure:.2f}")

    # Nine noise bins spread a few dB; a rectangular window reads 20 dB low at some starts.
    assert all(abs(f - long_figure) < 5 for f in figures)
    assert abs(np.mean(figures) - long_figure) < 2


def test_larger_input_reads_higher():
    levels = ideal_loop(128 + 8192, dbfs(-2), 47, 8192, 64)
    figure = measure.sndr_db(levels[128:], 47, measure.band_bins(8192), window="blackmanharris")
    print(f"-2 dBFS: {figure:.2f} dB")
    assert 67.5 < figure < 70.5


def test_halved_input_reads_six_db_lower(long_run):
    halved = ideal_loop(128 + 8192, dbfs(-12), 47, 8192, 64)
    full = measure.sndr_db(long_run[128:128 + 8192], 47, measure.band_bins(8192), window="blackmanharris")
    low = measure.sndr_db(halved[128:], 47, measure.band_bins(8192), window="blackmanharris")
    print(f"-6 dBFS {full:.2f} dB, -12 dBFS {low:.2f} dB")
    assert 4.5 < full - low < 7.5


def test_garbled_record_fails(short_run):
    record = short_run[64:64 + 512].copy()
    record[100] = np.nan
    with pytest.raises(ValueError):
        measure.sndr_db(record, 3, measure.band_bins(512))
    with pytest.raises(ValueError):
        measure.sndr_db(record.reshape(2, 256), 3, measure.band_bins(512))


def test_signal_on_the_window_dc_bins_fails(short_run):
    with pytest.raises(ValueError):
        measure.sndr_db(short_run[64:64 + 512], 1, measure.band_bins(512))
    with pytest.raises(ValueError):
        measure.sndr_db(short_run[64:64 + 512], 3, measure.band_bins(512), window="blackmanharris")
