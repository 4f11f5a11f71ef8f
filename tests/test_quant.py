# Quantizer threshold and kickback measurement tests

import numpy as np
import pytest

from scripts import quant_post

STEP = quant_post.STEP
FULL_SCALE = quant_post.FULL_SCALE
PASSES = 7


def search(true_thresholds, passes=PASSES):
    """Decisions of the deck's bisection for comparators with the given thresholds."""
    tests = {k: [] for k in range(quant_post.COMPARATORS)}
    for k, threshold in enumerate(true_thresholds):
        low, high = quant_post.ideal_threshold(k) - STEP, quant_post.ideal_threshold(k) + STEP
        for _ in range(passes):
            middle = 0.5 * (low + high)
            decision = int(middle > threshold)
            tests[k].append((middle, decision))
            if decision:
                high = middle
            else:
                low = middle
    return tests


def write_tests(path, tests):
    lines = [f"{k} {level:.9g} {decision}" for k, pairs in tests.items() for level, decision in pairs]
    path.write_text("\n".join(lines) + "\n")


IDEAL = np.array([quant_post.ideal_threshold(k) for k in range(7)])
RESOLUTION = 2 * STEP / 2 ** PASSES
HALF_STEP_PCT = RESOLUTION / 2 / FULL_SCALE * 100 + 0.01


def test_known_thresholds_recovered(tmp_path):
    print("recovering thresholds with known offsets")
    true = IDEAL + np.array([3, -2, 1, 0.5, -4, 2, -1]) * 1e-3
    write_tests(tmp_path / "quant_tests.txt", search(true))
    found, widths = quant_post.thresholds(quant_post.read_tests(tmp_path / "quant_tests.txt"))
    assert np.all(np.abs(found - true) <= RESOLUTION / 2 + 1e-12)
    assert widths.max() == pytest.approx(RESOLUTION)
    errors = quant_post.errors_pct(found)
    assert errors[4] == pytest.approx(-4e-3 / FULL_SCALE * 100, abs=HALF_STEP_PCT)
    assert abs(quant_post.worst(errors)) == pytest.approx(4e-3 / FULL_SCALE * 100, abs=HALF_STEP_PCT)


def test_wide_scale_caught():
    print("thresholds at 1.25 times their spacing")
    found, _ = quant_post.thresholds(search(1.25 * IDEAL))
    errors = quant_post.errors_pct(found)
    assert abs(quant_post.worst(errors)) == pytest.approx(0.75 * STEP / FULL_SCALE * 100, abs=HALF_STEP_PCT)
    assert errors[0] == pytest.approx(-0.75 * STEP / FULL_SCALE * 100, abs=HALF_STEP_PCT)
    gain, shift = quant_post.scale_and_shift(found)
    assert gain == pytest.approx(1.25, abs=0.01)
    assert shift == pytest.approx(0, abs=HALF_STEP_PCT)


def test_shift_sign_kept():
    print("thresholds moved up by 6 mV")
    found, _ = quant_post.thresholds(search(IDEAL + 6e-3))
    gain, shift = quant_post.scale_and_shift(found)
    assert shift == pytest.approx(6e-3 / FULL_SCALE * 100, abs=HALF_STEP_PCT)
    assert gain == pytest.approx(1, abs=0.01)
    errors = quant_post.errors_pct(found)
    assert np.all(errors > 0)


def test_doubled_scale_fails():
    print("thresholds at twice their spacing leave the search window")
    with pytest.raises(ValueError, match="never saw both"):
        quant_post.thresholds(search(2 * IDEAL))


def test_ideal_thresholds_have_no_error():
    print("ideal thresholds")
    found, _ = quant_post.thresholds(search(IDEAL + 1e-7))
    assert abs(quant_post.worst(quant_post.errors_pct(found))) < HALF_STEP_PCT
    gain, _ = quant_post.scale_and_shift(found)
    assert gain == pytest.approx(1, abs=0.005)


@pytest.mark.parametrize("values, expected", [([0.5, -2.0, 1.0], -2.0), ([-2.0, 0.5, 1.0], -2.0),
                                              ([1.0, 3.0, -2.0], 3.0), ([-2.0, 3.0, 1.0], 3.0)])
