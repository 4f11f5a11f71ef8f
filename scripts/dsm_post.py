#!/usr/bin/env python3
# Modulator bench figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import measure  # noqa: E402

PERIOD = 250e-9
POWER_UP = 1e-6
FIRST_EDGE = POWER_UP + 125e-9
SOURCES = ["vdd", "refp0", "refn0", "cm0"]
CLOCKS = measure.SETTLED_START + measure.SETTLED_CLOCKS

# Sine record
SINE_START = 64
SINE_CLOCKS = 512
SINE_BIN = 3

# After a slow supply ramp the 32 clocks from READY are held against the next 100.
FIRST_EDGE_RAMP = 125e-9
RAMP_VALID = 32
RAMP_SETTLED = 100


def tran_record(path):
    """Codes and READY of each clock of a dsm_tran record, with its waves."""
    names = ["code0", "code1", "code2", "ready", "level", "vdd", "i_vdd",
             "refp0", "i_refp0", "refn0", "i_refn0", "cm0", "i_cm0"]
    time, wave = measure.read_wrdata(path, names)
    vdd = float(np.median(wave["vdd"]))
    level = float(np.median(wave["level"]))
    print(f"reading {time.size} points, level {level:+.3f} FS, VDD {vdd:.3f} V")

    # sample codes after each rising clock edge
    codes = measure.sample_codes(time, [wave["code0"], wave["code1"], wave["code2"]],
                                 FIRST_EDGE, PERIOD, CLOCKS, vdd)
    ready = np.interp(FIRST_EDGE + PERIOD * np.arange(CLOCKS) + PERIOD / 2, time, wave["ready"]) > vdd / 2
    return codes, ready, level, time, wave


def tran(folder):
    codes, ready, level, time, wave = tran_record(folder / "dsm_tran.txt")
    levels = measure.code_level(codes)
    print(f"ready_clock = {measure.first_high(ready)}")
    print(f"mean_code = {measure.window_mean(codes, measure.SETTLED_START, measure.SETTLED_CLOCKS):.4f}")
    print(f"startup_error_pct = {measure.startup_error_pct(levels):.4f}")
    print(f"mean_error_pct = {measure.mean_error_pct(levels, level):.4f}")

    # average power of the supply and the references from PD falling
    run = time >= POWER_UP
    volts = [wave[name][run] for name in SOURCES]
    amps = [wave["i_" + name][run] for name in SOURCES]
    print(f"power_uw = {measure.average_power_uw(time[run], volts, amps):.2f}")


def sine(folder):
    names = ["code0", "code1", "code2", "vdd"]
    time, wave = measure.read_wrdata(folder / "dsm_sine.txt", names)
    vdd = float(np.median(wave["vdd"]))
    print(f"reading {time.size} points, VDD {vdd:.3f} V")
    codes = measure.sample_codes(time, [wave["code0"], wave["code1"], wave["code2"]],
                                 FIRST_EDGE + SINE_START * PERIOD, PERIOD, SINE_CLOCKS, vdd)
    levels = measure.code_level(codes)
    np.savetxt(folder / "dsm_sine_codes.txt", codes, fmt="%d")
    sndr = measure.sndr_db(levels, SINE_BIN, measure.band_bins(SINE_CLOCKS), window="hann")
    print(f"sndr_db = {sndr:.2f}")


def ramp(folder):
    names = ["code0", "code1", "code2", "ready", "level", "vdd"]
    time, wave = measure.read_wrdata(folder / "dsm_ramp.txt", names)
    vdd = float(wave["vdd"][-1])
    level = float(np.median(wave["level"]))
    print(f"reading {time.size} points, level {level:+.3f} FS, VDD {vdd:.3f} V")

    # count clocks from the edge that raised READY
    rises = measure.crossings(time, wave["ready"], vdd / 2, rising=True)
    if rises.size != 1:
        raise ValueError(f"READY rises {rises.size} times, once expected")
    supply_up = measure.first_after(measure.crossings(time, wave["vdd"], 0.9 * vdd, rising=True), 0.0)
    print(f"ready_after_supply_us = {(rises[0] - supply_up) * 1e6:.3f}")
    first_edge = FIRST_EDGE_RAMP + PERIOD * np.floor((rises[0] - FIRST_EDGE_RAMP) / PERIOD)
    clocks = RAMP_VALID + RAMP_SETTLED
    codes = measure.sample_codes(time, [wave["code0"], wave["code1"], wave["code2"]],
                                 first_edge, PERIOD, clocks, vdd)
    levels = measure.code_level(codes)
    error = measure.startup_error_pct(levels, 0, RAMP_VALID, RAMP_VALID, RAMP_SETTLED)
    print(f"ready_startup_error_pct = {error:.4f}")
    print(f"mean_error_pct = {measure.mean_error_pct(levels, level, RAMP_VALID, RAMP_SETTLED):.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("tran", "sine", "ramp"):
        sys.exit("usage: dsm_post.py tran|sine|ramp")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    {"tran": tran, "sine": sine, "ramp": ramp}[sys.argv[1]](folder)
