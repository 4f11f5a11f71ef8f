# Clock timing measurement tests

import numpy as np
import pytest

from scripts import clk_post, measure

VDD = 1.2
PERIOD = 250e-9
FIRST_RISE = 325e-9
CLOCKS = 10
NS = 1e-9
EDGE = 1e-12

# Event times after each CLK edge, in ns
AFTER_FALL = {"p1e": 0.2, "latch": 0.3, "p1": 0.8, "gsp": 0.9, "gsn": 1.0, "dwa": 1.5, "p2e": 1.7,
              "p2": 1.9, "p2d": 2.8}
AFTER_RISE = {"p2e": 0.3, "p2": 0.87, "gsv": 0.9, "p2d": 1.07, "p1": 1.6, "p1e": 1.6, "latch": 1.65}
EXPECTED = {"p1e_lead_ns": 0.6, "nonoverlap_12_ns": 0.9, "dwa_margin_ns": 1.3, "p2d_delay_ns": 2.0,
            "latch_skew_ns": 0.1, "p2e_lead_ns": 0.57, "p2d_after_p2_ns": 0.2, "nonoverlap_21_ns": 0.53}


def pulses(highs, low=0.0, high=VDD):
    """Corner points of a wave that is high over each (start, stop) span, with 1 ps edges."""
    points = [(0.0, low)]
    for start, stop in highs:
        points += [(start - EDGE / 2, low), (start + EDGE / 2, high),
                   (stop - EDGE / 2, high), (stop + EDGE / 2, low)]
    return points


def record(shift=None):
    """Waves of a bench run with the event times above, optionally moved in one clock.

    A shift is keyed by the edge that starts the event ("fall" or "rise"), its name and its clock.
    """
    shift = shift or {}
    rises = FIRST_RISE + PERIOD * np.arange(CLOCKS)
    falls = rises + PERIOD / 2

    def at(table, name, edge, clock):
        side = "fall" if table is AFTER_FALL else "rise"
        return edge + (table[name] + shift.get((side, name, clock), 0.0)) * NS

    spans = {name: [] for name in ("clk", "p1", "p1e", "p2", "p2e", "p2d", "latch")}
    for clock, (rise, fall) in enumerate(zip(rises, falls)):
        following = rise + PERIOD
        spans["clk"].append((rise, fall))
        spans["p1"].append((at(AFTER_RISE, "p1", rise, clock), at(AFTER_FALL, "p1", fall, clock)))
        spans["p1e"].append((at(AFTER_RISE, "p1e", rise, clock), at(AFTER_FALL, "p1e", fall, clock)))
        spans["p2"].append((at(AFTER_FALL, "p2", fall, clock), at(AFTER_RISE, "p2", following, clock + 1)))
        spans["p2e"].append((at(AFTER_FALL, "p2e", fall, clock), at(AFTER_RISE, "p2e", following, clock + 1)))
        spans["p2d"].append((at(AFTER_FALL, "p2d", fall, clock), at(AFTER_RISE, "p2d", following, clock + 1)))
        spans["latch"].append((at(AFTER_FALL, "latch", fall, clock), at(AFTER_RISE, "latch", following, clock + 1)))

    # bootstrapped gates sit 1 V above their source while on
    def gate_spans(name, opens, closes):
        return [(start, at(AFTER_FALL if name != "gsv" else AFTER_RISE, name, stop, clock))
                for clock, (start, stop) in enumerate(zip(opens, closes))]

    waves = {name: pulses(value) for name, value in spans.items()}
    waves["gsp"] = pulses(gate_spans("gsp", rises + 1.7 * NS, falls), high=0.9 + 1.0)
    waves["gsn"] = pulses(gate_spans("gsn", rises + 1.7 * NS, falls), high=0.3 + 1.0)
    waves["gsv"] = pulses(gate_spans("gsv", falls + 2.0 * NS, rises[1:]), high=0.6 + 1.0)

    # every DWA bit toggles after each falling edge
    toggles = [at(AFTER_FALL, "dwa", fall, clock) for clock, fall in enumerate(falls)]
    for bit in range(8):
        waves[f"d{bit}"] = pulses(list(zip(toggles[0::2], toggles[1::2])))
    waves["rsti"] = pulses([(0.0 + 2 * EDGE, FIRST_RISE + PERIOD * CLOCKS)])

    stop = FIRST_RISE + PERIOD * (CLOCKS + 1)
    grid = np.unique(np.concatenate([[0.0, stop]] + [np.array(points)[:, 0] for points in waves.values()]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    sampled = {name: np.interp(grid, *np.array(points).T) for name, points in waves.items()}
    sampled["vdd"] = np.full(grid.size, VDD)
    sampled["vinp"] = np.full(grid.size, 0.9)
    sampled["vinn"] = np.full(grid.size, 0.3)
    sampled["vcm"] = np.full(grid.size, 0.6)
    return grid, sampled


def test_crossings_known_answer_and_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(time, wave, 0.25, rising=True).tolist() == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, wave, 0.25, rising=False).tolist() == pytest.approx([1.75, 3.75])


def test_crossings_garbled_input_fails():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5, rising=True)
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0, 2.0], 0.5, rising=True)


def test_missing_event_fails():
    with pytest.raises(ValueError):
        measure.first_after([1.0, 2.0], 2.5)
    assert measure.last_within([1.0, 2.0, 3.0], 1.5, 3.0) == 2.0
    assert measure.last_within([1.0], 1.5, 3.0) is None


def test_margins_known_answer():
    figures, clocks = clk_post.margins(*record())
    assert clocks >= clk_post.LEAST_CLOCKS
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=0.005), name


@pytest.mark.parametrize("clock", [3, 6])
def test_margins_take_the_worst_clock(clock):
    # one late P1E in either an early or a late clock cuts the lead of that clock only
    figures, _ = clk_post.margins(*record({("fall", "p1e", clock): 0.4}))
    assert figures["p1e_lead_ns"] == pytest.approx(0.2, abs=0.005)
    # one late DAC drive is the longest delay, and widens the DWA margin only there
    figures, _ = clk_post.margins(*record({("fall", "p2d", clock): 1.0}))
    assert figures["p2d_delay_ns"] == pytest.approx(3.0, abs=0.005)
    assert figures["dwa_margin_ns"] == pytest.approx(1.3, abs=0.005)


def test_swapped_phases_turn_a_margin_negative():
    # P2 rising before the bootstrapped gates are off must read as a negative non-overlap
    figures, _ = clk_post.margins(*record({("fall", "p2", 4): -1.2}))
    assert figures["nonoverlap_12_ns"] == pytest.approx(-0.3, abs=0.005)


def test_record_without_reset_clocks_fails():
    time, waves = record()
    waves["rsti"] = np.zeros_like(time)
    waves["rsti"][0] = VDD
    with pytest.raises(ValueError):
        clk_post.margins(time, waves)


def test_missing_phase_fails():
    time, waves = record()
    waves["p2d"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        clk_post.margins(time, waves)
