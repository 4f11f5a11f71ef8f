#!/usr/bin/env python3
# Quantizer thresholds and kickback

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import measure  # noqa: E402

FULL_SCALE = measure.FULL_SCALE
STEP = 2 * FULL_SCALE / 7
COMPARATORS = 7
WAVE_NAMES = ["latch", "p2e", "sump", "sumn", "center"]

# Clocks of the first pass: the bench powers up for 6 us (tpu), clock n starts when CLK rises at
# 6.2 us + 250 n ns, and clocks 0 and 1 see zero input, so the LATCH fall that starts clock 1
# carries no signal step.
FIRST_RISE = 6.2e-6
PERIOD = 250e-9
QUIET_CLOCK = 1

# Kick windows: from just ahead of the LATCH edge to the summer reset (rising edge), or to
# 10 ns into phase 1, after the bottom plates have settled (falling edge).
LEAD = 0.1e-9
FALL_SPAN = 10e-9
RESET_ON = 0.1


def ideal_threshold(k):
    """Ideal threshold of comparator k at the summer's differential input, in V."""
    return (k - 3) * STEP


IDEAL = np.array([ideal_threshold(k) for k in range(COMPARATORS)])


def read_tests(path):
    """Tested levels and decisions, one 'comparator level decision' line each."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no test record")
    tests = {k: [] for k in range(COMPARATORS)}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected 3 fields, found {len(fields)}")
        k, level, decision = int(fields[0]), float(fields[1]), int(fields[2])
        if k not in tests or decision not in (0, 1) or not np.isfinite(level):
            raise ValueError(f"{path}:{number}: bad record '{line}'")
        tests[k].append((level, decision))
    return tests


def thresholds(tests):
    """Threshold of each comparator between its highest low and lowest high decision.

    Returns the thresholds and the width of each bracket, in V.
    """
    found, widths = [], []
    for k in range(COMPARATORS):
        lows = [level for level, decision in tests.get(k, []) if decision == 0]
        highs = [level for level, decision in tests.get(k, []) if decision == 1]
        if not lows or not highs:
            raise ValueError(f"comparator {k}: the search never saw both decisions")
        below, above = max(lows), min(highs)
        if below >= above:
            raise ValueError(f"comparator {k}: decision 0 at {below:.6g} V but 1 at {above:.6g} V")
        found.append(0.5 * (below + above))
        widths.append(above - below)
    return np.array(found), np.array(widths)


def errors_pct(found):
    """Error of each threshold against its ideal, in % of full scale."""
    return (np.asarray(found) - IDEAL) / FULL_SCALE * 100


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("nothing to pick from")
    return float(values[np.argmax(np.abs(values))])


def scale_and_shift(found):
    """Least-squares gain and shift of the thresholds against their ideals."""
    gain, shift = np.polyfit(IDEAL, np.asarray(found), 1)
    return float(gain), float(shift / FULL_SCALE * 100)


def kicks(time, wave):
    """Kickback into the summer nodes across the LATCH edges, in mV.

    Returns the largest single-ended change at a rising edge and at the falling edge of the
    quiet clock, the largest change of their difference over both, and the signed common-mode
    gap from the summer nodes to the threshold centre just before each decision.
    """
    vdd_half = 0.5 * float(np.max(wave["latch"]))
    rises = measure.crossings(time, wave["latch"], vdd_half, rising=True)
    falls = measure.crossings(time, wave["latch"], vdd_half, rising=False)
    resets = measure.crossings(time, wave["p2e"], RESET_ON * 2 * vdd_half, rising=True)
    rises = rises[rises > FIRST_RISE]
    if rises.size < 2:
        raise ValueError(f"{rises.size} LATCH rising edges after the first clock, at least 2 needed")
    quiet = FIRST_RISE + QUIET_CLOCK * PERIOD
    fall = measure.first_after(falls, quiet, quiet + PERIOD / 2)

    def at(name, instant):
        return float(np.interp(instant, time, wave[name]))

    def difference(instant):
        return at("sump", instant) - at("sumn", instant)

    rise_kick, differential, gaps = [], [], []
    for edge in rises:
        stop = measure.first_after(resets, edge, edge + PERIOD / 2)
        before = edge - LEAD
        rise_kick += [at(name, stop) - at(name, before) for name in ("sump", "sumn")]
        differential.append(difference(stop) - difference(before))
        common = 0.5 * (at("sump", before) + at("sumn", before))
        gaps.append(common - at("center", before))
    fall_kick = [at(name, fall + FALL_SPAN) - at(name, fall - LEAD) for name in ("sump", "sumn")]
    differential.append(difference(fall + FALL_SPAN) - difference(fall - LEAD))
    return {"kick_rise_mv": 1000 * abs(worst(rise_kick)),
            "kick_fall_mv": 1000 * abs(worst(fall_kick)),
            "kick_diff_mv": 1000 * abs(worst(differential)),
            "cm_gap_mv": 1000 * worst(gaps)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    tests = read_tests(folder / "quant_tests.txt")
    print(f"reading {sum(len(levels) for levels in tests.values())} decisions")
    found, widths = thresholds(tests)
    errors = errors_pct(found)
    for k in range(COMPARATORS):
        print(f"th{k}_err_pct = {errors[k]:.4f}")
    print(f"th_error_pct = {abs(worst(errors)):.4f}")
    gain, shift = scale_and_shift(found)
    print(f"th_scale = {gain:.5f}")
    print(f"th_shift_pct = {shift:.4f}")
    print(f"th_resolution_pct = {widths.max() / FULL_SCALE * 100:.4f}")

    time, wave = measure.read_wrdata(folder / "quant_wave.txt", WAVE_NAMES)
    print(f"reading {time.size} points")
    for name, value in kicks(time, wave).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
