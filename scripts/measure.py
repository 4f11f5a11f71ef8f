# Modulator output measurements

import numpy as np
from scipy.signal import get_window

LEVELS = 8
FULL_SCALE = 0.6  # differential full scale, V
CLOCK_HZ = 4e6
BAND_HZ = 100e3
VALID_START = 64
SETTLED_START = 96
SETTLED_CLOCKS = 200


def code_level(codes):
    """Map codes 0..7 to their levels in units of full scale."""
    codes = np.asarray(codes)
    if codes.size and (codes.min() < 0 or codes.max() > LEVELS - 1):
        raise ValueError("code outside 0..7")
    return (2.0 * codes - (LEVELS - 1)) / (LEVELS - 1)


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors on one time scale."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise ValueError(f"{path}: expected {2 * len(names)} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: the record holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def sample_codes(time, bits, first_edge, period, count, vdd):
    """Sample a registered 3-bit code half a period after each rising clock edge."""
    instants = first_edge + period * np.arange(count) + period / 2
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise ValueError("the record does not cover the requested clocks")
    codes = np.zeros(count, dtype=int)
    for weight, wave in enumerate(bits):
        codes += (np.interp(instants, time, wave) > vdd / 2).astype(int) << weight
    return codes


def window_mean(values, start, count):
    values = np.asarray(values, dtype=float)
    if start < 0 or count <= 0 or start + count > values.size:
        raise ValueError(f"window {start}..{start + count} outside {values.size} samples")
    return float(values[start:start + count].mean())


def first_high(flags):
    """Number of the first clock, counted from 1, at which a flag is high; 0 if it never is."""
    flags = np.asarray(flags, dtype=bool)
    if flags.ndim != 1 or flags.size == 0:
        raise ValueError("no flags to read")
    return int(np.argmax(flags)) + 1 if flags.any() else 0


def mean_difference_pct(levels, other, start=SETTLED_START, count=SETTLED_CLOCKS):
    """Difference of two records' means over the same clocks, in % of full scale."""
    return abs(window_mean(levels, start, count) - window_mean(other, start, count)) * 100.0


def mean_error_pct(levels, ideal, start=SETTLED_START, count=SETTLED_CLOCKS):
    """Mean over count clocks against the ideal level, in % of full scale."""
    return abs(window_mean(levels, start, count) - ideal) * 100.0


def startup_error_pct(levels, start=VALID_START, count=32, settled_start=SETTLED_START,
                      settled_count=SETTLED_CLOCKS):
    """Mean of the first valid window against the settled mean, in % of full scale.

    The settled window starts where the early one ends, so the early error is not diluted.
    """
    if settled_start < start + count:
        raise ValueError("the settled window overlaps the early one")
    early = window_mean(levels, start, count)
    settled = window_mean(levels, settled_start, settled_count)
    return abs(early - settled) * 100.0


def average_power_uw(time, volts, amps):
    """Average power of each source (V times I into the circuit), summed as magnitudes."""
    span = time[-1] - time[0]
    if span <= 0:
        raise ValueError("empty time span")
    total = 0.0
    for v, i in zip(volts, amps):
        total += abs(np.trapezoid(v * i, time) / span)
    return total * 1e6


def band_bins(count):
    """Number of whole DFT bins of a count-clock record that lie in the signal band."""
    if count < 1:
        raise ValueError("empty record")
    return int(np.floor(count * BAND_HZ / CLOCK_HZ))


# Half-width in bins of the lobe of a sine on an exact bin
LOBE_HALF_WIDTH = {"hann": 1, "blackmanharris": 3}


def window(name, count):
    """Periodic (DFT-even) window, so a sine on an exact bin fills 2 * half-width + 1 bins."""
    if name not in LOBE_HALF_WIDTH:
        raise ValueError(f"unknown window {name!r}, expected one of {sorted(LOBE_HALF_WIDTH)}")
    if count < 1:
        raise ValueError("empty window")
    return get_window(name, count, fftbins=True)


