import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from stirna.flop_timing import (
    FlopTiming,
    captured,
    clock_to_q,
    flop_slack,
    flop_slacks,
    level_crossings,
    search,
    transition_time,
)
from stirna.measure import MeasureError

BENCHES = Path(__file__).parents[1] / "benches"
spec = importlib.util.spec_from_file_location("flop_bench", BENCHES / "flop.py")
flop_bench = importlib.util.module_from_spec(spec)
sys.modules["flop_bench"] = flop_bench
spec.loader.exec_module(flop_bench)

PS = 1e-12
VDD = 1.2
LEVEL = VDD / 2
TIMING = FlopTiming(setup_rise=30 * PS, setup_fall=10 * PS, hold_rise=-5 * PS, hold_fall=8 * PS)


def stepped(t, transitions, length):
    """Rail-to-rail wave from 0 with linear ramps of the given 0-100% length centred on (time, rising)."""
    wave = np.zeros_like(t)
    for time, rising in transitions:
        ramp = np.clip((t - time + length / 2) / length, 0, 1)
        wave += VDD * ramp if rising else -VDD * ramp
    return wave


def clock_wave(t, edges, length=20 * PS, high=500 * PS):
    return stepped(t, [(edge, True) for edge in edges] + [(edge + high, False) for edge in edges], length)


# 20-80% transition time

def test_transition_time_of_linear_edges_by_direction():
    t = np.arange(0, 2000 * PS, 0.5 * PS)
    rise, fall = 100 * PS, 50 * PS
    wave = np.clip((t - 200 * PS) / rise, 0, 1) - np.clip((t - 700 * PS) / fall, 0, 1)
    wave += np.clip((t - 1200 * PS) / rise, 0, 1) - np.clip((t - 1600 * PS) / fall, 0, 1)
    wave *= VDD
    assert transition_time(t, wave, 0.0, VDD, True) == pytest.approx(0.6 * rise, abs=0.01 * PS)
    assert transition_time(t, wave, 0.0, VDD, False) == pytest.approx(0.6 * fall, abs=0.01 * PS)


def test_transition_time_takes_the_median_after_start_and_skips_runts():
    t = np.arange(0, 3000 * PS, 0.5 * PS)
    wave = np.zeros_like(t)
    for start, length in ((100 * PS, 200 * PS), (900 * PS, 50 * PS), (1700 * PS, 50 * PS), (2500 * PS, 60 * PS)):
        wave += VDD * (np.clip((t - start) / length, 0, 1) - np.clip((t - start - 400 * PS) / 10e-12, 0, 1))
    assert transition_time(t, wave, 0.0, VDD, True) == pytest.approx(0.6 * 55 * PS, abs=0.01 * PS)
    assert transition_time(t, wave, 0.0, VDD, True, start=800 * PS) == pytest.approx(0.6 * 50 * PS, abs=0.01 * PS)

    runt = VDD * np.clip(1 - np.abs(t - 500 * PS) / (200 * PS), 0, 0.6)
    with pytest.raises(MeasureError, match="no rising edge"):
        transition_time(t, runt, 0.0, VDD, True)


@pytest.mark.parametrize("case", ["nan", "empty", "unequal", "unsorted", "no edge", "levels"])
def test_transition_time_refuses_bad_input(case):
    t = np.arange(0, 1000 * PS, 1 * PS)
    wave = VDD * np.clip((t - 300 * PS) / (50 * PS), 0, 1)
    low, high = 0.0, VDD
    if case == "nan":
        wave[400] = np.nan
    elif case == "empty":
        t, wave = t[:0], wave[:0]
    elif case == "unequal":
        wave = wave[:-1]
    elif case == "unsorted":
        t[[100, 101]] = t[[101, 100]]
    elif case == "no edge":
        wave = np.full_like(t, VDD)
    else:
        low, high = VDD, 0.0
    with pytest.raises(MeasureError):
        transition_time(t, wave, low, high, True)


# Setup and hold slack

