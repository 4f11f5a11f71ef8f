#!/usr/bin/env python3
# Integrator drift at a held DAC code

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import measure  # noqa: E402

NAMES = ["vdd", "clk", "rsti", "bias_ok", "i1p", "i1n", "i2p", "i2n"]
FULL_SCALE = measure.FULL_SCALE
CLOCKS = 8

# Phase 2 ends a few ns after the bench clock rises (the clock generator's delay), so a sample
# 1 ns ahead of that edge is still in phase 2 and settled.
LEAD = 1e-9


def phase2_ends(time, clk, rsti, vdd, clocks=CLOCKS):
    """Release time and the ends of phase 2 of the first clocks + 1 clocks after it."""
    releases = measure.crossings(time, rsti, vdd / 2, rising=False)
    if releases.size != 1:
        raise ValueError(f"RSTI falls {releases.size} times, once expected")
    edges = measure.crossings(time, clk, vdd / 2, rising=True)
    edges = edges[edges > releases[0]]
    if edges.size < clocks + 1:
        raise ValueError(f"{edges.size} clock edges after the release, {clocks + 1} needed")
    return float(releases[0]), edges[:clocks + 1] - LEAD


def drift_pct(samples):
    """Least-squares change per clock of a sampled output, in % of full scale."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 3 or not np.all(np.isfinite(samples)):
        raise ValueError("too few or non-finite samples for a drift fit")
    slope = np.polyfit(np.arange(samples.size), samples, 1)[0]
    return float(slope / FULL_SCALE * 100.0)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, wave = measure.read_wrdata(folder / "dac_drift.txt", NAMES)
    vdd = float(np.median(wave["vdd"]))
    print(f"reading {time.size} points to {time[-1] * 1e6:.3f} us, VDD {vdd:.3f} V")

    # sample both integrators at the end of phase 2
    release, instants = phase2_ends(time, wave["clk"], wave["rsti"], vdd)
    print(f"reset released at {release * 1e6:.4f} us")
    if np.interp(release, time, wave["bias_ok"]) < vdd / 2:
        raise ValueError("the integrators left reset before BIAS_OK rose")
    first = np.interp(instants, time, wave["i1p"] - wave["i1n"])
    second = np.interp(instants, time, wave["i2p"] - wave["i2n"])
    for instant, one, two in zip(instants, first, second):
        print(f"  {instant * 1e6:.4f} us   I1 {one * 1e3:+8.3f} mV   I2 {two * 1e3:+8.3f} mV")

    # fit the change per clock
    print(f"drift1_pct = {drift_pct(first):.4f}")
    print(f"drift2_pct = {drift_pct(second):.4f}")


if __name__ == "__main__":
    main()
