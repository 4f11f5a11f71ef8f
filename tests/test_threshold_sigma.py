# Comparator offset sigma

import numpy as np
import pytest

from scripts import measure, threshold_sigma

NOMINAL = np.array([-0.25, -0.17, -0.08, 0.0, 0.08, 0.17, 0.25])


def test_known_sigma():
    step = 0.01 * measure.FULL_SCALE
    samples = [NOMINAL + step, NOMINAL - step, NOMINAL + step, NOMINAL - step]
    sigma, deviation = threshold_sigma.offset_sigma_pct(NOMINAL, samples)
    assert sigma == pytest.approx(1.0)
    assert deviation[0, 0] == pytest.approx(1.0)
    assert deviation[1, 0] == pytest.approx(-1.0)


def test_shift_counts_about_the_nominal():
    # a common shift of every sample is offset too, so it is not removed as a mean
    samples = [NOMINAL + 0.006, NOMINAL + 0.006]
    sigma, _ = threshold_sigma.offset_sigma_pct(NOMINAL, samples)
    assert sigma == pytest.approx(1.0)


def test_sigma_scales_with_spread():
    rng = np.random.default_rng(3)
    spread = rng.normal(size=(20, 7)) * 0.006
    small, _ = threshold_sigma.offset_sigma_pct(NOMINAL, NOMINAL + spread)
    large, _ = threshold_sigma.offset_sigma_pct(NOMINAL, NOMINAL + 2 * spread)
    assert large == pytest.approx(2 * small)


def test_one_sample_fails():
    with pytest.raises(ValueError):
        threshold_sigma.offset_sigma_pct(NOMINAL, [NOMINAL])


def test_wrong_count_or_nan_fails():
    with pytest.raises(ValueError):
        threshold_sigma.offset_sigma_pct(NOMINAL, [NOMINAL[:6], NOMINAL[:6]])
    bad = NOMINAL.copy()
    bad[2] = np.nan
    with pytest.raises(ValueError):
        threshold_sigma.offset_sigma_pct(NOMINAL, [bad, NOMINAL])


def test_missing_nominal_run_fails(tmp_path):
    (tmp_path / "spec" / "quant" / "ss_cold_sample_1").mkdir(parents=True)
    with pytest.raises(FileNotFoundError):
        threshold_sigma.sample_folders(tmp_path, "ss_cold")


def test_samples_sorted_by_number(tmp_path):
    for name in ("ss_cold", "ss_cold_sample_10", "ss_cold_sample_2", "ss_cold_sample_1"):
        (tmp_path / "spec" / "quant" / name).mkdir(parents=True)
    _, samples = threshold_sigma.sample_folders(tmp_path, "ss_cold")
    assert [path.name for path in samples] == ["ss_cold_sample_1", "ss_cold_sample_2", "ss_cold_sample_10"]