def test_flop_timing_refuses_a_non_finite_figure():
    with pytest.raises(MeasureError):
        FlopTiming(setup_rise=np.nan, setup_fall=0.0, hold_rise=0.0, hold_fall=0.0)


def slack_waves():
    t = np.arange(0, 3000 * PS, 0.5 * PS)
    clock = clock_wave(t, [500 * PS, 1500 * PS, 2500 * PS])
    data = stepped(t, [(400 * PS, True), (1450 * PS, False), (1540 * PS, True), (2600 * PS, False)], 20 * PS)
    return t, clock, data


def test_flop_slack_uses_the_setup_and_hold_of_each_direction():
    t, clock, data = slack_waves()
    setup, hold = flop_slack(t, clock, data, LEVEL, TIMING, 0.0)
    # The falling D 50 ps ahead of the edge at 1500 ps, and the rising one 40 ps after it
    assert setup == pytest.approx(50 * PS - TIMING.setup_fall, abs=0.01 * PS)
    assert hold == pytest.approx(40 * PS - TIMING.hold_rise, abs=0.01 * PS)

    swapped = FlopTiming(setup_rise=TIMING.setup_fall, setup_fall=TIMING.setup_rise,
                         hold_rise=TIMING.hold_fall, hold_fall=TIMING.hold_rise)
    setup, hold = flop_slack(t, clock, data, LEVEL, swapped, 0.0)
    assert setup == pytest.approx(20 * PS, abs=0.01 * PS)
    assert hold == pytest.approx(32 * PS, abs=0.01 * PS)


def test_flop_slack_counts_edges_after_start_only():
    t, clock, data = slack_waves()
    setup, hold = flop_slack(t, clock, data, LEVEL, TIMING, 2000 * PS)
    assert setup == pytest.approx(960 * PS - TIMING.setup_rise, abs=0.01 * PS)
    assert hold == pytest.approx(100 * PS - TIMING.hold_fall, abs=0.01 * PS)


def test_flop_slack_skips_a_missing_side_but_needs_one_edge_with_both():
    t = np.arange(0, 3000 * PS, 0.5 * PS)
    clock = clock_wave(t, [500 * PS, 1500 * PS, 2500 * PS])
    data = stepped(t, [(1000 * PS, True), (2000 * PS, False)], 20 * PS)
    setup, hold = flop_slack(t, clock, data, LEVEL, TIMING, 0.0)
    assert setup == pytest.approx(500 * PS - TIMING.setup_rise, abs=0.01 * PS)
    assert hold == pytest.approx(500 * PS - TIMING.hold_fall, abs=0.01 * PS)

    with pytest.raises(MeasureError, match="both sides"):
        flop_slack(t, clock, stepped(t, [(1000 * PS, True)], 20 * PS), LEVEL, TIMING, 0.0)


@pytest.mark.parametrize("case", ["nan", "empty", "no edge", "unsorted", "unequal"])
def test_flop_slack_refuses_bad_input(case):
    t, clock, data = slack_waves()
    if case == "nan":
        data[1000] = np.nan
    elif case == "empty":
        t, clock, data = t[:0], clock[:0], data[:0]
    elif case == "no edge":
        clock = np.zeros_like(t)
    elif case == "unsorted":
        t[[500, 501]] = t[[501, 500]]
    else:
        data = data[:-1]
    with pytest.raises(MeasureError):
        flop_slack(t, clock, data, LEVEL, TIMING, 0.0)


