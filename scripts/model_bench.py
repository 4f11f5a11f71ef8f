#!/usr/bin/env python3
# Modulator model from the block benches

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scripts import dsm_post, measure, quant_post  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODEL_SOURCES = [ROOT / "rtl" / "dsm_ctrl.sv", ROOT / "model" / "dsm_model.sv"]
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
MISMATCH_LIB = KIT / "libs.tech" / "ngspice" / "models" / "capacitors_mod_mismatch.lib"

SWINGS_MV = [-340, -300, -250, -170, -100, 0, 100, 170, 250, 300, 340]

# The integrating half phase is 125 ns less the non-overlap and the switch edges, about 3 ns
# at ss_cold in the clock bench.
SETTLE_NS = 122.0

# Long records: 8192 clocks with the sine on a prime bin near 23 kHz, so that the second and
# third harmonics fall in band, measured from clock 128 after a start at clock 64.
RECORD = 8192
SIGNAL_BIN = 47
SINE_START = 64
RECORD_START = 128

# Records of the transistor sine bench: bin 3 of 512 from clock 48, measured from clock 64.
SHORT_RECORD = 512
SHORT_BIN = 3
SHORT_SINE_START = 48
SHORT_RECORD_START = 64

# Comparator offset sigma, the RMS of 20 mismatch samples of the quantizer bench at ss_cold
# against its nominal run (scripts/threshold_sigma.py; README, Model), applied with the model's
# own fixed seed.
THRESHOLD_SIGMA_PCT = 2.0

LOSS_SIGMA = 0.01
LOSS_SEEDS = [1, 2, 3, 4, 5]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def parse_figures(text):
    """Figures that a deck prints as 'name = number'; a value that is not a number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"figure {match.group(1)} is not a number: {match.group(2)}") from None
        if not np.isfinite(value):
            raise ValueError(f"figure {match.group(1)} is not finite")
        figures[match.group(1)] = value
    return figures


INCLUDE = re.compile(r"(?im)^\.include\s+\$ROOT/(\S+)\s*$")


def project_text(path):
    """A project file with its own includes inlined and $ROOT set, as signoff gives its decks.

    ngspice lowercases an included file's lines, so $ROOT must be set before it reads them.
    """
    text = Path(path).read_text()
    text = INCLUDE.sub(lambda match: project_text(ROOT / match.group(1)), text)
    return text.replace("$ROOT", str(ROOT))


def deck_text(deck, header, netlist, params):
    """A bench deck behind the corner's header and netlist, with the kit cells that it needs."""
    lines = project_text(deck).splitlines()
    body = "\n".join(lines[1:])
    netlist_text = Path(netlist).read_text()
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text))
    wanted = sorted(set(re.findall(r"\b(sg13g2_\w+)\b", body)) - {name.lower() for name in defined})
    kit_cells = ""
    if wanted:
        cells = STDCELLS.read_text()
        for name in wanted:
            match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", cells)
            if not match:
                raise ValueError(f"{deck}: kit cell {name} not found")
            kit_cells += match.group(0) + "\n"
    parts = [lines[0], f".include {header}", f".include {netlist}", kit_cells]
    parts += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(parts + [body, ""])


def spiceinit():
    osdi = KIT / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi '{osdi / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def start_deck(name, deck, folder, header, netlist, params=None):
    """Start one ngspice run of a deck in its own folder."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(spiceinit())
    (work / "run.sp").write_text(deck_text(deck, header, netlist, params or {}))
    print(f"running {name} ({Path(deck).name})", flush=True)
    # Keep ngspice's notes on stderr apart, because they can land inside a printed figure.
    log = open(work / "run.log", "w")
    notes = open(work / "run.err", "w")
    return work, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=notes)


def finish_deck(work, process):
    """Wait for a run; a failed simulation or operating point is an error."""
    code = process.wait()
    text = (work / "run.log").read_text(errors="replace")
    notes = (work / "run.err").read_text(errors="replace")
    if code != 0:
        raise RuntimeError(f"{work.name}: ngspice exited with {code}")
    for pattern in (r"(?m)^Error\b.*", r"(?m)^.*[Tt]imestep too small.*", r"Transient op finished"):
        found = re.search(pattern, text + "\n" + notes)
        if found:
            raise RuntimeError(f"{work.name}: {found.group(0).strip()} (operating point or run failed)")
    return parse_figures(text)


def run_deck(name, deck, folder, header, netlist, params=None):
    return finish_deck(*start_deck(name, deck, folder, header, netlist, params))


def gain_table(figures, bench):
    gains = []
    for mv in SWINGS_MV:
        key = "gain_db" if mv == 0 else f"gain_{'m' if mv < 0 else 'p'}{abs(mv)}_db"
        if key not in figures:
            raise ValueError(f"{bench}: no figure {key}")
        gains.append(figures[key])
    return gains


def unit_capacitor(netlist):
    """Width and length (um) of array1's unit, its most common cap_cmim."""
    text = Path(netlist).read_text()
    block = re.search(r"(?ims)^\.subckt\s+array1\s.*?^\.ends", text)
    if not block:
        raise ValueError("array1 not in the netlist")
    sizes = re.findall(r"cap_cmim\s+(?:l=(\S+)\s+w=(\S+)|w=(\S+)\s+l=(\S+))", block.group(0))
    if not sizes:
        raise ValueError("array1 holds no cap_cmim")

    def micron(text):
        return float(text.rstrip("u")) if text.endswith("u") else float(text) * 1e6

    pairs = [(micron(w or w2), micron(l or l2)) for l, w, w2, l2 in sizes]
    values, counts = np.unique(np.array(pairs), axis=0, return_counts=True)
    return tuple(values[np.argmax(counts)])


