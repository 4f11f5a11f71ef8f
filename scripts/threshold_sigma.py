#!/usr/bin/env python3
# Comparator offset sigma from quantizer mismatch samples

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import measure, quant_post  # noqa: E402


def offset_sigma_pct(nominal, samples):
    """RMS of every sample's threshold against the nominal run's, in % of full scale.

    The nominal run has no mismatch, so the deviations are taken about it, not about their mean.
    """
    nominal = np.asarray(nominal, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != nominal.size or samples.shape[0] < 2:
        raise ValueError(f"expected two or more samples of {nominal.size} thresholds")
    if not (np.all(np.isfinite(nominal)) and np.all(np.isfinite(samples))):
        raise ValueError("a threshold is not finite")
    deviation = (samples - nominal) / measure.FULL_SCALE * 100
    return float(np.sqrt(np.mean(deviation ** 2))), deviation


def sample_folders(folder, corner):
    """The nominal run and the numbered samples that signoff sim left for the quantizer bench."""
    base = Path(folder) / "spec" / "quant"
    nominal = base / corner
    samples = sorted(base.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not nominal.is_dir():
        raise FileNotFoundError(f"{nominal}: no nominal run")
    return nominal, samples


def main():
    parser = argparse.ArgumentParser(description="comparator offset sigma from quantizer mismatch samples")
    parser.add_argument("folder", help="the --out folder of signoff sim ... quant --samples N")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--samples", type=int, required=True, help="samples that the run must hold")
    args = parser.parse_args()

    nominal_folder, sample_paths = sample_folders(args.folder, args.corner)
    if len(sample_paths) != args.samples:
        sys.exit(f"{len(sample_paths)} sample folders found, {args.samples} expected")
    print(f"reading the nominal run and {len(sample_paths)} samples at {args.corner}")
    nominal, _ = quant_post.thresholds(quant_post.read_tests(nominal_folder / "quant_tests.txt"))
    found = [quant_post.thresholds(quant_post.read_tests(path / "quant_tests.txt"))[0] for path in sample_paths]
    sigma, deviation = offset_sigma_pct(nominal, found)

    for k in range(deviation.shape[1]):
        print(f"comparator {k}: mean {deviation[:, k].mean():+.3f} % FS, "
              f"rms {np.sqrt(np.mean(deviation[:, k] ** 2)):.3f} % FS")
    print(f"worst sample error against the nominal: {np.abs(deviation).max():.3f} % FS")
    print(f"offset_sigma_pct = {sigma:.4f}")


if __name__ == "__main__":
    main()
