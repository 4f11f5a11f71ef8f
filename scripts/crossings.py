#!/usr/bin/env python3
# Block benches at the crossings
#
# Runs each block's shortest bench at the corners that the specification's ranges allow beyond
# the three of the sign-off (process against supply and temperature, passives against
# transistors), and writes the rows that they judge to build/crossings/crossings.csv.
# Outside CI: `make crossings`.

import argparse
import csv
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossings"

# name, process, supply, temperature, resistors, capacitors
CROSSINGS = [
    ("ss_cold", "ss", 1.08, -20, "wcs", "wcs"),
    ("ss_hot_low", "ss", 1.08, 85, "wcs", "wcs"),
    ("ff_hot_low", "ff", 1.08, 85, "bcs", "bcs"),
    ("ff_cold_high", "ff", 1.32, -20, "bcs", "bcs"),
    ("fs_cold_low", "fs", 1.08, -20, None, None),
    ("fs_hot_high", "fs", 1.32, 85, None, None),
    ("sf_cold_low", "sf", 1.08, -20, None, None),
    ("sf_hot_high", "sf", 1.32, 85, None, None),
    ("ss_cold_rc_bcs", "ss", 1.08, -20, "bcs", "bcs"),
    ("ff_hot_rc_wcs", "ff", 1.32, 85, "wcs", "wcs"),
]

# block, its shortest bench, printed figures to take where no row judges the bench
BENCHES = [
    ("ota1", "ota1_dc", []),
    ("array1 and ota1", "integ1_loop", []),
    ("array2 and ota2", "integ2_loop", []),
    ("bias", "bias_start", []),
    ("summer, comparator, ladder", "quant", []),
    ("clkgen and bootstraps", "clk_gen", []),
    ("dacdrive", "dac_drift", []),
    ("whole modulator in power-down", "dsm_pd", []),
]


def write_config(path, base):
    """Append the crossing corners to a copy of the configuration."""
    text = base.read_text()
    for name, process, vdd, temp, res, cap in CROSSINGS:
        if name == "ss_cold":
            continue
        text += f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
        if res:
            text += f'res = "{res}"\ncap = "{cap}"\nhbt = "{res}"\n'
    path.write_text(text)


def run_one(config, bench, corner, figures):
    """Run one bench at one corner in its own folder, keep its log and return its rows.

    Rows with mismatch samples are left out (--samples 0): the crossings vary corners only.
    """
    folder = OUT / bench / corner
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / bench).mkdir(parents=True, exist_ok=True)
    (OUT / bench / f"{corner}.log").write_text(result.stdout + result.stderr + f"exit {result.returncode}\n")
    return collect(bench, corner, figures)


def printed_figures(lines, bench, corner, names):
    """Take named figures from the bench's summary line, where no row judges them."""
    summary = [line for line in lines if line.startswith(f"{bench} {corner}:")]
    if len(summary) != 1:
        return [(bench, corner, "run", "failed", "", "no summary line", "failed")]
    pairs = dict(item.strip().split("=", 1) for item in summary[0].split(":", 1)[1].split(", ") if "=" in item)
    rows = []
    for name in names:
        if name not in pairs:
            rows.append((bench, corner, name, "failed", "", "not printed", "failed"))
        else:
            rows.append((bench, corner, name, pairs[name], "", corner, ""))
    return rows


def collect(bench, corner, figures):
    """Read the judged rows of one run, or its printed figures where no row judges it."""
    log = OUT / bench / f"{corner}.log"
    if not log.exists():
        return [(bench, corner, "run", "not run", "", "no log", "")]
    lines = log.read_text().splitlines()
    values = OUT / bench / corner / "spec" / "values.csv"
    rows = []
    if values.exists():
        with values.open() as handle:
            for row in csv.DictReader(handle):
                rows.append((bench, corner, row["row"], row["value"], row["unit"], row["where"]))
    if not rows and figures:
        return printed_figures(lines, bench, corner, figures)
    if not rows:
        return [(bench, corner, "run", "failed", "", "no row judged", "failed")]
    judged = []
    for row in rows:
        missed = [line for line in lines if line.startswith(f"row {row[2]},") and "missed" in line]
        judged.append(row + ("; ".join(missed),))
    return judged


def read_limits():
    """Return each row's bounds and unit from the sign-off configuration and its locked limits."""
    limits = {}
    for path in (ROOT / "signoff" / "dsm.limits.toml", ROOT / "signoff" / "dsm.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            limits[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""))
    return limits


def bound_text(low, high):
    """Write a row's bounds as they read in the table."""
    if low is not None and high is not None:
        return f"{low} to {high}"
    if low is not None:
        return f">= {low}"
    if high is not None:
        return f"<= {high}"
    return ""


def write_table(rows, path):
    """Write the judged rows as an RST table, one column a crossing; a missed value is starred."""
    limits = read_limits()
    corners = [name for name, *_ in CROSSINGS]
    order = []
    cells = {}
    for bench, corner, row, value, unit, where, missed in rows:
        key = (bench, row)
        if key not in order:
            order.append(key)
        low, high, _ = limits.get(row, (None, None, ""))
        if value in ("failed", "not run"):
            text = value + (" *" if value == "failed" else "")
        else:
            text = f"{float(value):.4g}"
            outside = (low is not None and float(value) < low) or (high is not None and float(value) > high)
            if outside or (missed and low is None and high is None):
                text += " *"
        previous = cells.get((key, corner))
        cells[(key, corner)] = text if previous is None else f"{previous}, {text}"
    header = ["Bench", "Row", "Limit"] + corners
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for index, entry in enumerate(header):
        lines.append(("   * - " if index == 0 else "     - ") + entry)
    for bench, row in order:
        low, high, unit = limits.get(row, (None, None, ""))
        entries = [bench, row, f"{bound_text(low, high)} {unit}".strip()]
        entries += [cells.get(((bench, row), corner), "") for corner in corners]
        for index, entry in enumerate(entries):
            lines.append(("   * - " if index == 0 else "     - ") + entry)
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="run the block benches at the crossings")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--table", action="store_true", help="only rewrite the table from the kept runs")
    args = parser.parse_args()

    benches = [entry for entry in BENCHES if not args.bench or entry[1] in args.bench]
    jobs = [(bench, name, figures) for _, bench, figures in benches for name, *_ in CROSSINGS]
    if args.table:
        rows = [row for job in jobs for row in collect(*job)]
        write_table(rows, OUT / "crossings.rst")
        print(f"wrote {OUT / 'crossings.rst'} from {len(rows)} rows")
        return 0

    OUT.mkdir(parents=True, exist_ok=True)
    config = OUT / "dsm_cross.toml"
    write_config(config, ROOT / "signoff" / "dsm.toml")
    print(f"running {len(jobs)} bench runs, {args.jobs} at once")

    results = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for rows in pool.map(lambda job: run_one(config, *job), jobs):
            for row in rows:
                print(f"{row[0]:12s} {row[1]:15s} {row[2]:24s} {row[3]} {row[4]}")
            results.extend(rows)

    # write the table
    with (OUT / "crossings.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "row", "value", "unit", "where", "missed"])
        writer.writerows(results)
    write_table(results, OUT / "crossings.rst")
    failed = [r for r in results if r[3] == "failed" or r[6]]
    print(f"{len(results)} rows, {len(failed)} missed or failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
