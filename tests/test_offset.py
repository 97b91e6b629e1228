import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from stirna import offset, sampling
from stirna.measure import MeasureError

LSB = 1.2e-3

spec = importlib.util.spec_from_file_location("offset_bench", Path(__file__).parents[1] / "benches" / "offset.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def slicer(summer_offset):
    """A noiseless slicer whose trim raises the summer by LSB a code from code 32."""
    def ones(code):
        return int((code - 32) * LSB + summer_offset > 0)
    return ones


def calibrate(ones):
    search = offset.TrimSearch()
    while not search.done:
        search.record(ones(search.next_code()))
    return search


# decisions and majority

def test_decisions_read_the_sign_at_each_strobe():
    t = np.linspace(0, 4e-9, 401)
    latch = np.where((t // 1e-9) % 2 == 0, 0.3, -0.3)
    bits = offset.decisions(t, latch, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], 0.05)
    assert bits.tolist() == [1, 0, 1, 0]


def test_undecided_or_outside_strobes_raise():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError, match="undecided"):
        offset.decisions(t, np.full_like(t, 0.01), [0.5e-9], 0.05)
    with pytest.raises(MeasureError, match="outside"):
        offset.decisions(t, np.full_like(t, 0.3), [2e-9], 0.05)
    with pytest.raises(MeasureError):
        offset.decisions(t, np.full(50, 0.3), [0.5e-9], 0.05)


def test_undecided_reads_are_half_votes_up_to_a_tolerance():
    t = np.linspace(0, 4e-9, 401)
    latch = np.select([t < 1e-9, t < 2e-9, t < 3e-9], [0.3, 0.01, -0.3], -0.02)
    strobes = [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9]
    assert offset.decisions(t, latch, strobes, 0.05, 2).tolist() == [1, 0.5, 0, 0.5]
    with pytest.raises(MeasureError, match="2 of 4"):
        offset.decisions(t, latch, strobes, 0.05, 1)


@pytest.mark.parametrize("bits, expected", [([1, 1, 0], 1), ([0, 1, 0], 0), ([1, 0, 1, 0], 0), ([1], 1),
                                            ([1, 0.5, 0], 0), ([1, 0.5, 1, 0], 1), ([0.5] * 4, 0), ([1, 0.5], 1)])
def test_majority_needs_more_than_half(bits, expected):
    assert offset.majority(bits) == expected


@pytest.mark.parametrize("bits", [[], [1, 2, 0], [[1, 0]], [0.25, 1]])
def test_majority_refuses_garbled_counts(bits):
    with pytest.raises(MeasureError):
        offset.majority(bits)


# the trim search

@pytest.mark.parametrize("summer_offset", [-20e-3, -3.1e-3, 0.5e-3, 7.9e-3, 30e-3])
def test_search_ends_at_the_code_that_nulls_the_offset(summer_offset):
    search = calibrate(slicer(summer_offset))
    residual = (search.code - 32) * LSB + summer_offset
    assert -LSB < residual <= 0
    assert search.out_of_range is False
    assert len(search.tried) == 6


def test_search_codes_follow_the_logic_from_the_msb():
    search = calibrate(slicer(-10e-3))
    # offset -10 mV needs about +8.3 codes: 32 kept, 48 cleared, 40 kept, 44 cleared, 42 cleared, 41 cleared
    assert list(search.tried) == [32, 48, 40, 44, 42, 41]
    assert search.code == 40


def test_a_swapped_trim_sign_runs_to_an_end_and_out_of_range():
    def swapped(code):
        return int(-(code - 32) * LSB - 5e-3 > 0)
    search = calibrate(swapped)
    assert search.code in (0, 63)
    assert search.out_of_range is True


def test_out_of_range_at_both_ends():
    low = calibrate(slicer(60e-3))
    assert low.code == 0 and low.out_of_range is True and 0 in low.tried and 1 in low.tried
    high = calibrate(slicer(-60e-3))
    assert high.code == 63 and high.out_of_range is True


def test_an_end_code_with_a_different_neighbour_is_in_range():
    # at code 1 the summer is just above zero, at code 0 just below
    search = calibrate(slicer(31.5 * LSB))
    assert search.code == 0
    assert search.tried[1] == 1 and search.tried[0] == 0
    assert search.out_of_range is False


def test_search_refuses_a_garbled_majority_and_runs_past_its_end():
    search = offset.TrimSearch()
    with pytest.raises(MeasureError):
        search.record(2)
    done = calibrate(slicer(0.0))
    with pytest.raises(MeasureError):
        done.next_code()


# the 50/50 split

@pytest.mark.parametrize("split", [-17.3e-3, -0.2e-3, 4.4e-3, 23e-3])
def test_split_search_finds_a_known_split(split):
    search = offset.SplitSearch(-24e-3, 24e-3, 0.5e-3)
    while not search.done:
        search.record(int(search.next_level() > split))
    assert abs(search.split - split) <= 0.25e-3


def test_split_outside_the_range_raises():
    for split, side in ((30e-3, "above"), (-30e-3, "below")):
        search = offset.SplitSearch(-24e-3, 24e-3, 0.5e-3)
        while not search.done:
            search.record(int(search.next_level() > split))
        with pytest.raises(MeasureError, match=side):
            search.split


def test_split_search_checks_its_range():
    with pytest.raises(MeasureError):
        offset.SplitSearch(1e-3, -1e-3, 0.5e-3)
    with pytest.raises(MeasureError):
        offset.SplitSearch(-1e-3, 1e-3, 0)
    with pytest.raises(MeasureError, match="not ended"):
        offset.SplitSearch(-1e-3, 1e-3, 1e-4).split


# worst of the halves

def test_worst_takes_the_largest_magnitude_in_either_order():
    assert offset.worst({"even": -8e-3, "odd": 3e-3}) == ("even", 8e-3)
    assert offset.worst({"even": 3e-3, "odd": -8e-3}) == ("odd", 8e-3)
    assert offset.worst({"even": 2e-3, "odd": 5e-3}) == ("odd", 5e-3)
    assert offset.worst({"even": 5e-3, "odd": 2e-3}) == ("even", 5e-3)


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(MeasureError):
        offset.worst({})
    with pytest.raises(MeasureError):
        offset.worst({"even": float("nan"), "odd": 1e-3})


# steps of the continuous search

STEPS = offset.Steps(first_edge=112.5e-12, period=125e-12, lead=8, skipped=4, counted=16, settle=62.5e-12)


def test_steps_place_changes_and_counted_reads():
    assert STEPS.change(0) == pytest.approx(112.5e-12 + 8 * 125e-12 + 62.5e-12)
    assert STEPS.change(2) - STEPS.change(1) == pytest.approx(20 * 125e-12)
    reads = STEPS.strobes(1, 100e-12)
    assert reads.size == 16
    assert reads[0] == pytest.approx(112.5e-12 + (8 + 20 + 4) * 125e-12 + 100e-12)
    assert np.diff(reads) == pytest.approx(np.full(15, 125e-12))
    assert STEPS.window(1) == pytest.approx((reads[0] - 100e-12, reads[-1] - 100e-12 + 125e-12))


@pytest.mark.parametrize("delay", [100e-12, 162.5e-12])
def test_every_counted_read_lies_between_the_changes_of_its_step(delay):
    for step in range(5):
        reads = STEPS.strobes(step, delay)
        assert STEPS.change(step) < reads[0] and reads[-1] < STEPS.change(step + 1)


def test_steps_refuse_reads_outside_their_step_and_bad_counts():
    with pytest.raises(MeasureError):
        STEPS.strobes(0, 200e-12)
    with pytest.raises(MeasureError):
        STEPS.strobes(0, -10e-12)
    with pytest.raises(MeasureError):
        STEPS.change(-1)
    with pytest.raises(MeasureError):
        offset.Steps(first_edge=0.0, period=125e-12, lead=0, skipped=4, counted=0, settle=0.0)
    with pytest.raises(MeasureError):
        offset.Steps(first_edge=0.0, period=125e-12, lead=0, skipped=4, counted=16, settle=125e-12)
    with pytest.raises(MeasureError):
        offset.Steps(first_edge=float("nan"), period=125e-12, lead=0, skipped=4, counted=16, settle=0.0)


def test_bench_steps_count_sixteen_decisions_over_two_nanoseconds_or_more():
    assert bench.STEPS.counted >= 16
    assert bench.STEPS.counted * bench.STEPS.period >= 2e-9
    for half, delay in bench.DELAYS.items():
        reads = bench.STEPS.strobes(3, delay)
        assert bench.STEPS.change(3) < reads[0] and reads[-1] < bench.STEPS.change(4)
    assert bench.STEPS.change(bench.CAL_STEPS + bench.SETTLE_STEPS + bench.SPLIT_STEPS) < bench.STOP


# window mean

def test_window_mean_of_a_step_and_a_ramp():
    t = np.linspace(0, 3e-9, 301)
    step = np.where(t < 1e-9, 0.0, 0.3)
    assert offset.window_mean(t, step, 0.5e-9, 2e-9) == pytest.approx(0.2, abs=2e-3)
    ramp = 0.1 + t * 1e8
    assert offset.window_mean(t, ramp, 1.005e-9, 2.005e-9) == pytest.approx(0.1 + 1.505e-9 * 1e8)


def test_window_mean_refuses_missing_or_garbled_input():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        offset.window_mean(t, np.ones_like(t), 0.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        offset.window_mean(t, np.ones_like(t), 0.5e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        offset.window_mean(t, np.ones(50), 0.1e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        offset.window_mean(t, np.where(t > 0.3e-9, np.nan, 1.0), 0.1e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        offset.window_mean(t[::-1], np.ones_like(t), 0.1e-9, 0.5e-9)


# summer gain

def test_summer_gain_known_answer_and_refusals():
    assert offset.summer_gain(-0.2e-3, 1.26e-3, 2e-3) == pytest.approx(0.73)
    with pytest.raises(MeasureError):
        offset.summer_gain(1.26e-3, -0.2e-3, 2e-3)
    with pytest.raises(MeasureError):
        offset.summer_gain(0.0, 1.46e-3, -2e-3)
    with pytest.raises(MeasureError):
        offset.summer_gain(float("nan"), 1.46e-3, 2e-3)


# the bench's stimulus

def test_trim_codes_reach_their_own_bits():
    slicers = object.__new__(bench.Slicers)
    slicers.vdd = 1.2
    commands = slicers.codes({"odd": 41})
    levels = {int(re.match(r"alter vtrim_odd(\d) dc = (\S+)", line).group(1)):
              float(re.match(r"alter vtrim_odd(\d) dc = (\S+)", line).group(2)) for line in commands}
    assert levels == {0: 1.2, 1: 0.0, 2: 0.0, 3: 1.2, 4: 0.0, 5: 1.2}
    with pytest.raises(MeasureError):
        slicers.codes({"even": 64})


def test_deck_drives_every_code_bit_from_a_cmos_inverter():
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    deck = bench.slicer_deck(env, 1.2).splitlines()
    for net in ["cal"] + [f"trim_{half}{bit}" for half in bench.HALVES for bit in range(6)]:
        drivers = [line.split()[0] for line in deck if line.split()[1:2] == [net] and line.startswith(("xp", "xn", "v"))]
        assert drivers == [f"xp1_{net}", f"xn1_{net}"], net
        assert any(line.startswith(f"v{net} set_{net} 0 ") for line in deck)
    assert sum(line.startswith("xthreshold thr5 ") and "dacp_monitor dacn_monitor" in line for line in deck) == 1
    assert sum(line.startswith("xlevel_") and line.endswith("threshold_sink") for line in deck) == 2
    for half in bench.HALVES:
        assert sum(line.startswith(f"x{half} ") and line.endswith("dfe_half") for line in deck) == 1


def test_clocks_first_rise_where_the_steps_count_from():
    points = bench.clock_points(1)
    times = [time for time, _ in points]
    rise = [time for (time, level), (_, following) in zip(points, points[1:]) if level != following][:1]
    assert points[0][1] == "{vcc-1.05}"
    assert rise[0] + bench.EDGE / 2 == pytest.approx(bench.STEPS.first_edge)
    assert times[-1] >= bench.STOP - bench.PERIOD
    odd = bench.clock_points(1, True)
    assert odd[0][1] == "{vcc-0.75}"
    assert [p for p in odd if p[0] >= bench.FIRST_EDGE + bench.PERIOD][:4] == \
        [p for p in points if p[0] >= bench.FIRST_EDGE + bench.PERIOD][:4]


# the search loop on a slicer model

class ModelSlicers(bench.Slicers):
    """Three noiseless slicers with known offsets in place of the ngspice session.

    A half decides one where gain x centre + (code - 32) x LSB + its offset is positive. In
    calibration the main pair carries nothing, so the offset there is cal_offset instead.
    """

    def __init__(self, offsets, cal_offsets=None, gain=0.73):
        self.vdd = 1.2
        self.offsets = offsets
        self.cal_offsets = cal_offsets or offsets
        self.gain = gain
        self.state = {"cal": 0.0, "send": 0.0} | {f"centre_{half}": 0.0 for half in bench.HALVES}
        self.state |= {f"trim_{half}{bit}": 1.2 * (bit == 5) for half in bench.HALVES for bit in range(6)}
        self.now = 0.0
        self.wave = {name: [] for name in ["time"] + bench.PROBES}
        self.cal_steps = self.split_steps = 0
        self.stops = []

    def apply(self, commands):
        for command in commands:
            match = re.match(r"alter v(\S+) dc = (\S+)$", command)
            assert match, command
            self.state[match.group(1)] = float(match.group(2))

    def code(self, half):
        return sum(1 << bit for bit in range(6) if self.state[f"trim_{half}{bit}"] > 0.6)

    def summer(self, half, cal):
        offset_ = self.cal_offsets[half] if cal else self.offsets[half]
        drive = 0.0 if cal else self.gain * self.state[f"centre_{half}"]
        return drive + (self.code(half) - 32) * LSB + offset_

    def summers(self, commands):
        self.apply(commands)
        return {half: self.summer(half, False) for half in bench.HALVES}

    def start(self, until):
        self.extend(until, counted=False)

    def extend(self, until, counted=True):
        cal = self.state["cal"] > 0.6
        times = np.arange(self.now + 1e-12, until + 5e-12, 1e-12)
        self.wave["time"].extend(times)
        for half in bench.HALVES:
            out = 0.15 if self.summer(half, cal) > 0 else -0.15
            self.wave[f"v(outp_{half})"].extend(np.full(times.size, out))
            self.wave[f"v(outn_{half})"].extend(np.full(times.size, -out))
            for leg in ("p", "n"):
                self.wave[f"v(sum{leg}_{half})"].extend(np.zeros(times.size))
                foot = (0.18 if cal else 0.34) - (0.01 if (half, leg) == ("odd", "n") else 0.0)
                self.wave[f"v(x{half}.foot{leg})"].extend(np.full(times.size, foot))
        self.now = times[-1]
        if not counted:
            return
        if cal:
            self.cal_steps += 1
        elif self.state["send"] == 0:
            self.split_steps += 1

    def advance(self, commands, until):
        self.apply(commands)
        self.stops.append(until)
        self.extend(until)
        return {name: np.array(values) for name, values in self.wave.items()}

    def finish(self):
        pass


@pytest.mark.parametrize("offsets", [{"even": 7.0e-3, "odd": -3.1e-3, "monitor": 20e-3},
                                     {"even": -20e-3, "odd": 0.4e-3, "monitor": -7.0e-3}])
def test_search_finds_known_offsets_before_and_after_trim(offsets):
    slicers = ModelSlicers(offsets)
    found = bench.search(slicers)
    assert slicers.cal_steps == 6 and slicers.split_steps == 1 + bench.SPLIT_STEPS
    assert slicers.stops[7] == pytest.approx(bench.STEPS.change(6 + bench.SETTLE_STEPS))
    assert slicers.stops[-1] == pytest.approx(bench.STEPS.change(6 + bench.SETTLE_STEPS + bench.SPLIT_STEPS))
    for half, value in offsets.items():
        code = found["searches"][half].code
        residual = (code - 32) * LSB + value
        assert -LSB < residual <= 0
        assert found["gain"][half] == pytest.approx(0.73)
        assert found["shift"][half] == pytest.approx((code - 32) * LSB)
        assert found["after"][half] == pytest.approx(-residual, abs=bench.SPLIT_RESOLUTION / 2 + 1e-9)
        assert found["after"][half] + found["shift"][half] == pytest.approx(-value, abs=bench.SPLIT_RESOLUTION / 2 + 1e-9)
    assert found["cal_foot"] == ("odd footn", pytest.approx(0.17))
    assert found["live_foot"] == ("odd footn", pytest.approx(0.33))
    assert not found["unresolved"] and found["undecided"] == 0


def test_search_sees_what_calibration_leaves_of_the_main_pair():
    # calibration sees no main-pair offset, so the trims null only the rest
    offsets = {"even": 9e-3, "odd": -2e-3, "monitor": 1e-3}
    cal = {"even": 4e-3, "odd": -2e-3, "monitor": 1e-3}
    found = bench.search(ModelSlicers(offsets, cal))
    code = found["searches"]["even"].code
    assert -LSB < (code - 32) * LSB + 4e-3 <= 0
    assert found["after"]["even"] == pytest.approx(-((code - 32) * LSB + 9e-3), abs=bench.SPLIT_RESOLUTION / 2 + 1e-9)
    assert offset.worst(found["after"])[0] == "even"


def test_search_runs_to_the_end_code_check_and_reports_an_unresolved_split():
    found = bench.search(ModelSlicers({"even": 80e-3, "odd": 0.0, "monitor": 0.0}))
    assert found["searches"]["even"].code == 0 and found["searches"]["even"].out_of_range is True
    assert set(found["unresolved"]) == {"even"}
    assert "below" in found["unresolved"]["even"]


# sampling window and loop delay

def test_zero_crossing_interpolates_between_slots():
    assert sampling.zero_crossing([0, 4e-12, 8e-12, 12e-12], [-0.3, -0.1, 0.3, 0.3]) == pytest.approx(5e-12)
    assert sampling.zero_crossing([12e-12, 0, 8e-12, 4e-12], [0.3, -0.3, 0.3, -0.1]) == pytest.approx(5e-12)


@pytest.mark.parametrize("values", [[0.3, 0.1, -0.3], [-0.3, 0.3, -0.3, 0.3], [-0.3, -0.2, -0.1]])
def test_zero_crossing_refuses_swapped_or_ragged_slots(values):
    with pytest.raises(MeasureError):
        sampling.zero_crossing(np.arange(len(values)) * 1e-12, values)


def test_window_width_and_centre():
    window = sampling.Window(setup=6e-12, hold=2e-12)
    assert window.width == pytest.approx(8e-12)
    assert window.centre == pytest.approx(-2e-12)


def test_window_averages_of_a_ramp_and_a_point():
    t = np.linspace(0, 100e-12, 1001)
    ramp = t * 1e9
    assert sampling.window_averages(t, ramp, [50e-12], 10e-12)[0] == pytest.approx(0.05)
    assert sampling.window_averages(t, ramp, [20e-12], 0.0)[0] == pytest.approx(0.02)
    with pytest.raises(MeasureError):
        sampling.window_averages(t, ramp, [99e-12], 10e-12)


def test_transition_times_pick_the_direction():
    t = np.linspace(0, 200e-12, 2001)
    wave = np.where(t < 50e-12, -0.1, np.where(t < 150e-12, 0.1, -0.1))
    assert sampling.transition_times(t, wave, 0.0, [55e-12], True, 20e-12)[0] == pytest.approx(50e-12, abs=1e-13)
    assert sampling.transition_times(t, wave, 0.0, [140e-12], False, 20e-12)[0] == pytest.approx(150e-12, abs=1e-13)
    with pytest.raises(MeasureError):
        sampling.transition_times(t, wave, 0.0, [55e-12], False, 20e-12)


def test_clock_to_output_and_tap_settling_of_synthetic_waves():
    t = np.arange(0, 600e-12, 0.25e-12)
    edges = np.array([100e-12, 350e-12])
    master = np.where(t < edges[0], -0.02, 0.3 * np.tanh((t - edges[0]) / 10e-12))
    master = np.where(t > edges[1], -0.3 * np.tanh((t - edges[1]) / 20e-12), master)
    delays = sampling.clock_to_output(t, master, edges, 60e-12)
    assert delays[0] == pytest.approx(10e-12 * np.arctanh(0.5 * np.tanh(6)), abs=0.5e-12)
    assert delays[1] == pytest.approx(20e-12 * np.arctanh(0.5 * np.tanh(3)), abs=0.5e-12)
    tap = np.where(t > 100e-12, 0.05 - 0.1 * np.clip((t - 100e-12) / 20e-12, 0, 1), 0.05)
    tap = np.where(t > 350e-12, -0.05 + 0.1 * np.clip((t - 350e-12) / 40e-12, 0, 1), tap)
    settling = sampling.tap_settling(t, master, tap, 50e-12, (0.05, -0.05))
    assert settling == pytest.approx([18e-12, 36e-12], abs=0.5e-12)


def test_undecided_master_and_unsettled_tap_raise():
    t = np.arange(0, 300e-12, 0.25e-12)
    with pytest.raises(MeasureError, match="not decided"):
        sampling.clock_to_output(t, np.where(t > 100e-12, 0.001, 0.3), [100e-12], 60e-12)
    master = np.where(t > 100e-12, 0.3, -0.3)
    with pytest.raises(MeasureError, match="never settles"):
        sampling.tap_settling(t, master, np.where(t > 100e-12, 0.0, 0.05), 50e-12, (0.05, -0.05))
