import numpy as np
import pytest

from stirna import offset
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


def test_outputs_near_zero_are_undecided_in_either_sign():
    t = np.linspace(0, 4e-9, 401)
    latch = np.interp(t, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0.3, 0.03, -0.03, -0.3, -0.3])
    bits = offset.decisions(t, latch, [0.0, 1e-9, 2e-9, 3e-9], 0.05)
    assert bits.tolist() == [1, offset.UNDECIDED, offset.UNDECIDED, 0]
    # twice the level leaves 0.08 V undecided
    assert offset.decisions(t, np.full_like(t, 0.08), [1e-9], 0.1).tolist() == [offset.UNDECIDED]
    assert offset.decisions(t, np.full_like(t, -0.08), [1e-9], 0.05).tolist() == [0]


def test_outside_strobes_and_garbled_waveforms_raise():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError, match="outside"):
        offset.decisions(t, np.full_like(t, 0.3), [2e-9], 0.05)
    with pytest.raises(MeasureError):
        offset.decisions(t, np.full(50, 0.3), [0.5e-9], 0.05)
    with pytest.raises(MeasureError):
        offset.decisions(t[::-1], np.full_like(t, 0.3), [0.5e-9], 0.05)
    with pytest.raises(MeasureError):
        offset.decisions(t, np.full_like(t, np.nan), [0.5e-9], 0.05)
    with pytest.raises(MeasureError, match="positive"):
        offset.decisions(t, np.full_like(t, 0.3), [0.5e-9], 0.0)


@pytest.mark.parametrize("bits, expected", [([1, 1, 0], 1), ([0, 1, 0], 0), ([1, 0, 1, 0], 0), ([1], 1)])
def test_majority_needs_more_than_half(bits, expected):
    assert offset.majority(bits) == expected


U = offset.UNDECIDED


@pytest.mark.parametrize("bits, expected", [([1, 1, U], 1), ([U, 1, 1], 1), ([0, 0, U], 0), ([U, 0, 0], 0),
                                            ([1, 0, U], None), ([U, 0, 1], None), ([U], None), ([1, U, U], None),
                                            ([0, U, U], None), ([1, 1, 0, U], None), ([0, 0, 1, U], 0)])
def test_majority_is_open_only_where_undecided_strobes_could_tip_it(bits, expected):
    assert offset.majority(bits) == expected


@pytest.mark.parametrize("bits", [[], [1, 2, 0], [[1, 0]], [1, -2]])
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


def test_an_undecided_step_keeps_its_bit_and_the_search_ends_at_that_code():
    # undecided at code 40, which puts the summer 0.4 mV below its split
    def ones(code):
        return None if code == 40 else slicer(-10e-3 + 0.4e-3)(code)
    search = calibrate(ones)
    assert search.code == 40
    assert search.undecided == [40]
    assert search.tried[40] is None
    assert search.out_of_range is False


def test_an_undecided_end_code_is_in_range():
    def ones(code):
        return None if code == 0 else slicer(60e-3)(code)
    search = calibrate(ones)
    assert search.code == 0 and search.out_of_range is False and search.undecided == [0]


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


def latch(split, band):
    """1 above the split, 0 below, undecided within band of it."""
    def ones(level):
        if abs(level - split) < band:
            return None
        return int(level > split)
    return ones


def search_split(ones, **options):
    search = offset.SplitSearch(-24e-3, 24e-3, 0.5e-3, **options)
    while not search.done:
        search.record(ones(search.next_level()))
    return search


@pytest.mark.parametrize("split", [-6.02e-3, -0.01e-3, 3.01e-3, 12.02e-3])
def test_split_search_steps_past_a_narrow_undecided_band(split):
    # the bisection lands within 0.05 mV of each of these splits
    search = search_split(latch(split, 0.05e-3))
    assert search.undecided
    assert search.low < split < search.high
    assert search.high - search.low <= 0.5e-3
    assert abs(search.split - split) <= 0.25e-3
    assert search.bound >= abs(split)


@pytest.mark.parametrize("split", [-5.0e-3, 5.0e-3])
def test_a_wide_undecided_band_ends_the_search_on_its_far_edge(split):
    search = search_split(latch(split, 1e-3))
    assert search.untried() is None or len(search.undecided) == search.most_undecided
    assert not search.narrow
    assert search.low <= split - 1e-3 and search.high >= split + 1e-3
    farthest = max(abs(search.low), abs(search.high), *(abs(level) for level in search.undecided))
    assert search.bound == farthest
    assert abs(split) + 1e-3 <= search.bound <= abs(split) + 4e-3


def test_a_band_just_under_the_resolution_ends_within_the_trials():
    # Undecided from 4.19 to 4.64 mV: with the middle blocked, each decided step half a resolution
    # above it narrows the bracket towards the resolution without reaching it.
    def ones(level):
        if 4.19e-3 < level < 4.64e-3:
            return None
        return int(level >= 4.64e-3)
    endless = search_split(ones, most_undecided=1000, most_trials=1000)
    assert endless.trials > 40
    search = search_split(ones, most_undecided=1000)
    assert search.trials == search.most_trials
    assert search.low <= 4.19e-3 and search.high >= 4.64e-3
    assert search.bound >= 4.64e-3


def test_bound_takes_an_undecided_level_beyond_the_bracket_in_either_sign():
    for sign in (1, -1):
        search = offset.SplitSearch(-24e-3, 24e-3, 0.5e-3)
        search.undecided.append(sign * 6e-3)
        search.low, search.high = sorted((sign * 4.75e-3, sign * 4.5e-3))
        search.ones = search.zeros = True
        assert search.done
        assert search.bound == pytest.approx(6e-3)
        assert search.split == pytest.approx(sign * 4.625e-3)


def test_bound_is_the_middle_without_undecided_trials():
    search = search_split(latch(-3.3e-3, 0.0))
    assert not search.undecided
    assert search.bound == pytest.approx(abs(search.split))


def test_a_latch_undecided_everywhere_never_gives_a_split():
    search = search_split(lambda level: None)
    with pytest.raises(MeasureError, match="every decision"):
        search.split


def test_split_search_refuses_a_garbled_majority():
    search = offset.SplitSearch(-24e-3, 24e-3, 0.5e-3)
    with pytest.raises(MeasureError):
        search.record(2)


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