def kit_area_sigma():
    """The kit's MIM mismatch coefficient, relative sigma times sqrt(area in um2)."""
    match = re.search(r"cap_carea_mm\s*=\s*'agauss\(1,\s*([0-9.eE+-]+)", MISMATCH_LIB.read_text())
    if not match:
        raise ValueError(f"{MISMATCH_LIB}: no cap_carea_mm agauss")
    return float(match.group(1))


def block_parameters(folder, header, netlist, quiet=False):
    """Simulate the blocks at this corner and derive the model's parameters."""
    folder = Path(folder)
    benches = ROOT / "benches"

    # Run one deck at a time: signoff gives each bench one core, and a second simulation beside
    # it slows every run on the machine.
    run_deck("quant", benches / "quant.sp", folder, header, netlist)
    figures = {name: run_deck(name, benches / f"{name}.sp", folder, header, netlist)
               for name in ("ota1_dc", "ota2_dc", "ota_slew", "integ1_loop", "integ2_loop", "noise",
                            "summer_gain")}
    found, _ = quant_post.thresholds(quant_post.read_tests(folder / "quant" / "quant_tests.txt"))

    width, length = unit_capacitor(netlist)
    area_sigma = kit_area_sigma()
    params = {
        "ota1_gain_db": (gain_table(figures["ota1_dc"], "ota1_dc"), "ota1_dc"),
        "ota2_gain_db": (gain_table(figures["ota2_dc"], "ota2_dc"), "ota2_dc"),
        "integ1_feedback": (figures["integ1_loop"]["crossover_mhz"] / figures["ota1_dc"]["gbw_mhz"],
                            "integ1_loop and ota1_dc"),
        "integ2_feedback": (figures["integ2_loop"]["crossover_mhz"] / figures["ota2_dc"]["gbw_mhz"],
                            "integ2_loop and ota2_dc"),
        "integ1_bw_mhz": (figures["integ1_loop"]["bw_mhz"], "integ1_loop"),
        "integ2_bw_mhz": (figures["integ2_loop"]["bw_mhz"], "integ2_loop"),
        "ota1_slew_vus": (min(abs(figures["ota_slew"]["slew_vus"]), abs(figures["ota_slew"]["slew_neg_vus"])),
                          "ota_slew"),
        "ota2_slew_vus": (min(abs(figures["ota_slew"]["slew2_vus"]), abs(figures["ota_slew"]["slew2_neg_vus"])),
                          "ota_slew"),
        "summer_weight_i1": (figures["summer_gain"]["weight_i1"], "summer_gain"),
        "summer_weight_i2": (figures["summer_gain"]["weight_i2"], "summer_gain"),
        "threshold_v": (list(found), "quant"),
        "noise_uv": (figures["noise"]["inband_uv"], "noise"),
        "unit_sigma": (area_sigma / np.sqrt(width * length), "kit mismatch and array1's unit"),
        "threshold_sigma_v": (THRESHOLD_SIGMA_PCT / 100 * measure.FULL_SCALE, "quant, 20 samples at ss_cold"),
    }
    for name, (value, bench) in params.items():
        if name.endswith("feedback") and not 0.2 < value < 0.5:
            raise ValueError(f"{name} = {value:.3f} from {bench} is not a feedback factor of this loop")
        if not quiet:
            shown = " ".join(f"{v:.5g}" for v in value) if isinstance(value, list) else f"{value:.5g}"
            if isinstance(value, list):
                print(f"{name} from {bench}: {shown}")
            else:
                print(f"{name} = {shown} from {bench}")
    return {name: value for name, (value, _) in params.items()}