# The argument of sndr_db hides the function of the same name.
window_of = window


def sndr_db(levels, signal_bin, band_bins, window="hann"):
    """SNDR of a coherent sine record, windowed, with the noise scaled to the whole band.

    Harmonics count as noise. The window's DC bins and the signal's lobe are left out of
    the noise, and the remaining in-band bins stand for the whole band.
    """
    half = LOBE_HALF_WIDTH.get(window)
    if half is None:
        raise ValueError(f"unknown window {window!r}")
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or not np.all(np.isfinite(levels)):
        raise ValueError("the record is not a finite series")
    if band_bins >= levels.size // 2:
        raise ValueError(f"band of {band_bins} bins reaches half the record of {levels.size}")
    if signal_bin - half <= half or signal_bin + half > band_bins:
        raise ValueError(f"signal lobe {signal_bin - half}..{signal_bin + half} touches the DC bins "
                         f"0..{half} or leaves the band 1..{band_bins}")
    noise_bins = [b for b in range(half + 1, band_bins + 1) if abs(b - signal_bin) > half]
    if len(noise_bins) < 4:
        raise ValueError(f"only {len(noise_bins)} noise bins in the band")

    # remove the mean, then window
    shaped = (levels - levels.mean()) * window_of(window, levels.size)
    power = np.abs(np.fft.rfft(shaped)) ** 2

    # scale the noise bins to the whole band
    signal = power[signal_bin - half:signal_bin + half + 1].sum()
    noise = power[noise_bins].sum() * band_bins / len(noise_bins)
    if not (signal > 0 and noise > 0):
        raise ValueError("no signal or no noise in band")
    return float(10 * np.log10(signal / noise))


def dynamic_range_db(levels_db, sndr_db, below_db=-20.0):
    """Dynamic range from the slope-one part of an SNDR sweep.

    Below the peak the SNDR follows the input level dB for dB, so each point below below_db
    gives the level at which the SNDR would reach 0 dB. The range is the mean of those.
    """
    levels_db = np.asarray(levels_db, dtype=float)
    sndr_db = np.asarray(sndr_db, dtype=float)
    if levels_db.shape != sndr_db.shape or levels_db.ndim != 1:
        raise ValueError("levels and SNDR figures differ in number")
    if not (np.all(np.isfinite(levels_db)) and np.all(np.isfinite(sndr_db))):
        raise ValueError("a level or SNDR figure is not finite")
    low = levels_db <= below_db
    if np.count_nonzero(low) < 3:
        raise ValueError(f"fewer than three levels at or below {below_db} dBFS")
    return float(np.mean(sndr_db[low] - levels_db[low]))


def peak_sndr(levels_db, sndr_db):
    """Highest SNDR of a sweep and the input level that gave it."""
    levels_db = np.asarray(levels_db, dtype=float)
    sndr_db = np.asarray(sndr_db, dtype=float)
    if levels_db.shape != sndr_db.shape or levels_db.size == 0:
        raise ValueError("levels and SNDR figures differ in number")
    best = int(np.argmax(sndr_db))
    return float(sndr_db[best]), float(levels_db[best])


def crossings(time, wave, level, rising):
    """Times at which a wave crosses a level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float) - level
    if time.size != wave.size or time.size < 2:
        raise ValueError("time and wave differ in length or are too short")
    if not np.all(np.isfinite(wave)):
        raise ValueError("wave holds a value that is not finite")
    before, after = wave[:-1], wave[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_after(times, start, stop=np.inf):
    """First of the times in [start, stop); a missing event is an error."""
    times = np.asarray(times)
    found = times[(times >= start) & (times < stop)]
    if found.size == 0:
        raise ValueError(f"no event between {start:.4g} and {stop:.4g} s")
    return float(found[0])


def last_within(times, start, stop):
    """Last of the times in [start, stop), or None where there is none."""
    times = np.asarray(times)
    found = times[(times >= start) & (times < stop)]
    return float(found[-1]) if found.size else None
