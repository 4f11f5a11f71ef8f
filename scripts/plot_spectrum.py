#!/usr/bin/env python3
# Output spectrum plot
#
# Generates doc/sine_spectrum.png from the codes that `make sine` saves
# (dsm_sine_codes.txt in the bench's run folder).

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import measure  # noqa: E402

WINDOW_NAMES = {"hann": "Hann", "blackmanharris": "Blackman-Harris"}


def spectrum_dbfs(levels, window="hann"):
    """Power of each bin of a coherent record against a full-scale sine, windowed."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 16:
        raise ValueError("record too short for a spectrum")
    taps = measure.window(window, levels.size)

    # divide by the coherent gain so a full-scale sine on a bin reads 0 dBFS
    amplitude = np.abs(np.fft.rfft((levels - levels.mean()) * taps)) * 2.0 / taps.sum()
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.maximum(amplitude, 1e-12))


def main():
    parser = argparse.ArgumentParser(description="plot the modulator's output spectrum")
    parser.add_argument("codes", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="Output spectrum")
    parser.add_argument("--window", choices=sorted(WINDOW_NAMES), default="hann")
    args = parser.parse_args()

    # read the codes and their levels
    codes = np.loadtxt(args.codes, dtype=int, ndmin=1)
    levels = measure.code_level(codes)
    power = spectrum_dbfs(levels, args.window)
    freq = np.arange(power.size) * measure.CLOCK_HZ / levels.size
    band = measure.band_bins(levels.size)
    signal_bin = int(np.argmax(power[1:band + 1])) + 1
    sndr = measure.sndr_db(levels, signal_bin, band, window=args.window)
    label = WINDOW_NAMES[args.window]
    print(f"plotting {levels.size} codes, {label} window, signal in bin {signal_bin}, SNDR {sndr:.2f} dB")

    # draw the spectrum with the band edge
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(freq[1:] / 1e3, power[1:], linewidth=0.8)
    axes.axvline(measure.BAND_HZ / 1e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"{args.title}, {label} window, SNDR {sndr:.1f} dB in "
                   f"{measure.BAND_HZ / 1e3:.0f} kHz", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    plt.close(figure)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
