import numpy as np
import pytest

from stirna import offset, sampling
from stirna.measure import MeasureError

LSB = 1.2e-3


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


@pytest.mark.parametrize("bits, expected", [([1, 1, 0], 1), ([0, 1, 0], 0), ([1, 0, 1, 0], 0), ([1], 1)])
def test_majority_needs_more_than_half(bits, expected):
    assert offset.majority(bits) == expected


@pytest.mark.parametrize("bits", [[], [1, 2, 0], [[1, 0]]])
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


def test_threshold_runs_take_the_lowest_pass_above_the_highest_fail():
    passes = [(80e-3, 50e-3), (40e-3, 8e-3), (39e-3, 5e-3), (37e-3, 2e-3)]
    fails = [(38e-3, -1e-3), (32e-3, -0.16)]
    passing, failing, slope = sampling.threshold_runs(passes, fails, 0.9)
    assert passing == (39e-3, 5e-3) and failing == (38e-3, -1e-3)
    assert slope == pytest.approx(3.0)
    _, _, flat = sampling.threshold_runs([(40e-3, 8e-3), (44e-3, 8.4e-3)], fails, 0.9)
    assert flat == pytest.approx(0.9)


def test_threshold_runs_refuse_missing_sides():
    with pytest.raises(MeasureError):
        sampling.threshold_runs([], [(38e-3, -1e-3)], 1.0)
    with pytest.raises(MeasureError):
        sampling.threshold_runs([(30e-3, 1e-3)], [(38e-3, -1e-3)], 1.0)
