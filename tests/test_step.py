# Step settling measurement tests

import numpy as np
import pytest

from scripts import step_post

PERIOD = 250e-9
VDD = 1.08
START = 1000e-9
CM = 0.25
GAP = 2e-9


def record(step, tau, rate_p=None, rate_n=None, dt=0.1e-9):
    """Reset release, then one phase 2 in which each side settles by tau or ramps at a rate."""
    time = np.arange(0.0, START + 1.5 * PERIOD + 2e-9, dt)
    phase = np.mod(time, PERIOD)
    p2 = np.where(phase < PERIOD / 2, VDD, 0.0)
    p1 = np.where((phase >= PERIOD / 2 + GAP) & (phase < PERIOD - GAP), VDD, 0.0)
    rsti = np.where(time < START - 100e-9, VDD, 0.0)

    # the output moves from the first phase 2 after the release on
    elapsed = np.clip(time - START, 0.0, None)
    shares = []
    for rate in (rate_p, rate_n):
        if rate is None:
            shares.append(1.0 - np.exp(-elapsed / tau))
        else:
            shares.append(np.clip(elapsed * rate / abs(step / 2), 0.0, 1.0))
    names = {"vdd": np.full(time.size, VDD), "clk": np.zeros(time.size), "rsti": rsti, "p1": p1, "p2": p2,
             "i1p": CM + step / 2 * shares[0], "i1n": CM - step / 2 * shares[1]}
    return time, names


def write(path, time, names):
    columns = []
    for name in step_post.NAMES:
        columns += [time, names[name]]
    np.savetxt(path, np.column_stack(columns))


def run(tmp_path, monkeypatch, capsys, time, names):
    write(tmp_path / "integ1_step.txt", time, names)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    step_post.main()
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line
}


def test_exponential_settling_known_error(tmp_path, monkeypatch, capsys):
    # 20 ns time constant: read 1 ns before the 125 ns phase ends, final 1 ns before phase 1 ends
    print("settling a 0.3 V step with a 20 ns time constant")
    time, names = record(0.3, 20e-9)
    figures = run(tmp_path, monkeypatch, capsys, time, names)
    end = np.exp(-124e-9 / 20e-9)
    final = np.exp(-(PERIOD - GAP - 1e-9) / 20e-9)
    expected = (end - final) / (1.0 - final) * 100.0
    assert figures["settle_error_pct"] == pytest.approx(expected, rel=0.02)
    assert 0.1 < figures["settle_error_pct"] < 0.3


def test_slower_settling_reads_larger(tmp_path, monkeypatch, capsys):
    print("a 40 ns time constant must read a larger error than 20 ns")
    fast = run(tmp_path, monkeypatch, capsys, *record(0.3, 20e-9))["settle_error_pct"]
    slow = run(tmp_path, monkeypatch, capsys, *record(0.3, 40e-9))["settle_error_pct"]
    assert slow == pytest.approx(100.0 * np.exp(-124e-9 / 40e-9), rel=0.05)
    assert slow > 10 * fast


def test_negative_step_reads_the_same(tmp_path, monkeypatch, capsys):
    print("the sign of the step does not change the error")
    up = run(tmp_path, monkeypatch, capsys, *record(0.3, 30e-9))
    down = run(tmp_path, monkeypatch, capsys, *record(-0.3, 30e-9))
    assert down["settle_error_pct"] == pytest.approx(up["settle_error_pct"], rel=1e-3)
    assert down["settle_error_pct"] > 0


@pytest.mark.parametrize("rate_p, rate_n", [(5e6, 10e6), (10e6, 5e6)])
def test_slew_picks_the_slower_side(tmp_path, monkeypatch, capsys, rate_p, rate_n):
    # 5 and 10 V/us ramps of 0.2 V a side finish within the phase
    print(f"ramps of {rate_p / 1e6:.0f} and {rate_n / 1e6:.0f} V/us")
    figures = run(tmp_path, monkeypatch, capsys, *record(0.4, 1e-9, rate_p, rate_n))
    assert figures["slew_p_vus"] == pytest.approx(rate_p / 1e6, rel=0.02)
    assert figures["slew_n_vus"] == pytest.approx(rate_n / 1e6, rel=0.02)
    assert figures["slew_vus"] == pytest.approx(5.0, rel=0.02)