def test_flop_slacks_give_each_flop_both_sides_in_either_order():
    t, clock, data = slack_waves()
    late = clock_wave(t, [520 * PS, 1520 * PS, 2520 * PS])
    reference = flop_slack(t, clock, data, LEVEL, TIMING, 0.0)
    # Moved 20 ps later, the edges leave setup 20 ps more and hold 20 ps less
    pairs = [("xfl", (clock, data)), ("xfe", (late, data))]
    for order in (pairs, pairs[::-1]):
        found = {(slack.name, slack.side): slack.value for slack in flop_slacks(t, dict(order), LEVEL, TIMING, 0.0)}
        assert found[("xfl", "setup")] == pytest.approx(reference[0], abs=0.01 * PS)
        assert found[("xfl", "hold")] == pytest.approx(reference[1], abs=0.01 * PS)
        assert found[("xfe", "setup")] == pytest.approx(reference[0] + 20 * PS, abs=0.01 * PS)
        assert found[("xfe", "hold")] == pytest.approx(20 * PS - TIMING.hold_rise, abs=0.01 * PS)
        assert [slack.name for slack in flop_slacks(t, dict(order), LEVEL, TIMING, 0.0)][::2] == [name for name, _ in order]

    early = clock_wave(t, [480 * PS, 1480 * PS, 2480 * PS])
    pairs = [("xfl", (clock, data)), ("xfe", (early, data))]
    for order in (pairs, pairs[::-1]):
        worst = min(flop_slacks(t, dict(order), LEVEL, TIMING, 0.0), key=lambda slack: slack.value)
        assert (worst.name, worst.side) == ("xfe", "setup")
        assert worst.value == pytest.approx(30 * PS - TIMING.setup_fall, abs=0.01 * PS)


def test_flop_slacks_refuse_no_flops_and_name_a_broken_one():
    t, clock, data = slack_waves()
    with pytest.raises(MeasureError):
        flop_slacks(t, {}, LEVEL, TIMING, 0.0)
    with pytest.raises(MeasureError, match="xfe"):
        flop_slacks(t, {"xfl": (clock, data), "xfe": (np.zeros_like(t), data)}, LEVEL, TIMING, 0.0)


# Trial verdicts

def q_wave(t, moves, start_high=False, length=20 * PS):
    return stepped(t, moves, length) + (VDD if start_high else 0.0)


def test_clock_to_q_of_a_known_delay():
    t = np.arange(0, 1000 * PS, 0.5 * PS)
    q = q_wave(t, [(323 * PS, True)])
    assert clock_to_q(t, q, 200 * PS, 700 * PS, LEVEL, True) == pytest.approx(123 * PS, abs=0.01 * PS)
    with pytest.raises(MeasureError):
        clock_to_q(t, q, 200 * PS, 700 * PS, LEVEL, False)


def test_captured_allows_ten_percent_over_the_reference():
    t = np.arange(0, 1000 * PS, 0.5 * PS)
    edge = 200 * PS
    assert captured(t, q_wave(t, [(edge + 108 * PS, True)]), edge, edge + 500 * PS, LEVEL, True, 100 * PS)
    assert not captured(t, q_wave(t, [(edge + 112 * PS, True)]), edge, edge + 500 * PS, LEVEL, True, 100 * PS)
    assert not captured(t, q_wave(t, [(edge + 108 * PS, True)]), edge, edge + 500 * PS, LEVEL, True, 50 * PS)
    falling = q_wave(t, [(edge + 105 * PS, False)], start_high=True)
    assert captured(t, falling, edge, edge + 500 * PS, LEVEL, False, 100 * PS)


def test_captured_fails_a_wrong_or_glitching_q():
    t = np.arange(0, 1000 * PS, 0.5 * PS)
    edge = 200 * PS
    assert not captured(t, np.zeros_like(t), edge, edge + 500 * PS, LEVEL, True, 100 * PS)
    glitch = q_wave(t, [(edge + 100 * PS, True), (edge + 250 * PS, False)])
    assert not captured(t, glitch, edge, edge + 500 * PS, LEVEL, True, 100 * PS)


def test_captured_refuses_a_trial_that_never_started_or_bad_input():
    t = np.arange(0, 1000 * PS, 0.5 * PS)
    edge = 200 * PS
    with pytest.raises(MeasureError, match="already holds"):
        captured(t, np.full_like(t, VDD), edge, edge + 500 * PS, LEVEL, True, 100 * PS)
    q = q_wave(t, [(edge + 100 * PS, True)])
    q[300] = np.nan
    with pytest.raises(MeasureError):
        captured(t, q, edge, edge + 500 * PS, LEVEL, True, 100 * PS)
    with pytest.raises(MeasureError):
        captured(t, q_wave(t, [(edge + 100 * PS, True)]), edge, edge + 500 * PS, LEVEL, True, 0.0)
    with pytest.raises(MeasureError):
        captured(t, q_wave(t, [(edge + 100 * PS, True)]), edge, 2000 * PS, LEVEL, True, 100 * PS)


