import numpy as np
import pytest

from stirna import sampling
from stirna.measure import MeasureError

CODES = [0, 1, 2, 3, 2, 1, 0]
STEP = 4e-10


def sweep_decisions(signs_per_step, per_step=4):
    edges = np.concatenate([k * STEP + (np.arange(per_step) + 0.5) * STEP / per_step
                            for k in range(len(signs_per_step))])
    decisions = np.concatenate([np.full(per_step, 0.2 * sign) for sign in signs_per_step])
    return decisions, edges


def test_code_decisions_average_each_step_after_the_skipped_edges():
    decisions, edges = sweep_decisions([-1, -1, 1, 1, 1, -1, -1])
    decisions[8] = -0.2
    found = sampling.code_decisions(decisions, edges, 0.0, STEP, CODES, 1)
    assert found[(2, 0)] == 1.0
    assert found[(1, 1)] == -1.0
    assert sampling.code_decisions(decisions, edges, 0.0, STEP, CODES, 0)[(2, 0)] == 0.5


def test_code_decisions_refuse_garbled_input():
    decisions, edges = sweep_decisions([-1, -1, 1, 1, 1, -1, -1])
    with pytest.raises(MeasureError):
        sampling.code_decisions(decisions[:-1], edges, 0.0, STEP, CODES, 1)
    with pytest.raises(MeasureError):
        sampling.code_decisions(decisions, edges, 0.0, STEP, CODES, 4)
    decisions[3] = np.nan
    with pytest.raises(MeasureError):
        sampling.code_decisions(decisions, edges, 0.0, STEP, CODES, 1)


def test_code_levels_read_the_second_half_of_each_step():
    t = np.linspace(0, len(CODES) * STEP, 701)
    wave = 1e-3 * np.array(CODES)[np.minimum((t // STEP).astype(int), len(CODES) - 1)]
    wave = np.where((t % STEP) < STEP / 2, 0.5, wave)
    found = sampling.code_levels(t, wave, 0.0, STEP, CODES)
    assert found[(3, 0)] == pytest.approx(3e-3)
    assert found[(1, 1)] == pytest.approx(1e-3)
    with pytest.raises(MeasureError):
        sampling.code_levels(t[:3], wave[:3], 0.0, STEP, CODES)


def test_switching_codes_up_and_down():
    found = {(0, 0): -1, (1, 0): -1, (2, 0): 1, (3, 0): 1, (2, 1): 1, (1, 1): 1, (0, 1): -1}
    assert sampling.switching_codes(found, CODES) == (2, 1)
    swapped = {(0, 0): -1, (1, 0): 1, (2, 0): 1, (3, 0): 1, (2, 1): 1, (1, 1): -1, (0, 1): -1}
    assert sampling.switching_codes(swapped, CODES) == (1, 2)


def test_switching_codes_refuse_a_stuck_or_wavering_slicer():
    stuck = {key: -1 for key in [(0, 0), (1, 0), (2, 0), (3, 0), (2, 1), (1, 1), (0, 1)]}
    with pytest.raises(MeasureError):
        sampling.switching_codes(stuck, CODES)
    wavering = {(0, 0): -1, (1, 0): 1, (2, 0): -1, (3, 0): 1, (2, 1): 1, (1, 1): 1, (0, 1): -1}
    with pytest.raises(MeasureError):
        sampling.switching_codes(wavering, CODES)
    inverted = {(0, 0): 1, (1, 0): 1, (2, 0): -1, (3, 0): -1, (2, 1): -1, (1, 1): -1, (0, 1): 1}
    with pytest.raises(MeasureError):
        sampling.switching_codes(inverted, CODES)
    with pytest.raises(MeasureError):
        sampling.switching_codes({(0, 0): -1}, CODES)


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


def test_worst_sample_takes_the_larger_in_either_order():
    assert sampling.worst_sample([2e-3, 4e-3]) == 4e-3
    assert sampling.worst_sample([4e-3, 2e-3]) == 4e-3
    with pytest.raises(MeasureError):
        sampling.worst_sample([4e-3, -1e-3])
    with pytest.raises(MeasureError):
        sampling.worst_sample([])


def test_switching_codes_with_the_top_code_held_twice():
    codes = [0, 1, 2, 2, 1, 0]
    found = {(0, 0): -1, (1, 0): -1, (2, 0): 1, (2, 1): 1, (1, 1): -1, (0, 1): -1}
    assert sampling.switching_codes(found, codes) == (2, 2)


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