def test_step_in_the_held_phase_reads_unsettled(tmp_path, monkeypatch, capsys):
    # an output that moves only after phase 2 has ended was not settled at its end
    print("the output moves in phase 1 instead of phase 2")
    time, names = record(0.3, 5e-9)
    late = np.clip(time - START - PERIOD / 2, 0.0, None)
    share = 1.0 - np.exp(-late / 5e-9)
    names["i1p"] = CM + 0.15 * share
    names["i1n"] = CM - 0.15 * share
    write(tmp_path / "integ1_step.txt", time, names)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="too little"):
        step_post.main()
    out = capsys.readouterr().out
    assert "settle_error_pct = 100.0000" in out


def test_no_step_fails(tmp_path, monkeypatch, capsys):
    print("an output that never moves")
    time, names = record(0.0, 20e-9)
    write(tmp_path / "integ1_step.txt", time, names)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="too small"):
        step_post.main()


def test_missing_release_fails(tmp_path, monkeypatch, capsys):
    print("RSTI never falls")
    time, names = record(0.3, 20e-9)
    names["rsti"] = np.full(time.size, VDD)
    write(tmp_path / "integ1_step.txt", time, names)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="RSTI"):
        step_post.main()


def test_missing_record_fails(tmp_path, monkeypatch):
    print("no record in the run folder")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        step_post.main()


def test_garbled_record_fails(tmp_path, monkeypatch):
    print("a record with a column missing")
    time, names = record(0.3, 20e-9)
    np.savetxt(tmp_path / "integ1_step.txt", np.column_stack([time, names["vdd"], time, names["p2"]]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="columns"):
        step_post.main()


def test_non_finite_record_fails(tmp_path, monkeypatch):
    print("a record holding nan")
    time, names = record(0.3, 20e-9)
    names["i1p"][500] = np.nan
    write(tmp_path / "integ1_step.txt", time, names)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="finite"):
        step_post.main()


def test_kick_against_the_step_is_ignored(tmp_path, monkeypatch, capsys):
    # the edge throws each side 50 mV back at once, and it then ramps at 5 V/us to 0.2 V beyond
    print("a kick against the step ahead of a 5 V/us ramp")
    time, names = record(0.4, 1e-9)
    elapsed = np.clip(time - START, 0.0, None)
    moved = np.where(time > START, np.clip(-0.05 + 5e6 * elapsed, -0.05, 0.2), 0.0)
    names["i1p"] = CM + moved
    names["i1n"] = CM - moved
    figures = run(tmp_path, monkeypatch, capsys, time, names)
    assert figures["slew_vus"] == pytest.approx(5.0, rel=0.02)


def test_kick_after_phase_one_is_ignored(tmp_path, monkeypatch, capsys):
    # phase 1's switches throw the output 20 mV when they open, after the next stage has sampled
    print("a 20 mV kick when phase 1 falls")
    clean = run(tmp_path, monkeypatch, capsys, *record(0.3, 20e-9))["settle_error_pct"]
    time, names = record(0.3, 20e-9)
    kicked = time > START + PERIOD - GAP
    names["i1p"] = names["i1p"] + np.where(kicked, 0.01, 0.0)
    names["i1n"] = names["i1n"] - np.where(kicked, 0.01, 0.0)
    figures = run(tmp_path, monkeypatch, capsys, time, names)
    assert figures["settle_error_pct"] == pytest.approx(clean, rel=1e-3)


def test_missing_phase_one_fails(tmp_path, monkeypatch, capsys):
    print("phase 1 never falls after the step")
    time, names = record(0.3, 20e-9)
    names["p1"] = np.zeros(time.size)
    write(tmp_path / "integ1_step.txt", time, names)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        step_post.main()