# Search

THRESHOLDS = {"setup_rise": 73.8 * PS, "setup_fall": 61.8 * PS, "hold_rise": -27.9 * PS, "hold_fall": -1.0 * PS}


def threshold_trials(thresholds, calls):
    def run(slots):
        calls.append(slots)
        return [{name: offsets[name] >= thresholds[name] for name in thresholds} for offsets in slots]
    return run


def test_search_finds_each_threshold_within_the_resolution():
    calls = []
    found = search(threshold_trials(THRESHOLDS, calls), flop_bench.RANGES, 0.5 * PS)
    for name, threshold in THRESHOLDS.items():
        assert threshold <= found[name] <= threshold + 0.5 * PS
    assert calls[0][0] == {name: high for name, (low, high) in flop_bench.RANGES.items()}
    assert calls[0][1] == {name: low for name, (low, high) in flop_bench.RANGES.items()}
    assert all(len(slots) == 1 for slots in calls[1:])
    assert len(calls) == 1 + 11


@pytest.mark.parametrize("threshold, message", [(-150 * PS, "already passes"), (450 * PS, "still fails")])
def test_search_refuses_a_bracket_that_does_not_hold(threshold, message):
    thresholds = THRESHOLDS | {"setup_fall": threshold}
    with pytest.raises(MeasureError, match=f"setup_fall: the .* {message}"):
        search(threshold_trials(thresholds, []), flop_bench.RANGES, 0.5 * PS)


def test_search_refuses_missing_verdicts():
    with pytest.raises(MeasureError):
        search(lambda slots: [{"setup_rise": True}], flop_bench.RANGES, 0.5 * PS)
    with pytest.raises(MeasureError):
        search(lambda slots: [], flop_bench.RANGES, 0.5 * PS)


# Deck writer

def pwl(text: str, source: str) -> tuple[np.ndarray, np.ndarray]:
    match = re.search(rf"^{source} \S+ 0 PWL\((.*)\)$", text, re.MULTILINE)
    assert match, f"no PWL source {source}"
    words = match.group(1).split()
    times = np.array([float(word) for word in words[0::2]])
    values = np.array([VDD if word == "{vdd}" else float(word) for word in words[1::2]])
    return times, values


def sampled(points, t):
    return np.interp(t, *points)


SLOTS = [{"setup_rise": 73.8 * PS, "setup_fall": 61.8 * PS, "hold_rise": -27.9 * PS, "hold_fall": 12 * PS},
         {"setup_rise": 200 * PS, "setup_fall": -40 * PS, "hold_rise": 150 * PS, "hold_fall": -200 * PS}]


def test_deck_includes_the_header_and_cells_and_a_loaded_flop_a_slot(tmp_path):
    header, cells = tmp_path / "corner.sp", tmp_path / "cells.spice"
    text = flop_bench.deck(header, cells, SLOTS, 64 * PS, 24 * PS, 30 * PS, "trial", 10 * PS)
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert f".include {header}" in lines and f".include {cells}" in lines
    assert "Vdd vdd 0 {vdd}" in lines
    flops = [line for line in lines if line.startswith("Xflop")]
    loads = [line for line in lines if line.startswith("Xload")]
    assert len(flops) == len(loads) == len(SLOTS)
    for slot in range(len(SLOTS)):
        assert f"Xflop{slot} q{slot} qn{slot} clk{slot} d{slot} vdd vdd 0 sg13g2_dfrbp_1" in lines
        assert f"Xload{slot} load{slot} loadn{slot} 0 q{slot} vdd vdd 0 sg13g2_dfrbp_1" in lines
        assert f"Rclk{slot} clock clk{slot} 50" in lines and f"Rd{slot} data{slot} d{slot} 50" in lines
        assert f"Cq{slot} q{slot} 0 2f" in lines
    tran = next(line for line in lines if line.startswith("tran "))
    assert float(tran.split()[-1]) == pytest.approx(10 * PS)
    assert "wrdata trial.txt " + " ".join(flop_bench.probes(len(SLOTS))) in lines


