# Tests of the crossings table: reading the kept runs and writing the table

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import crossings  # noqa: E402

LIMITS = {"ota1_gain": (50, None, "dB"), "dac_drift": (-0.5, 0.5, "% FS")}


def keep_run(out, bench, corner, values, log_lines):
    """Write a kept run: its log and, where given, its values.csv."""
    (out / bench).mkdir(parents=True, exist_ok=True)
    (out / bench / f"{corner}.log").write_text("\n".join(log_lines) + "\nexit 0\n")
    if values is not None:
        spec = out / bench / corner / "spec"
        spec.mkdir(parents=True)
        rows = ["row,where,value,unit,netlist"] + [f"{r},{w},{v},{u},schematic" for r, w, v, u in values]
        (spec / "values.csv").write_text("\n".join(rows) + "\n")


@pytest.fixture
def out(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    monkeypatch.setattr(crossings, "read_limits", lambda: LIMITS)
    return tmp_path


def test_bounds_read_as_written():
    assert crossings.bound_text(50, None) == ">= 50"
    assert crossings.bound_text(None, 2) == "<= 2"
    assert crossings.bound_text(-0.5, 0.5) == "-0.5 to 0.5"
    assert crossings.bound_text(None, None) == ""


def test_judged_rows_carry_their_miss(out):
    keep_run(out, "dac_drift", "ss_cold",
             [("dac_drift", "ss_cold code=0", "-0.5812", "% FS"), ("dac_drift", "ss_cold code=7", "-0.1845", "% FS")],
             ["row dac_drift, missed on the schematic: -0.5812 % FS at ss_cold code=0"])
    rows = crossings.collect("dac_drift", "ss_cold", [])
    assert [row[3] for row in rows] == ["-0.5812", "-0.1845"]
    assert all("missed" in row[6] for row in rows)


def test_a_met_row_carries_no_miss(out):
    keep_run(out, "ota1_dc", "tt", [("ota1_gain", "tt", "58.5", "dB")],
             ["row ota1_gain, met on the schematic: 58.5 dB (at least 50) at tt"])
    assert crossings.collect("ota1_dc", "tt", []) == [("ota1_dc", "tt", "ota1_gain", "58.5", "dB", "tt", "")]


def test_a_run_never_made_reads_not_run(out):
    assert crossings.collect("ota1_dc", "tt", [])[0][3] == "not run"


def test_a_run_with_no_judged_row_fails(out):
    keep_run(out, "ota1_dc", "tt", None, ["Error: ngspice stopped"])
    assert crossings.collect("ota1_dc", "tt", [])[0][3] == "failed"


def test_printed_figures_are_taken_from_the_summary(out):
    keep_run(out, "quant", "tt", None, ["quant tt: delay_ns=2.618, th_error_pct=1.12"])
    rows = crossings.collect("quant", "tt", ["th_error_pct", "delay_ns"])
    assert [(row[2], row[3]) for row in rows] == [("th_error_pct", "1.12"), ("delay_ns", "2.618")]


def test_a_figure_not_printed_fails(out):
    keep_run(out, "quant", "tt", None, ["quant tt: delay_ns=2.618"])
    rows = crossings.collect("quant", "tt", ["th_error_pct"])
    assert rows[0][3] == "failed"


def test_a_missing_summary_line_fails(out):
    keep_run(out, "quant", "tt", None, ["quant ss_cold: th_error_pct=1.12"])
    assert crossings.collect("quant", "tt", ["th_error_pct"])[0][3] == "failed"


@pytest.mark.parametrize("order", [(-0.58, -0.18), (-0.18, -0.58)])
def test_table_stars_the_value_outside_in_either_order(out, order):
    rows = [("dac_drift", "ss_cold", "dac_drift", str(value), "% FS", "ss_cold", "") for value in order]
    crossings.write_table(rows, out / "table.rst")
    text = (out / "table.rst").read_text()
    cell = ", ".join(f"{value:.4g}" + (" *" if value < -0.5 else "") for value in order)
    assert f"     - {cell}\n" in text
    assert "     - -0.5 to 0.5 % FS\n" in text


def test_table_stars_a_low_value_against_a_minimum(out):
    rows = [("ota1_dc", "ss_cold", "ota1_gain", "49.9", "dB", "ss_cold", ""),
            ("ota1_dc", "ff_hot_low", "ota1_gain", "57.4", "dB", "ff_hot_low", "")]
    crossings.write_table(rows, out / "table.rst")
    text = (out / "table.rst").read_text()
    assert "     - 49.9 *\n" in text
    assert "     - 57.4\n" in text


def test_table_marks_a_failed_run(out):
    rows = [("ota1_dc", "ss_cold", "run", "failed", "", "no row judged", "failed")]
    crossings.write_table(rows, out / "table.rst")
    assert "     - failed *\n" in (out / "table.rst").read_text()

