# Drift measurement tests

import numpy as np
import pytest

from scripts import drift_post

PERIOD = 250e-9
VDD = 1.2


def record(slope1, slope2, clocks=16, release_edge=6, step=0.5e-9):
    """A clock, an RSTI release after one edge and integrators that move in phase 2 only."""
    time = np.arange(0.0, 125e-9 + clocks * PERIOD + 2e-9, step)
    phase = np.mod(time - 125e-9, PERIOD)
    clk = np.where((time >= 125e-9) & (phase < PERIOD / 2), VDD, 0.0)
    release = 125e-9 + release_edge * PERIOD + 1e-9
    rsti = np.where((time > 20e-9) & (time < release), VDD, 0.0)

    # count completed phases 2 after the release, and ramp within each
    after = np.clip(time - release + 1e-9, 0.0, None)
    held = np.floor(after / PERIOD) + np.clip(np.mod(after, PERIOD) / (PERIOD / 2) - 1.0, 0.0, 1.0)
    names = {"vdd": np.full(time.size, VDD), "clk": clk, "rsti": rsti,
             "bias_ok": np.full(time.size, VDD),
             "i1p": 0.5 * slope1 * held, "i1n": -0.5 * slope1 * held,
             "i2p": 0.5 * slope2 * held + 0.01, "i2n": -0.5 * slope2 * held + 0.01}
    return time, names


def write(path, time, names):
    columns = []
    for name in drift_post.NAMES:
        columns += [time, names[name]]
    np.savetxt(path, np.column_stack(columns))


def test_known_slopes_and_signs(tmp_path, monkeypatch, capsys):
    # 3 mV and -1.2 mV a clock are 0.5 % and -0.2 % of 0.6 V
    print("fitting a synthetic record with known slopes")
    time, names = record(0.003, -0.0012)
    write(tmp_path / "dac_drift.txt", time, names)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    drift_post.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["drift1_pct"]) == pytest.approx(0.5, abs=1e-3)
    assert float(figures["drift2_pct"]) == pytest.approx(-0.2, abs=1e-3)


def test_samples_follow_the_release():
    time, names = record(0.003, 0.0)
    release, instants = drift_post.phase2_ends(time, names["clk"], names["rsti"], VDD)
    assert release == pytest.approx(125e-9 + 6 * PERIOD + 1e-9, abs=1e-9)
    assert instants.size == drift_post.CLOCKS + 1
    assert instants[0] == pytest.approx(125e-9 + 7 * PERIOD - drift_post.LEAD, abs=1e-9)
    assert np.diff(instants) == pytest.approx(PERIOD, abs=1e-9)


def test_fit_known_answer():
    assert drift_post.drift_pct(0.006 * np.arange(9) + 0.02) == pytest.approx(1.0)
    assert drift_post.drift_pct(-0.0006 * np.arange(9)) == pytest.approx(-0.1)


def test_short_record_fails():
    time, names = record(0.003, 0.0, clocks=12)
    with pytest.raises(ValueError):
        drift_post.phase2_ends(time, names["clk"], names["rsti"], VDD)


def test_missing_release_fails():
    time, names = record(0.003, 0.0)
    with pytest.raises(ValueError):
        drift_post.phase2_ends(time, names["clk"], np.full(time.size, VDD), VDD)


def test_non_finite_samples_fail():
    with pytest.raises(ValueError):
        drift_post.drift_pct([0.0, 0.001, np.nan, 0.003])


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        drift_post.main()


def test_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "dac_drift.txt").write_text("1e-9 0.0 2e-9\nsimulation interrupted\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        drift_post.main()


def test_cut_record_fails(tmp_path, monkeypatch, capsys):
    # a run that stopped early leaves too few clocks, and no figure may be printed
    time, names = record(0.003, 0.0)
    keep = time < 125e-9 + 12 * PERIOD
    write(tmp_path / "dac_drift.txt", time[keep], {name: wave[keep] for name, wave in names.items()})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        drift_post.main()
    assert "drift1_pct" not in capsys.readouterr().out
