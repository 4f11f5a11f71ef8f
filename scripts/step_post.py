#!/usr/bin/env python3
# First integrator step settling

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import measure  # noqa: E402

NAMES = ["vdd", "clk", "rsti", "p1", "p2", "i1p", "i1n"]

# The output is read 1 ns before a phase falls, ahead of its switches' charge.
LEAD = 1e-9

# A step below this is no test of settling.
MIN_STEP = 0.01

# slew window and resampling step
WINDOW = 5e-9
STEP = 0.1e-9


def phases(time, p1, p2, rsti, vdd):
    """Start and end of the first phase 2 after the reset release, and the end of the next phase 1."""
    releases = measure.crossings(time, rsti, vdd / 2, rising=False)
    if releases.size != 1:
        raise ValueError(f"RSTI falls {releases.size} times, once expected")
    rises = measure.crossings(time, p2, vdd / 2, rising=True)
    falls = measure.crossings(time, p2, vdd / 2, rising=False)
    start = measure.first_after(rises, releases[0])
    end = measure.first_after(falls, start)
    hold = measure.first_after(measure.crossings(time, p1, vdd / 2, rising=False), end)
    return float(releases[0]), start, end, hold


def settle_error_pct(time, diff, start, end, hold):
    """Error at the end of phase 2 in % of the step, against the end of the next phase 1."""
    before, at_end, final = np.interp([start, end - LEAD, hold - LEAD], time, diff)
    step = final - before
    if abs(step) < MIN_STEP:
        raise ValueError(f"step of {step * 1e3:.2f} mV is too small to judge settling")
    return float(abs(final - at_end) / abs(step) * 100.0), float(step)


def side_slew_vus(time, side, start, end):
    """Fastest rate of one output toward its final value over any 5 ns in phase 2, in V/us."""
    first, last = np.interp([start, end - LEAD], time, side)
    change = last - first
    if abs(change) < MIN_STEP / 2:
        raise ValueError(f"side moves {change * 1e3:.2f} mV, too little for a slew rate")

    # Only motion toward the final value counts: the switches' kick at the phase edge moves the
    # output the other way, through capacitors alone.
    grid = np.arange(start, end - LEAD, STEP)
    values = np.interp(grid, time, side)
    count = int(round(WINDOW / STEP))
    if values.size <= count:
        raise ValueError("phase 2 is shorter than the slew window")
    rates = (values[count:] - values[:-count]) * np.sign(change) / WINDOW
    return float(rates.max() / 1e6)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, wave = measure.read_wrdata(folder / "integ1_step.txt", NAMES)
    vdd = float(np.median(wave["vdd"]))
    print(f"reading {time.size} points to {time[-1] * 1e6:.3f} us, VDD {vdd:.3f} V")

    # find the integrating phase of the step
    release, start, end, hold = phases(time, wave["p1"], wave["p2"], wave["rsti"], vdd)
    print(f"reset released at {release * 1e6:.4f} us, phase 2 from {start * 1e6:.4f} to "
          f"{end * 1e6:.4f} us, read again at {hold * 1e6:.4f} us")

    # settling of the differential output
    diff = wave["i1p"] - wave["i1n"]
    error, step = settle_error_pct(time, diff, start, end, hold)
    print(f"step of {step * 1e3:.2f} mV differential")
    print(f"settle_error_pct = {error:.4f}")

    # slew of each side, the slower one reported
    rates = [side_slew_vus(time, wave[name], start, end) for name in ("i1p", "i1n")]
    print(f"slew_p_vus = {rates[0]:.3f}")
    print(f"slew_n_vus = {rates[1]:.3f}")
    print(f"slew_vus = {min(rates):.3f}")


if __name__ == "__main__":
    main()
