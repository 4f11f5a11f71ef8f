#!/usr/bin/env python3
# Clock phase and DAC timing margins

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import measure  # noqa: E402

NAMES = ["vdd", "clk", "p1", "p1e", "p2", "p2e", "p2d", "latch", "gsp", "gsn", "gsv",
         "vinp", "vinn", "vcm"] + [f"d{i}" for i in range(8)] + ["rsti"]

# The first two clocks after PD falls are left out while the bootstraps charge, and so is every
# clock after the integrators leave reset, because the code then stops stepping from 0 to 7.
SETTLE = 825e-9
PERIOD = 250e-9
LEAST_CLOCKS = 4

# A bootstrapped switch counts as off once its gate is below its source plus 0.3 V, and a
# phase counts as on once it has reached 10 % of the supply.
SWITCH_OFF = 0.3
PHASE_ON = 0.1


def margins(time, wave):
    """Worst margin of each timing rule over every clock of the record, in ns."""
    vdd = float(np.median(wave["vdd"]))
    half, on = vdd / 2, PHASE_ON * vdd

    def edges(name, rising, level=half):
        return measure.crossings(time, wave[name], level, rising)

    def switch_off(gate, source):
        return measure.crossings(time, wave[gate] - wave[source], SWITCH_OFF, rising=False)

    released = edges("rsti", False)
    end = min(time[-1], released[0] if released.size else np.inf) - PERIOD
    falls = edges("clk", False)
    rises = edges("clk", True)
    falls = falls[(falls > SETTLE) & (falls < end)]
    rises = rises[(rises > SETTLE) & (rises < end)]
    if min(falls.size, rises.size) < LEAST_CLOCKS:
        raise ValueError(f"{min(falls.size, rises.size)} clocks with the integrators in reset, "
                         f"at least {LEAST_CLOCKS} needed")

    p1_fall, p1e_fall, p1_on = edges("p1", False), edges("p1e", False), edges("p1", True, on)
    p2_fall, p2e_fall, p2_on = edges("p2", False), edges("p2e", False), edges("p2", True, on)
    p2d_rise, p2d_fall, p2d_off = edges("p2d", True), edges("p2d", False), edges("p2d", False, on)
    latch_rise = edges("latch", True)
    gsp_off, gsn_off, gsv_off = switch_off("gsp", "vinp"), switch_off("gsn", "vinn"), switch_off("gsv", "vcm")
    dwa_moves = np.sort(np.concatenate([edges(f"d{i}", rising) for i in range(8) for rising in (True, False)]))

    found = {name: [] for name in ("p1e_lead_ns", "nonoverlap_12_ns", "dwa_margin_ns", "p2d_delay_ns",
                                   "latch_skew_ns", "p2e_lead_ns", "p2d_after_p2_ns", "nonoverlap_21_ns")}

    # End of phase 1: P1E, then P1 and its bootstraps, then phase 2, then the DAC drive
    for edge in falls:
        stop = edge + PERIOD / 2
        t_p1e = measure.first_after(p1e_fall, edge, stop)
        t_p1 = measure.first_after(p1_fall, edge, stop)
        off = max(measure.first_after(gsp_off, edge, stop), measure.first_after(gsn_off, edge, stop))
        t_p2d = measure.first_after(p2d_rise, edge, stop)
        found["p1e_lead_ns"].append(t_p1 - t_p1e)
        found["nonoverlap_12_ns"].append(measure.first_after(p2_on, edge, stop) - off)
        found["p2d_delay_ns"].append(t_p2d - t_p1)
        found["latch_skew_ns"].append(measure.first_after(latch_rise, edge, stop) - t_p1e)
        settled = measure.last_within(dwa_moves, edge, stop)
        if settled is not None:
            found["dwa_margin_ns"].append(t_p2d - settled)

    # End of phase 2: P2E, then P2, then the DAC drive and GSV, then phase 1
    for edge in rises:
        stop = edge + PERIOD / 2
        t_p2 = measure.first_after(p2_fall, edge, stop)
        off = max(measure.first_after(gsv_off, edge, stop), measure.first_after(p2d_off, edge, stop))
        found["p2e_lead_ns"].append(t_p2 - measure.first_after(p2e_fall, edge, stop))
        found["p2d_after_p2_ns"].append(measure.first_after(p2d_fall, edge, stop) - t_p2)
        found["nonoverlap_21_ns"].append(measure.first_after(p1_on, edge, stop) - off)

    if not found["dwa_margin_ns"]:
        raise ValueError("the DWA selection never moved, so its margin is not measured")

    # The DAC delay is a cost, so its worst is the longest; every other figure is a margin.
    return {name: (max(values) if name == "p2d_delay_ns" else min(values)) * 1e9
            for name, values in found.items()}, falls.size


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, wave = measure.read_wrdata(folder / "clk_gen.txt", NAMES)
    print(f"reading {time.size} points")
    figures, clocks = margins(time, wave)
    print(f"clocks_measured = {clocks}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
