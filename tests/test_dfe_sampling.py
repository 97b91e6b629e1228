import numpy as np
import pytest

from stirna import sampling
from stirna.measure import MeasureError


# sampling window and clock-to-output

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


def test_transition_times_pick_the_direction():
    t = np.linspace(0, 200e-12, 2001)
    wave = np.where(t < 50e-12, -0.1, np.where(t < 150e-12, 0.1, -0.1))
    assert sampling.transition_times(t, wave, 0.0, [55e-12], True, 20e-12)[0] == pytest.approx(50e-12, abs=1e-13)
    assert sampling.transition_times(t, wave, 0.0, [140e-12], False, 20e-12)[0] == pytest.approx(150e-12, abs=1e-13)
    with pytest.raises(MeasureError):
        sampling.transition_times(t, wave, 0.0, [55e-12], False, 20e-12)


def test_clock_to_output_of_synthetic_waves():
    t = np.arange(0, 600e-12, 0.25e-12)
    edges = np.array([100e-12, 350e-12])
    master = np.where(t < edges[0], -0.02, 0.3 * np.tanh((t - edges[0]) / 10e-12))
    master = np.where(t > edges[1], -0.3 * np.tanh((t - edges[1]) / 20e-12), master)
    delays = sampling.clock_to_output(t, master, edges, 60e-12)
    assert delays[0] == pytest.approx(10e-12 * np.arctanh(0.5 * np.tanh(6)), abs=0.5e-12)
    assert delays[1] == pytest.approx(20e-12 * np.arctanh(0.5 * np.tanh(3)), abs=0.5e-12)


def test_undecided_master_raises():
    t = np.arange(0, 300e-12, 0.25e-12)
    with pytest.raises(MeasureError, match="not decided"):
        sampling.clock_to_output(t, np.where(t > 100e-12, 0.001, 0.3), [100e-12], 60e-12)


# sensitivity search

def test_resolved_needs_the_right_sign_and_half_the_swing():
    values = np.array([0.3, 0.1, -0.3, 0.16])
    assert list(sampling.resolved(values, 0.3, 0.5)) == [True, False, False, True]
    assert list(sampling.resolved(values, 0.6, 0.5)) == [True, False, False, False]
    with pytest.raises(MeasureError):
        sampling.resolved([0.3, np.nan], 0.3, 0.5)
    with pytest.raises(MeasureError):
        sampling.resolved(values, -0.3, 0.5)


def test_bisection_finds_a_known_threshold():
    search = sampling.Bisection(0.0, 0.1)
    for _ in range(7):
        level = search.next_level()
        search.record(level, level >= 0.0371)
    assert search.passing - search.failing == pytest.approx(0.1 / 128)
    assert search.failing < 0.0371 <= search.passing
    doubled = sampling.Bisection(0.0, 0.1)
    for _ in range(7):
        level = doubled.next_level()
        doubled.record(level, level >= 2 * 0.0371)
    assert doubled.passing == pytest.approx(2 * search.passing, abs=1e-3)


def test_bisection_refuses_levels_outside_its_bracket():
    with pytest.raises(MeasureError):
        sampling.Bisection(0.1, 0.0)
    search = sampling.Bisection(0.0, 0.1)
    with pytest.raises(MeasureError):
        search.record(0.2, True)
    assert search.failing is None and search.passing == 0.1


def test_bisection_that_never_passes_stays_at_its_top():
    search = sampling.Bisection(-0.012, 0.012)
    for _ in range(5):
        search.record(search.next_level(), False)
    assert search.passing == search.top == 0.012
    assert search.failing == pytest.approx(0.012 - 0.024 / 32)


def test_worst_sample_takes_the_larger_in_either_order():
    assert sampling.worst_sample([2e-3, 4e-3]) == 4e-3
    assert sampling.worst_sample([4e-3, 2e-3]) == 4e-3
    assert sampling.worst_sample([4e-3, -1e-3]) == 4e-3
    assert sampling.worst_sample([-1e-3, 4e-3]) == 4e-3
    for samples in ([-4e-3, -1e-3], [0.0, -1e-3], [], [4e-3, np.nan]):
        with pytest.raises(MeasureError):
            sampling.worst_sample(samples)


# summer step and tap settling

def test_rise_time_of_a_ramp():
    t = np.linspace(0, 200e-12, 2001)
    ramp = np.clip((t - 50e-12) / 40e-12, 0, 1) * 0.1 - 0.05
    assert sampling.rise_time(t, ramp, 20e-12, -0.05, 0.05) == pytest.approx(32e-12, abs=0.2e-12)
    slower = np.clip((t - 50e-12) / 80e-12, 0, 1) * 0.1 - 0.05
    assert sampling.rise_time(t, slower, 20e-12, -0.05, 0.05) == pytest.approx(64e-12, abs=0.2e-12)
    assert sampling.rise_time(t, -ramp, 20e-12, 0.05, -0.05) == pytest.approx(32e-12, abs=0.2e-12)


def test_rise_time_refuses_a_step_that_never_comes():
    t = np.linspace(0, 200e-12, 2001)
    ramp = np.clip((t - 50e-12) / 40e-12, 0, 1) * 0.1 - 0.05
    with pytest.raises(MeasureError):
        sampling.rise_time(t, ramp, 20e-12, 0.05, -0.05)
    with pytest.raises(MeasureError):
        sampling.rise_time(t, ramp, 150e-12, -0.05, 0.05)
    with pytest.raises(MeasureError):
        sampling.rise_time(t, ramp, 20e-12, 0.05, 0.05)


def test_settled_at_finds_the_ninety_percent_point():
    t = np.linspace(0, 200e-12, 2001)
    tau = 10e-12
    wave = 0.05 - 0.1 * (1 - np.exp(-np.clip(t - 50e-12, 0, None) / tau))
    assert sampling.settled_at(t, wave, 0.05, -0.05, 40e-12) == pytest.approx(50e-12 + tau * np.log(10), abs=0.2e-12)
    slower = 0.05 - 0.1 * (1 - np.exp(-np.clip(t - 50e-12, 0, None) / (2 * tau)))
    assert sampling.settled_at(t, slower, 0.05, -0.05, 40e-12) == pytest.approx(50e-12 + 2 * tau * np.log(10),
                                                                                abs=0.2e-12)
    assert sampling.settled_at(t, wave, 0.05, -0.05, 150e-12) == 150e-12


def test_settled_at_refuses_a_step_the_wrong_way_or_none():
    t = np.linspace(0, 200e-12, 2001)
    wave = 0.05 - 0.1 * (1 - np.exp(-np.clip(t - 50e-12, 0, None) / 10e-12))
    with pytest.raises(MeasureError):
        sampling.settled_at(t, 0.1 - wave, 0.05, -0.05, 40e-12)
    with pytest.raises(MeasureError):
        sampling.settled_at(t, wave, 0.05, 0.05, 40e-12)
    with pytest.raises(MeasureError):
        sampling.settled_at(t, np.full_like(t, 0.05), 0.05, -0.05, 40e-12)
