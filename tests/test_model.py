# Real-number model on ideal and faulty block figures

import numpy as np
import pytest

from scripts import model_bench, quant_post

IDEAL = {
    "ota1_gain_db": [160.0] * len(model_bench.SWINGS_MV),
    "ota2_gain_db": [160.0] * len(model_bench.SWINGS_MV),
    "integ1_feedback": 0.45,
    "integ2_feedback": 0.45,
    "integ1_bw_mhz": 1000.0,
    "integ2_bw_mhz": 1000.0,
    "ota1_slew_vus": 1e5,
    "ota2_slew_vus": 1e5,
    "summer_weight_i1": 1.0,
    "summer_weight_i2": 1.0,
    "noise_uv": 0.0,
    "unit_sigma": 0.0,
    "threshold_sigma_v": 0.0,
    "threshold_v": list(quant_post.IDEAL),
}


def model_sndr(tmp_path, level_db=-6, **changes):
    params = dict(IDEAL, **changes)
    compiled = model_bench.compile_model(tmp_path / "model", params)
    sndr, peaks = model_bench.sine_sndr(compiled, "sine", model_bench.dbfs(level_db))
    print(f"{changes or 'ideal'}: {sndr:.2f} dB, I1 peak {peaks['i1_peak_mv']:.1f} mV")
    return sndr


def test_ideal_blocks_give_the_ideal_loop(tmp_path):
    # The loop of the test of the SNDR estimate reads 64.3 to 65.4 dB as the record's start
    # moves. The model's integrators are released later, so its record is another draw.
    assert 63 < model_sndr(tmp_path) < 67


def test_half_weight_of_second_integrator_costs_snr(tmp_path):
    assert model_sndr(tmp_path, summer_weight_i2=0.5) < model_sndr(tmp_path) - 4


def test_slow_slew_costs_snr(tmp_path):
    assert model_sndr(tmp_path, ota1_slew_vus=1.0) < 50


def test_noise_sets_the_floor(tmp_path):
    # 300 uV rms in band against a -6 dBFS sine of 212 mV rms: 57 dB at most
    assert model_sndr(tmp_path, noise_uv=300.0) < 57.5


def test_larger_input_reads_higher(tmp_path):
    assert model_sndr(tmp_path, level_db=-2) > model_sndr(tmp_path) + 2


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        model_bench.parse_figures("gain_db = nan\n")
    with pytest.raises(ValueError):
        model_bench.parse_figures("gain_db = 5x8\n")


def test_missing_swing_point_fails():
    figures = {"gain_db": 58.0}
    with pytest.raises(ValueError):
        model_bench.gain_table(figures, "ota1_dc")


def test_gain_table_in_swing_order():
    figures = {"gain_db": 58.0}
    for mv in model_bench.SWINGS_MV:
        if mv:
            figures[f"gain_{'m' if mv < 0 else 'p'}{abs(mv)}_db"] = 58.0 - abs(mv) / 100 - (mv < 0)
    table = model_bench.gain_table(figures, "ota1_dc")
    assert table[0] == pytest.approx(58.0 - 3.4 - 1)
    assert table[-1] == pytest.approx(58.0 - 3.4)
    assert table[len(table) // 2] == 58.0
    assert np.all(np.diff(table[len(table) // 2:]) < 0)