def test_worst_picks_largest_magnitude(values, expected):
    print(f"worst of {values}")
    assert quant_post.worst(values) == expected


def test_swapped_decisions_fail():
    print("a comparator whose output is inverted")
    tests = search(IDEAL)
    tests[2] = [(level, 1 - decision) for level, decision in tests[2]]
    with pytest.raises(ValueError, match="comparator 2"):
        quant_post.thresholds(tests)


def test_threshold_outside_search_fails():
    print("a threshold beyond the search window")
    true = IDEAL.copy()
    true[6] += 2 * STEP
    with pytest.raises(ValueError, match="never saw both"):
        quant_post.thresholds(search(true))


def test_missing_comparator_fails():
    print("a comparator with no record")
    tests = search(IDEAL)
    tests[5] = []
    with pytest.raises(ValueError, match="comparator 5"):
        quant_post.thresholds(tests)


@pytest.mark.parametrize("text", ["0 0.1\n", "0 0.1 2\n", "9 0.1 1\n", "0 abc 1\n", "0 nan 1\n"])
def test_garbled_record_fails(tmp_path, text):
    print(f"garbled record {text.strip()!r}")
    path = tmp_path / "quant_tests.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        quant_post.read_tests(path)


def test_missing_record_fails(tmp_path):
    print("no record file")
    with pytest.raises(FileNotFoundError):
        quant_post.read_tests(tmp_path / "quant_tests.txt")


# Kickback: LATCH rises 125.3 ns and falls 251.7 ns into each clock, P2E rises 1.4 ns after LATCH.
VDD = 1.2
CLOCKS = 4


def kick_record(rise_step, fall_step, center=0.3, common=0.3):
    """Summer waves with a single-ended step on SUMP at each LATCH edge."""
    time = np.arange(0, quant_post.FIRST_RISE + CLOCKS * quant_post.PERIOD, 0.02e-9)
    starts = quant_post.FIRST_RISE + quant_post.PERIOD * np.arange(CLOCKS)
    latch = np.zeros_like(time)
    p2e = np.zeros_like(time)
    sump = np.full_like(time, common)
    for start in starts:
        rise, fall = start + 125.3e-9, start + 251.7e-9
        latch[(time >= rise) & (time < fall)] = VDD
        p2e[(time >= rise + 1.4e-9) & (time < start + 249e-9)] = VDD
        sump[(time >= rise + 0.3e-9) & (time < rise + 2e-9)] += rise_step
    quiet = quant_post.FIRST_RISE + quant_post.QUIET_CLOCK * quant_post.PERIOD + 1.7e-9
    sump[(time >= quiet + 0.5e-9) & (time < quiet + 100e-9)] += fall_step
    wave = {"latch": latch, "p2e": p2e, "sump": sump, "sumn": np.full_like(time, common),
            "center": np.full_like(time, center)}
    return time, wave


def test_kicks_recovered():
    print("known kicks at both LATCH edges")
    figures = quant_post.kicks(*kick_record(rise_step=0.012, fall_step=-0.005, center=0.29))
    assert figures["kick_rise_mv"] == pytest.approx(12, abs=0.01)
    assert figures["kick_fall_mv"] == pytest.approx(5, abs=0.01)
    assert figures["kick_diff_mv"] == pytest.approx(12, abs=0.01)
    assert figures["cm_gap_mv"] == pytest.approx(10, abs=0.01)


def test_kicks_swapped_edges():
    print("kicks swapped between the edges")
    figures = quant_post.kicks(*kick_record(rise_step=0.003, fall_step=0.02))
    assert figures["kick_rise_mv"] == pytest.approx(3, abs=0.01)
    assert figures["kick_fall_mv"] == pytest.approx(20, abs=0.01)
    assert figures["kick_diff_mv"] == pytest.approx(20, abs=0.01)


def test_kick_without_latch_fails():
    print("a record with no LATCH edges")
    time, wave = kick_record(0.01, 0.01)
    wave["latch"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        quant_post.kicks(time, wave)


def test_garbled_wave_fails(tmp_path):
    print("a wave file with a missing column")
    path = tmp_path / "quant_wave.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 0.1 1e-9 0.2\n")
    with pytest.raises(ValueError):
        quant_post.measure.read_wrdata(path, quant_post.WAVE_NAMES)