def test_deck_ramps_have_the_requested_edges_and_offsets(tmp_path):
    text = flop_bench.deck(tmp_path / "corner.sp", tmp_path / "cells.spice", SLOTS, 64 * PS, 24 * PS, 30 * PS,
                           "trial")
    t = np.arange(0, flop_bench.STOP, 0.25 * PS)
    clock = sampled(pwl(text, "Vclk"), t)
    assert transition_time(t, clock, 0, VDD, True) == pytest.approx(64 * PS, abs=0.01 * PS)
    assert transition_time(t, clock, 0, VDD, False) == pytest.approx(64 * PS, abs=0.01 * PS)
    edges, up = level_crossings(t, clock, LEVEL)
    edges = edges[up]
    assert len(edges) == flop_bench.EDGES
    assert np.diff(edges) == pytest.approx(np.full(flop_bench.EDGES - 1, flop_bench.PERIOD))

    for slot, offsets in enumerate(SLOTS):
        data = sampled(pwl(text, f"Vd{slot}"), t)
        assert transition_time(t, data, 0, VDD, True) == pytest.approx(24 * PS, abs=0.01 * PS)
        assert transition_time(t, data, 0, VDD, False) == pytest.approx(30 * PS, abs=0.01 * PS)
        times, rising = level_crossings(t, data, LEVEL)
        for trial, index in flop_bench.TRIAL_EDGES.items():
            edge = edges[index]
            change = times[np.argmin(np.abs(times - edge))]
            offset = edge - change if trial.startswith("setup") else change - edge
            assert offset == pytest.approx(offsets[trial], abs=0.01 * PS)
            assert rising[times == change][0] == trial.endswith("rise")
            if trial.startswith("hold"):
                assert edge - flop_bench.PERIOD / 2 == pytest.approx(times[times < change][-1], abs=0.01 * PS)
            # Q holds the other value from the edge before
            assert (sampled(pwl(text, f"Vd{slot}"), [edges[index - 1]])[0] > LEVEL) != flop_bench.CAPTURES[trial]


def test_ramps_refuse_overlapping_or_repeated_transitions():
    with pytest.raises(flop_bench.FlopError):
        flop_bench.ramps([(100 * PS, True), (120 * PS, False)], 24 * PS, 24 * PS)
    with pytest.raises(flop_bench.FlopError):
        flop_bench.ramps([(100 * PS, True), (300 * PS, True)], 24 * PS, 24 * PS)


# The whole characterisation on a model flop in place of ngspice

SETUP_EDGE = {True: 63.8 * PS, False: 51.8 * PS}
HOLD_EDGE = {True: -37.9 * PS, False: -11.0 * PS}
REFERENCE = 150 * PS
PUSH_OUT = 150 * PS * PS


def model_q(t, clock, data, setup_edge, hold_edge):
    """Q of a flop with clock-to-Q REFERENCE, pushed out by PUSH_OUT / margin within 50 ps of its aperture.

    A D transition at least setup_edge ahead of the clock is taken and one at least hold_edge after
    it is not. One in between leaves Q where it was, so the 10% push-out lies 10 ps beyond each edge.
    """
    edges, up = level_crossings(t, clock, LEVEL)
    times, rising = level_crossings(t, data, LEVEL)
    q = np.full_like(t, VDD)
    state = True
    for edge in edges[up]:
        value = bool(data[0] > LEVEL)
        delay = REFERENCE
        settled = True
        for time, direction in zip(times - edge, rising):
            if time <= -setup_edge[direction]:
                value = bool(direction)
                margin = -time - setup_edge[direction]
            elif time >= hold_edge[direction]:
                margin = time - hold_edge[direction]
            else:
                settled = False
                continue
            if margin < 50 * PS:
                delay += PUSH_OUT / max(margin, 1e-3 * PS)
        if settled and value != state:
            ramp = np.clip((t - edge - delay + 10 * PS) / (20 * PS), 0, 1)
            q += VDD * ramp if value else -VDD * ramp
            state = value
    return q


