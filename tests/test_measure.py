# Measurement code tests

import numpy as np
import pytest

from scripts import measure


def test_code_levels_are_symmetric():
    assert measure.code_level([0, 7]).tolist() == [-1.0, 1.0]
    assert measure.code_level([3, 4]).tolist() == pytest.approx([-1 / 7, 1 / 7])


def test_code_outside_range_fails():
    with pytest.raises(ValueError):
        measure.code_level([8])


def waves_for(codes, period=250e-9, first_edge=125e-9, vdd=1.2):
    # registered code: changes just after each rising edge
    time = [0.0]
    bits = [[0.0], [0.0], [0.0]]
    for n, code in enumerate(codes):
        edge = first_edge + n * period + 1e-9
        for t in (edge, edge + period - 2e-9):
            time.append(t)
            for b in range(3):
                bits[b].append(vdd * ((code >> b) & 1))
    return np.array(time), [np.array(b) for b in bits]


def test_sampling_recovers_codes_and_bit_order():
    codes = [0, 1, 2, 4, 7, 6, 3, 5]
    time, bits = waves_for(codes)
    got = measure.sample_codes(time, bits, 125e-9, 250e-9, len(codes), 1.2)
    assert got.tolist() == codes


def test_sampling_beyond_record_fails():
    time, bits = waves_for([1, 2])
    with pytest.raises(ValueError):
        measure.sample_codes(time, bits, 125e-9, 250e-9, 5, 1.2)


def test_mean_error_known_answer():
    # codes 4 and 5 alternate: mean level 2/7 = 0.2857
    levels = measure.code_level(np.tile([4, 5], 148))
    assert measure.mean_error_pct(levels, 2 / 7) == pytest.approx(0.0, abs=1e-9)
    assert measure.mean_error_pct(levels, 0.25) == pytest.approx(3.571, abs=1e-3)
    assert measure.mean_error_pct(levels, 0.5) == pytest.approx(21.43, abs=1e-2)


def test_mean_error_window_must_fit():
    with pytest.raises(ValueError):
        measure.mean_error_pct(np.zeros(295), 0.0)


def test_mean_error_skips_the_early_window():
    # an error in clocks 64 to 95 belongs to start-up, not to the mean
    levels = np.zeros(296)
    levels[64:96] = 0.5
    assert measure.mean_error_pct(levels, 0.0) == pytest.approx(0.0)
    levels[96:] = 0.01
    assert measure.mean_error_pct(levels, 0.0) == pytest.approx(1.0)


def test_overlapping_windows_fail():
    with pytest.raises(ValueError):
        measure.startup_error_pct(np.zeros(296), settled_start=64)


def test_startup_error_sees_early_offset_either_sign():
    settled = np.full(296, 0.1)
    high = settled.copy()
    high[64:96] = 0.14
    low = settled.copy()
    low[64:96] = 0.06
    # the settled window follows the early one, so the whole 4 % FS is seen
    assert measure.startup_error_pct(high) == pytest.approx(4.0)
    assert measure.startup_error_pct(low) == pytest.approx(4.0)
    # a drift after clock 96 moves the settled value
    drift = settled.copy()
    drift[96:] = 0.12
    assert measure.startup_error_pct(drift) == pytest.approx(2.0)
    # an error before clock 64 does not count
    late = settled.copy()
    late[:64] = 1.0
    assert measure.startup_error_pct(late) == pytest.approx(0.0)


def test_power_sums_supply_and_references():
    time = np.linspace(0, 1e-6, 101)
    volts = [np.full(101, 1.2), np.full(101, 0.943)]
    amps = [np.full(101, 100e-6), np.full(101, -10e-6)]
    assert measure.average_power_uw(time, volts, amps) == pytest.approx(120 + 9.43)
    # doubling the current doubles the power
    assert measure.average_power_uw(time, volts[:1], [2 * amps[0]]) == pytest.approx(240)


def test_sndr_of_sine_with_known_in_band_tones():
    n = 512
    k = np.arange(n)
    sine = 0.5 * np.sin(2 * np.pi * 3 * k / n)
    # two tones of 1 mV whose Hann lobes lie apart in noise bins 5 to 12, and two out of band
    tones = 1e-3 * np.sin(2 * np.pi * 6 * k / n) + 1e-3 * np.cos(2 * np.pi * 10 * k / n)
    outside = 0.1 * np.sin(2 * np.pi * 40 * k / n) + 0.1 * np.sin(2 * np.pi * 20 * k / n)
    # the eight noise bins stand for the twelve of the band
    expected = 10 * np.log10(0.125 / (2 * 0.5e-6 * 12 / 8))
    assert measure.sndr_db(sine + tones + outside, 3, 12) == pytest.approx(expected, abs=0.01)