def write_parameters(path, params):
    """The model's parameter task, as SystemVerilog."""
    lines = ["// Written by scripts/model_bench.py from the block benches", "task automatic load_parameters();"]
    for k, mv in enumerate(SWINGS_MV):
        lines.append(f"    ota1_swing_v[{k}] = {mv / 1000:.3f}; ota1_gain_db[{k}] = {params['ota1_gain_db'][k]:.6g};")
        lines.append(f"    ota2_swing_v[{k}] = {mv / 1000:.3f}; ota2_gain_db[{k}] = {params['ota2_gain_db'][k]:.6g};")
    for name in ("integ1_feedback", "integ2_feedback", "integ1_bw_mhz", "integ2_bw_mhz", "ota1_slew_vus",
                 "ota2_slew_vus", "summer_weight_i1", "summer_weight_i2", "noise_uv", "unit_sigma",
                 "threshold_sigma_v"):
        lines.append(f"    {name} = {params[name]:.8g};")
    lines.append(f"    settle_ns = {SETTLE_NS};")
    for k, value in enumerate(params["threshold_v"]):
        lines.append(f"    threshold_v[{k}] = {value:.8g};")
    lines.append("endtask")
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder, params):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_parameters(folder / "model_params.svh", params)
    compiled = folder / "dsm_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "dsm_model", "-o", str(compiled),
                             *map(str, MODEL_SOURCES)], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError("model compilation failed:\n" + result.stdout + result.stderr)
    return compiled


