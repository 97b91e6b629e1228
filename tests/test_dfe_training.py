import numpy as np
import pytest

from stirna import sampling
from stirna.measure import MeasureError


def sequence(count=64, seed=3):
    bits = np.where(np.random.default_rng(seed).random(count + 1) > 0.5, 1.0, -1.0)
    return bits[1:], bits[:-1]


# h1 fit


def test_fit_of_a_loop_with_every_decision_right():
    bits, previous = sequence()
    samples = 0.07 * bits + 0.09 * previous - 0.08 * previous + 0.002
    fit = sampling.h1_fit(samples, bits, previous, previous)
    assert fit.cursor == pytest.approx(0.07)
    assert fit.residual == pytest.approx(0.01)
    assert fit.right == 1.0


def test_fit_splits_the_tap_from_h1_where_decisions_go_wrong():
    bits, previous = sequence()
    decisions = previous.copy()
    decisions[np.arange(decisions.size) % 4 != 0] *= -1
    samples = 0.07 * bits + 0.012 * previous - 0.083 * decisions
    fit = sampling.h1_fit(samples, bits, previous, decisions)
    assert fit.cursor == pytest.approx(0.07)
    assert fit.residual == pytest.approx(0.012 - 0.083)
    assert fit.right == pytest.approx(0.25)

    # a plain mean of each sample times the last bit reads the opposite sign here
    assert np.mean(samples * previous) > 0 > fit.residual


def test_fit_keeps_sign_and_scale_of_the_residual():
    bits, previous = sequence()
    over = sampling.h1_fit(0.07 * bits - 0.02 * previous, bits, previous, previous)
    under = sampling.h1_fit(0.07 * bits + 0.04 * previous, bits, previous, previous)
    assert over.residual == pytest.approx(-0.02)
    assert under.residual == pytest.approx(0.04)


def test_fit_refuses_what_it_cannot_split():
    bits, previous = sequence()
    samples = 0.07 * bits
    with pytest.raises(MeasureError):
        sampling.h1_fit(samples, bits, previous, -previous)
    with pytest.raises(MeasureError):
        sampling.h1_fit(samples, bits, previous, np.ones(bits.size))
    with pytest.raises(MeasureError):
        sampling.h1_fit(samples, bits, bits, bits)


def test_fit_refuses_garbled_input():
    bits, previous = sequence()
    samples = 0.07 * bits
    with pytest.raises(MeasureError):
        sampling.h1_fit(samples[:-1], bits, previous, previous)
    with pytest.raises(MeasureError):
        sampling.h1_fit(samples, (bits + 1) / 2, previous, previous)
    with pytest.raises(MeasureError):
        sampling.h1_fit(np.where(bits > 0, np.nan, samples), bits, previous, previous)
    with pytest.raises(MeasureError):
        sampling.h1_fit(samples[:4], bits[:4], previous[:4], previous[:4])


# training steps


def test_step_lands_on_a_linear_residual():
    residual = lambda a1: 0.9 * (a1 - 0.1)  # noqa: E731
    assert sampling.next_post_cursor([(0.08, residual(0.08))], 0.9, 0.08) == pytest.approx(0.1)
    assert sampling.next_post_cursor([(0.12, residual(0.12))], 0.9, 0.08) == pytest.approx(0.1)


def test_runs_on_both_sides_bracket_the_next_one():
    history = [(0.02, -0.03), (0.2, 0.06), (0.08, -0.01)]
    assert sampling.next_post_cursor(history, 0.9, 0.08) == pytest.approx(0.08 + 0.12 * 0.01 / 0.07)
    assert sampling.next_post_cursor(history[::-1], 0.9, 0.08) == pytest.approx(0.08 + 0.12 * 0.01 / 0.07)


def test_slope_of_the_last_two_runs_and_its_limits():
    # a summer in compression: 0.3 mV a mV between the last two runs
    history = [(0.0, -0.05), (0.04, -0.038)]
    assert sampling.next_post_cursor(history, 0.8, 0.2) == pytest.approx(0.04 + 0.038 / 0.3)
    assert sampling.next_post_cursor(history, 2.0, 0.2) == pytest.approx(0.04 + 0.038 / 0.5)
    assert sampling.next_post_cursor(history, 0.8, 0.05) == pytest.approx(0.09)
    assert sampling.next_post_cursor([(0.1, 0.5)], 0.9, 0.08) == pytest.approx(0.02)


def test_training_steps_refuse_garbled_history():
    with pytest.raises(MeasureError):
        sampling.next_post_cursor([], 0.9, 0.08)
    with pytest.raises(MeasureError):
        sampling.next_post_cursor([(0.08, float("nan"))], 0.9, 0.08)
    with pytest.raises(MeasureError):
        sampling.next_post_cursor([(0.08, 0.01)], 0.0, 0.08)


# smallest resolved sample


def test_smallest_resolved_sample_leaves_out_bits_carried_by_the_master():
    samples = np.array([0.012, -0.0036, 0.0051, 0.02])
    right = np.array([True, True, True, True])
    assert sampling.smallest_resolved(samples, right) == (pytest.approx(0.0051), 1)
    assert sampling.smallest_resolved(samples[::-1], right) == (pytest.approx(0.0051), 1)
    assert sampling.smallest_resolved(2 * samples, right)[0] == pytest.approx(0.0102)


def test_smallest_resolved_sample_skips_wrong_decisions():
    samples = np.array([0.003, 0.0051, 0.02])
    assert sampling.smallest_resolved(samples, np.array([False, True, True])) == (pytest.approx(0.0051), 0)
    assert sampling.smallest_resolved(samples, np.array([True, True, True])) == (pytest.approx(0.003), 0)


def test_smallest_resolved_sample_refuses_garbled_input():
    with pytest.raises(MeasureError):
        sampling.smallest_resolved(np.array([-0.01, -0.02]), np.array([True, True]))
    with pytest.raises(MeasureError):
        sampling.smallest_resolved(np.array([0.01, np.nan]), np.array([True, True]))
    with pytest.raises(MeasureError):
        sampling.smallest_resolved(np.array([0.01, 0.02]), np.array([1, 1]))
    with pytest.raises(MeasureError):
        sampling.smallest_resolved(np.array([0.01, 0.02]), np.array([True]))