def test_sndr_counts_third_harmonic_in_band():
    n = 512
    k = np.arange(n)
    sine = 0.5 * np.sin(2 * np.pi * 3 * k / n)
    third = 0.5e-3 * np.sin(2 * np.pi * 9 * k / n)
    expected = 60.0 - 10 * np.log10(12 / 8)
    got = measure.sndr_db(sine + third + 1e-6 * np.sin(2 * np.pi * 7 * k / n), 3, 12)
    assert got == pytest.approx(expected, abs=0.01)


def test_sndr_with_signal_out_of_band_fails():
    with pytest.raises(ValueError):
        measure.sndr_db(np.zeros(512), 20, 12)


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0\n1e-9 1 1e-9\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["a", "b"])
    path.write_text("garbage\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["a"])


def test_wrdata_with_a_value_not_finite_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    time, wave = measure.read_wrdata(path, ["a", "b"])
    assert list(wave["b"]) == [2.0, 2.0]
    path.write_text("0 1 0 2\n1e-9 nan 1e-9 2\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["a", "b"])


def ramp_record(path, ready_clock, codes, vdd=1.2):
    """A supply-ramp record: VDD reaches 90 % at 90 us, READY rises in ready_clock."""
    period, first = 250e-9, 125e-9
    time, rows = [], []
    for n in range(ready_clock + len(codes) + 2):
        for offset in (3e-9, period - 1e-9):
            t = first + n * period + offset
            code = codes[n - ready_clock] if ready_clock <= n < ready_clock + len(codes) else 0
            bits = [vdd * ((code >> b) & 1) for b in range(3)]
            ready = vdd if n >= ready_clock else 0.0
            supply = min(vdd, vdd * t / 100e-6)
            time.append(t)
            rows.append(bits + [ready, 0.5, supply])
    columns = []
    for t, row in zip(time, rows):
        columns.append(" ".join(f"{t:.12e} {value:.6e}" for value in row))
    path.write_text("\n".join(columns) + "\n")


def test_ramp_figures_known_answer(tmp_path, capsys):
    from scripts import dsm_post
    # 32 clocks at code 6 (level 5/7), then 100 at codes 5 and 6 alternating (mean level 4/7)
    codes = [6] * 32 + [5, 6] * 50
    ramp_record(tmp_path / "dsm_ramp.txt", 400, codes)
    dsm_post.ramp(tmp_path)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    # READY crosses 1 ns after the edge at 125 ns + 400 clocks, VDD reaches 90 % at 90 us
    assert float(figures["ready_after_supply_us"]) == pytest.approx(10.126, abs=0.001)
    assert float(figures["ready_startup_error_pct"]) == pytest.approx(100 / 7, abs=0.01)
    assert float(figures["mean_error_pct"]) == pytest.approx((4 / 7 - 0.5) * 100, abs=0.01)


def test_ramp_without_ready_fails(tmp_path):
    from scripts import dsm_post
    ramp_record(tmp_path / "dsm_ramp.txt", 10_000, [])
    with pytest.raises(ValueError):
        dsm_post.ramp(tmp_path)


def test_first_high_counts_from_one():
    assert measure.first_high([0, 0, 1, 1]) == 3
    assert measure.first_high([1, 0]) == 1
    assert measure.first_high([0, 0, 0]) == 0


def test_first_high_without_flags_fails():
    with pytest.raises(ValueError):
        measure.first_high([])


def test_mean_difference_known_answer_both_orders():
    high = np.full(300, 0.5)
    low = np.full(300, 0.5)
    low[96:296:2] = 0.5 - 2 / 7
    assert measure.mean_difference_pct(high, low) == pytest.approx(100 / 7)
    assert measure.mean_difference_pct(low, high) == pytest.approx(100 / 7)


def test_mean_difference_reads_only_its_window():
    first = np.zeros(296)
    second = np.zeros(296)
    second[:96] = 1.0
    assert measure.mean_difference_pct(first, second) == 0


def test_mean_difference_of_short_record_fails():
    with pytest.raises(ValueError):
        measure.mean_difference_pct(np.zeros(296), np.zeros(200))


def test_dynamic_range_of_a_slope_one_sweep():
    levels = np.arange(-60, 1, 6.0)
    sndr = np.where(levels <= -12, levels + 66, 58.0)
    assert measure.dynamic_range_db(levels, sndr) == pytest.approx(66)


def test_dynamic_range_needs_low_levels():
    with pytest.raises(ValueError):
        measure.dynamic_range_db([-12, -6, 0], [54, 60, 58])
    with pytest.raises(ValueError):
        measure.dynamic_range_db([-60, -50, -40], [6, 16])


def test_peak_sndr_either_order():
    assert measure.peak_sndr([-6, -2, 0], [60, 66, 50]) == (66, -2)
    assert measure.peak_sndr([0, -2, -6], [50, 66, 60]) == (66, -2)
    with pytest.raises(ValueError):
        measure.peak_sndr([], [])