def model_simulate(setup_edge, hold_edge, runs):
    def simulate(folder, name, text):
        runs.append(name)
        t = np.arange(0, flop_bench.STOP, 2 * PS)
        clock = sampled(pwl(text, "Vclk"), t)
        count = len(re.findall(r"^Xflop", text, re.MULTILINE))
        columns = [t, np.full_like(t, VDD)]
        for slot in range(count):
            data = sampled(pwl(text, f"Vd{slot}"), t)
            columns += [clock, data, model_q(t, clock, data, setup_edge, hold_edge)]
        names = ["time"] + flop_bench.probes(count)
        np.savetxt(folder / f"{name}.txt", np.column_stack(columns), header=" ".join(names), comments="")
        return 0.0
    return simulate


@pytest.fixture
def kit(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    header = tmp_path / "corner.sp"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setattr(flop_bench, "STDCELLS", str(cells))
    return header, tmp_path / "run"


def test_characterisation_finds_the_model_flops_figures(kit, monkeypatch):
    header, folder = kit
    runs = []
    monkeypatch.setattr(flop_bench, "simulate", model_simulate(SETUP_EDGE, HOLD_EDGE, runs))
    timing = flop_bench.flop_timing(header, folder, VDD, 64 * PS, 24 * PS, 24 * PS)
    expected = {"setup_rise": SETUP_EDGE[True], "setup_fall": SETUP_EDGE[False],
                "hold_rise": HOLD_EDGE[True], "hold_fall": HOLD_EDGE[False]}
    for name, edge in expected.items():
        assert edge + 10 * PS - 0.05 * PS <= getattr(timing, name) <= edge + 10.5 * PS + 0.05 * PS, name
    assert len(runs) == 12
    assert (folder / ".spiceinit").is_file()


@pytest.mark.parametrize("setup_edge", [395 * PS, 500 * PS])
def test_characterisation_refuses_a_flop_beyond_its_range(kit, monkeypatch, setup_edge):
    header, folder = kit
    monkeypatch.setattr(flop_bench, "simulate",
                        model_simulate({True: setup_edge, False: 51.8 * PS}, HOLD_EDGE, []))
    with pytest.raises(flop_bench.FlopError, match="setup_rise"):
        flop_bench.flop_timing(header, folder, VDD, 64 * PS, 24 * PS, 24 * PS)


def test_characterisation_refuses_a_missing_output_or_supply(kit, monkeypatch):
    header, folder = kit
    monkeypatch.setattr(flop_bench, "simulate", lambda folder, name, text: 0.0)
    with pytest.raises(flop_bench.FlopError, match="no wrdata file"):
        flop_bench.flop_timing(header, folder, VDD, 64 * PS, 24 * PS, 24 * PS)
    monkeypatch.setattr(flop_bench, "simulate", model_simulate(SETUP_EDGE, HOLD_EDGE, []))
    with pytest.raises(flop_bench.FlopError, match="vdd"):
        flop_bench.flop_timing(header, folder, 1.26, 64 * PS, 24 * PS, 24 * PS)


def test_failed_ngspice_run_raises(tmp_path, monkeypatch):
    tool = tmp_path / "bin"
    tool.mkdir()
    (tool / "ngspice").write_text("#!/bin/sh\necho 'Error: no such subcircuit'\nexit 1\n")
    (tool / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}:/usr/bin:/bin")
    with pytest.raises(flop_bench.FlopError, match="ngspice failed"):
        flop_bench.simulate(tmp_path, "trial", "* trial\n.end\n")
    assert (tmp_path / "trial.log").read_text().startswith("Error")