def run_model(compiled, name, clocks, **settings):
    """Run the model for a number of clocks; returns its codes and the peaks it printed."""
    codes_path = compiled.parent / f"{name}.txt"
    args = [f"+clocks={clocks}", f"+codes={codes_path}"]
    for key, value in settings.items():
        args.append(f"+{key}" if value is True else f"+{key}={value}")
    result = subprocess.run(["vvp", "-n", str(compiled), *args], capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise RuntimeError(f"model run {name} failed:\n{result.stdout}{result.stderr}")
    data = np.loadtxt(codes_path, ndmin=2)
    if data.shape != (clocks, 4):
        raise ValueError(f"model run {name}: {data.shape[0]} clocks written, {clocks} expected")
    return data[:, 0].astype(int), parse_figures(result.stdout)


def sine_sndr(compiled, name, amplitude, **settings):
    """SNDR of a long model record, Blackman-Harris window."""
    codes, peaks = run_model(compiled, name, RECORD_START + RECORD, amplitude=amplitude, signal_bin=SIGNAL_BIN,
                             record=RECORD, sine_start=SINE_START, **settings)
    levels = measure.code_level(codes[RECORD_START:])
    return measure.sndr_db(levels, SIGNAL_BIN, measure.band_bins(RECORD), window="blackmanharris"), peaks


def short_sndr(compiled, name, amplitude, **settings):
    """SNDR of a record as long as the transistor sine bench's, Hann window."""
    codes, _ = run_model(compiled, name, SHORT_RECORD_START + SHORT_RECORD, amplitude=amplitude,
                         signal_bin=SHORT_BIN, record=SHORT_RECORD, sine_start=SHORT_SINE_START, **settings)
    levels = measure.code_level(codes[SHORT_RECORD_START:])
    return measure.sndr_db(levels, SHORT_BIN, measure.band_bins(SHORT_RECORD), window="hann")


def dbfs(level_db):
    return 10 ** (level_db / 20)


def model_figures(folder, header, netlist):
    params = block_parameters(folder, header, netlist)
    compiled = compile_model(Path(folder) / "model", params)

    # binding and stretch rows
    sndr, peaks = sine_sndr(compiled, "sine_m6", dbfs(-6))
    print(f"i1_peak_mv = {peaks['i1_peak_mv']:.2f}")
    print(f"i2_peak_mv = {peaks['i2_peak_mv']:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    sndr_m2, _ = sine_sndr(compiled, "sine_m2", dbfs(-2))
    print(f"sndr_m2_db = {sndr_m2:.2f}")

    # unit-capacitor mismatch of 1 % against none, same seeds otherwise
    losses = []
    for seed in LOSS_SEEDS:
        clean, _ = sine_sndr(compiled, f"loss_{seed}_none", dbfs(-6), unit_sigma=0.0, mismatch_seed=seed,
                             noise_seed=seed)
        spread, _ = sine_sndr(compiled, f"loss_{seed}_sigma", dbfs(-6), unit_sigma=LOSS_SIGMA,
                              mismatch_seed=seed, noise_seed=seed)
        print(f"seed {seed}: {clean:.2f} dB without unit mismatch, {spread:.2f} dB with 1 % sigma")
        losses.append(clean - spread)
    print(f"sndr_loss_db = {np.mean(losses):.2f}")

    # the transistor sine bench's record, for comparison, with and without thermal noise
    print(f"sndr_short_db = {short_sndr(compiled, 'short_m6', dbfs(-6)):.2f}")
    print(f"sndr_short_noiseless_db = {short_sndr(compiled, 'short_m6_noiseless', dbfs(-6), noiseless=True):.2f}")


SWEEP_DBFS = [-60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1, 0]

# An input counts as stable while the SNDR stays within 10 dB of the peak and the first
# integrator stays inside the swing over which the OTA gain was measured.
STABLE_DROP_DB = 10.0


def sweep_figures(folder, header, netlist):
    """SNDR against input level, the peak, the dynamic range and the largest stable input."""
    params = block_parameters(folder, header, netlist)
    compiled = compile_model(Path(folder) / "model", params)
    table_mv = max(abs(mv) for mv in SWINGS_MV)
    figures, peaks = [], []
    for level in SWEEP_DBFS:
        sndr, peak = sine_sndr(compiled, f"sweep_{abs(level)}", dbfs(level))
        figures.append(sndr)
        peaks.append(peak["i1_peak_mv"])
        print(f"sndr_{'m' if level < 0 else ''}{abs(level)}_db = {sndr:.2f}")
        print(f"i1_peak_{'m' if level < 0 else ''}{abs(level)}_mv = {peak['i1_peak_mv']:.1f}")
    best, at = measure.peak_sndr(SWEEP_DBFS, figures)
    # walk up from the peak to the first level that fails
    stable = at
    for level, sndr, peak in zip(SWEEP_DBFS, figures, peaks):
        if level <= at:
            continue
        if sndr < best - STABLE_DROP_DB or peak > table_mv:
            break
        stable = level
    print(f"peak_sndr_db = {best:.2f}")
    print(f"peak_level_dbfs = {at:.1f}")
    print(f"dynamic_range_db = {measure.dynamic_range_db(SWEEP_DBFS, figures):.2f}")
    print(f"stable_dbfs = {stable:.1f}")


def agree_figures(folder, header, netlist, level):
    """Mean code of the transistor modulator and of the model at one DC level."""
    folder = Path(folder)

    # the whole modulator on transistors, then the block benches
    run_deck("agree_tran", ROOT / "benches" / "dsm_tran.sp", folder, header, netlist, {"level": level})
    params = block_parameters(folder, header, netlist)
    codes, ready, _, _, _ = dsm_post.tran_record(folder / "agree_tran" / "dsm_tran.txt")
    tran_ready = measure.first_high(ready)
    if tran_ready == 0:
        raise RuntimeError("agree_tran: READY never rose")

    # the model with READY on the same clock
    compiled = compile_model(folder / "model", params)
    clocks = codes.size
    # BIAS_OK rises after PD has fallen, as on the chip, so the probe starts it on clock 1
    probe_clock = 1
    run_model(compiled, "agree_probe", clocks, level=level, bias_clock=probe_clock)
    probe = np.loadtxt(compiled.parent / "agree_probe.txt", ndmin=2)
    bias_clock = tran_ready - (measure.first_high(probe[:, 1] > 0.5) - probe_clock)
    if bias_clock < probe_clock:
        raise RuntimeError(f"READY on clock {tran_ready} comes before the model can raise it")
    model_codes, _ = run_model(compiled, "agree_model", clocks, level=level, bias_clock=bias_clock)

    tran_levels = measure.code_level(codes)
    model_levels = measure.code_level(model_codes)
    print(f"ready_clock = {tran_ready}")
    print(f"model_bias_clock = {bias_clock}")
    print(f"tran_mean = {measure.window_mean(tran_levels, measure.SETTLED_START, measure.SETTLED_CLOCKS):.5f}")
    print(f"model_mean = {measure.window_mean(model_levels, measure.SETTLED_START, measure.SETTLED_CLOCKS):.5f}")
    print(f"mean_diff_pct = {measure.mean_difference_pct(model_levels, tran_levels):.4f}")


def main():
    parser = argparse.ArgumentParser(description="run the modulator model from the block benches")
    parser.add_argument("mode", choices=["model", "agree", "sweep"])
    args = parser.parse_args()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.exit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if args.mode == "model":
        model_figures(folder, header, netlist)
    elif args.mode == "sweep":
        sweep_figures(folder, header, netlist)
    else:
        level = os.environ.get("SIGNOFF_LEVEL")
        if level is None:
            sys.exit("SIGNOFF_LEVEL must be set for the agreement run")
        agree_figures(folder, header, netlist, float(level))


if __name__ == "__main__":
    main()
