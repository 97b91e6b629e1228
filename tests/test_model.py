import json
from pathlib import Path

import numpy as np
import pytest

from stirna import measure, prbs
from stirna.model import (
    DATA_ORDER,
    Codes,
    Link,
    ModelError,
    PulseSet,
    best_setting,
    budget,
    decision_band,
    error_map,
    error_rate,
    eye_errors,
    format_budget,
    isi_distribution,
    jitter_weights,
    lane_offset,
    load_setting,
    main,
    model_eye,
    monitor_bathtub,
    open_run,
    peak_distortion,
    peak_distortion_eyes,
    response_from_waveform,
    sample_distribution,
    sampling_phase,
    save_setting,
    slicer_offsets,
    summer_noise,
    summer_waveform,
    timing_margin,
    trims_for_transistors,
)

CASES = Path(__file__).parent / "cases"
SYNTHETIC = CASES / "pulses_synthetic.json"
UI = 62.5e-12
DT = UI / 16
PHASE = 2 * UI


def cursor_response(cursors, phase=PHASE, scale=1.0, shapes=None):
    """Response with the given cursors k UI after phase (V), linear between samples.

    A cursor is one sample unless shapes gives it a list of samples centred on it.
    """
    samples = np.zeros(16 * 64)
    for k, value in cursors.items():
        shape = np.array((shapes or {}).get(k, [1.0]))
        centre = round((phase + k * UI) / DT)
        samples[centre - shape.size // 2:centre + shape.size // 2 + 1] = scale * value * shape
    return samples


def cursor_pulses(cursors, phase=PHASE, tap_lsb=1e-3, trim_lsb=1e-3, threshold_lsb=5e-3,
                  noise=0.0, sensitivity=0.0, window=0.08, scale=1.0, offsets=(0.0, 0.0, 0.0),
                  shapes=None, by_code=None):
    """Pulse set whose every code has the given cursors, or by_code's for the codes it names."""
    samples = cursor_response(cursors, phase, scale, shapes)
    responses = {code: samples.copy() for code in range(16)}
    for code, other in (by_code or {}).items():
        responses[code] = cursor_response(other, phase, scale, shapes)
    long = np.zeros(16 * 300)
    long[:samples.size] = responses[8]
    return PulseSet(generator="tests/test_model.py", corner="cursors", ui_s=UI, dt_s=DT,
                    codes=responses, long_code=8, long=long,
                    tap_lsb_v=tap_lsb, trim_lsb_v=trim_lsb, threshold_lsb_v=threshold_lsb,
                    summer_noise_v={code: noise for code in range(16)}, noise_band_hz=20e9,
                    sensitivity_v=sensitivity, window_ui=window, offsets_v=offsets)


def quiet_link(pulses, **options):
    return Link(pulses, PHASE, noise_input_v=0.0, jitter_s=0.0, **options)


def codes(ctle=5, tap=0, trim_even=32, trim_odd=32, trim_monitor=32, threshold=32, **flags):
    return Codes(ctle, tap, trim_even, trim_odd, trim_monitor, threshold, **flags)


# Pulse set file

def test_synthetic_set_loads_and_round_trips(tmp_path):
    pulses = PulseSet.load(SYNTHETIC)
    assert pulses.generator == "tests/cases/make_pulses.py"
    assert pulses.ui_s == UI and pulses.dt_s == DT
    assert all(pulses.codes[code].size * DT >= 60 * UI for code in range(16))
    assert pulses.long.size * DT >= 300 * UI
    pulses.save(tmp_path / "copy.json")
    again = PulseSet.load(tmp_path / "copy.json")
    assert np.array_equal(again.codes[7], pulses.codes[7])
    assert again.summer_noise_v == pulses.summer_noise_v


def test_short_response_continues_with_the_scaled_long_tail():
    pulses = PulseSet.load(SYNTHETIC)
    short = pulses.codes[3]
    whole = pulses.response(3)
    assert whole.size == pulses.long.size
    assert np.array_equal(whole[:short.size], short)
    last = slice(short.size - 16, short.size)
    ratio = np.dot(short[last], pulses.long[last]) / np.dot(pulses.long[last], pulses.long[last])
    assert np.allclose(whole[short.size:], ratio * pulses.long[short.size:])
    assert np.array_equal(pulses.response(pulses.long_code), pulses.long)


def synthetic_table():
    return json.loads(SYNTHETIC.read_text())


@pytest.mark.parametrize(
    "garble",
    [
        lambda table: table.pop("tap_lsb_v"),
        lambda table: table.pop("summer_noise_v"),
        lambda table: table["codes"].pop("15"),
        lambda table: table["codes"]["4"].__setitem__(10, "0.1"),
        lambda table: table["codes"]["4"].__setitem__(10, None),
        lambda table: table["long"].__setitem__(3, float("nan")),
        lambda table: table.__setitem__("long", table["long"][:16 * 299]),
        lambda table: table["codes"].__setitem__("2", table["codes"]["2"][:16 * 59]),
        lambda table: table.__setitem__("long_code", 16),
        lambda table: table.__setitem__("tap_lsb_v", -1e-3),
        lambda table: table["summer_noise_v"].__setitem__("3", -1e-3),
        lambda table: table.__setitem__("offsets_v", [0.0, 0.0]),
        lambda table: table.__setitem__("ui_s", "62.5p"),
    ],
)
def test_garbled_pulse_set_fails(tmp_path, garble):
    table = synthetic_table()
    garble(table)
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(table))
    with pytest.raises(ModelError):
        PulseSet.load(path)


def test_missing_or_unreadable_pulse_file_fails(tmp_path):
    with pytest.raises(ModelError):
        PulseSet.load(tmp_path / "absent.json")
    (tmp_path / "cut.json").write_text(SYNTHETIC.read_text()[:5000])
    with pytest.raises(ModelError):
        PulseSet.load(tmp_path / "cut.json")
    (tmp_path / "list.json").write_text("[1, 2, 3]")
    with pytest.raises(ModelError):
        PulseSet.load(tmp_path / "list.json")


def test_cursors_sample_the_response_a_ui_apart():
    pulses = cursor_pulses({-1: 0.01, 0: 0.1, 1: 0.03, 3: -0.02})
    assert np.allclose(pulses.cursors(0, PHASE, 5), [0.1, 0.03, 0.0, -0.02, 0.0])
    assert np.allclose(pulses.precursors(0, PHASE), [0.01, 0.0])
    assert np.allclose(pulses.cursors(0, PHASE + DT / 2, 1), 0.05)
    with pytest.raises(ModelError):
        pulses.cursors(0, -1e-12)
    with pytest.raises(ModelError):
        pulses.cursors(16, PHASE)


@pytest.mark.parametrize("field, value", [("ctle", 16), ("ctle", -1), ("tap", 64), ("trim_odd", -1),
                                          ("threshold", 64), ("trim_even", 3.0), ("cal_mode", 2)])
def test_codes_out_of_range_fail(field, value):
    values = dict(ctle=1, tap=0, trim_even=32, trim_odd=32, trim_monitor=32, threshold=32)
    values[field] = value
    with pytest.raises(ModelError):
        Codes(**values)


# Link

def test_lane_offsets():
    assert [lane_offset(line) for line in range(8)] == [0, 2, 4, 6, 1, 3, 5, 7]
    with pytest.raises(ModelError):
        lane_offset(8)


def test_main_cursor_alone_gives_data_equal_to_sent_and_monitor_equal_to_line_0():
    link = quiet_link(cursor_pulses({0: 0.1}))
    for _ in range(20):
        data, monitor = link.word(codes())
        assert data.dtype == np.uint8 and data.shape == (64,)
        assert monitor.dtype == np.uint8 and monitor.shape == (8,)
        assert np.array_equal(data, link.sent())
        assert np.array_equal(monitor, data[:8])


def test_sent_bits_follow_the_stated_line_order():
    link = quiet_link(cursor_pulses({0: 0.1}))
    sequence = prbs.prbs7(127 * 64)
    for word in range(3):
        link.word(codes())
        sent = link.sent()
        for line in range(8):
            for k in range(8):
                assert sent[8 * line + k] == sequence[64 * word + 8 * k + lane_offset(line)]


def test_summer_sample_is_the_sum_over_cursors():
    cursors = {-1: 0.008, 0: 0.1, 1: 0.03, 2: -0.012, 5: 0.006}
    link = quiet_link(cursor_pulses(cursors))
    for _ in range(4):
        link.word(codes(tap=30))
    symbols = 2.0 * prbs.prbs7(127).astype(float) - 1.0
    for i in range(64):
        n = 3 * 64 + i
        expected = sum(value * symbols[(n - k) % 127] for k, value in cursors.items())
        assert link.samples[i] == pytest.approx(expected, abs=1e-12)


def test_tap_removes_a_postcursor_larger_than_the_main_one():
    # h1 of 120 mV beats a 100 mV main cursor, so without the tap every isolated bit is lost.
    pulses = cursor_pulses({0: 0.1, 1: 0.12}, tap_lsb=2e-3)
    errors = {}
    for tap in (0, 60):
        link = quiet_link(pulses)
        errors[tap] = sum(np.count_nonzero(link.word(codes(tap=tap))[0] != link.sent()) for _ in range(20))
    assert errors[60] == 0
    assert errors[0] > 100


def test_cal_mode_decisions_follow_offset_and_trim_alone():
    pulses = cursor_pulses({0: 0.1, 1: 0.03}, sensitivity=0.5e-3)
    link = quiet_link(pulses, offsets_v=(3e-3, -2e-3, 1e-3), frontend_offset_v=20e-3)
    even_lines, odd_lines = slice(0, 32), slice(32, 64)

    data, monitor = link.word(codes(cal_mode=True, tap=40))
    assert np.all(data[even_lines] == 1) and np.all(data[odd_lines] == 0) and np.all(monitor == 1)

    data, monitor = link.word(codes(cal_mode=True, trim_even=28, trim_odd=35, trim_monitor=30))
    assert np.all(data[even_lines] == 0) and np.all(data[odd_lines] == 1) and np.all(monitor == 0)

    # The threshold moves the monitor the other way from its trim.
    data, monitor = link.word(codes(cal_mode=True, trim_monitor=30, threshold=31))
    assert np.all(monitor == 1)


def test_sensitivity_draws_decisions_from_the_seeded_generator():
    pulses = cursor_pulses({0: 0.1}, sensitivity=1e-3)
    runs = []
    for seed in (7, 7, 8):
        link = quiet_link(pulses, seed=seed)
        runs.append(np.concatenate([link.word(codes(cal_mode=True))[0] for _ in range(8)]))
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])
    assert 0.4 < runs[0].mean() < 0.6


def test_prbs7_link_pattern_has_period_127():
    link = quiet_link(cursor_pulses({0: 0.1}))
    order = np.argsort(DATA_ORDER)
    bits = []
    for _ in range(6):
        link.word(codes())
        bits.append(link.sent()[order])
    bits = np.concatenate(bits)
    assert np.array_equal(bits[:127], bits[127:254])
    assert int(bits[:127].sum()) == 64


def gf2_power(matrix, exponent):
    result = np.eye(matrix.shape[0], dtype=np.int64)
    while exponent:
        if exponent & 1:
            result = result @ matrix % 2
        matrix = matrix @ matrix % 2
        exponent >>= 1
    return result


def test_prbs31_link_pattern_follows_its_polynomial_and_period():
    link = Link(cursor_pulses({0: 0.1}), PHASE, pattern="prbs31", noise_input_v=0.0, jitter_s=0.0)
    order = np.argsort(DATA_ORDER)
    bits = []
    for _ in range(300):
        link.word(codes())
        bits.append(link.sent()[order])
    bits = np.concatenate(bits).astype(int)

    # x^31 + x^28 + 1 across word and pattern-chunk boundaries
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])
    assert not np.array_equal(bits[28:], bits[:-28] ^ bits[3:-25])

    # The state steps by a companion matrix; 2^31 - 1 is prime, so an order dividing it is exactly it.
    step = np.zeros((31, 31), dtype=np.int64)
    step[:30, 1:] = np.eye(30, dtype=np.int64)
    step[30, 0] = step[30, 3] = 1
    state = bits[:31]
    assert np.array_equal(step @ state % 2, bits[1:32])
    assert np.array_equal(gf2_power(step, 2**31 - 1), np.eye(31, dtype=np.int64))
    assert not np.array_equal(step, np.eye(31, dtype=np.int64))


def test_set_pulses_changes_the_link_from_the_next_word():
    link = quiet_link(cursor_pulses({0: 0.1}))
    link.word(codes())
    link.set_pulses(cursor_pulses({0: -0.1}))
    data, _ = link.word(codes())
    assert np.array_equal(data, 1 - link.sent())


def test_link_rejects_bad_arguments():
    pulses = cursor_pulses({0: 0.1})
    with pytest.raises(ModelError):
        Link(pulses, PHASE, pattern="prbs9")
    with pytest.raises(ModelError):
        Link(pulses, -1e-12)
    with pytest.raises(ModelError):
        Link(pulses, PHASE, offsets_v=(0.0, 0.0))
    with pytest.raises(ModelError):
        quiet_link(pulses).word((5, 0, 32, 32, 32, 32))


# Peak distortion

def test_main_cursor_alone_gives_twice_the_main_cursor():
    pulses = cursor_pulses({0: 0.1})
    assert peak_distortion(pulses, 4, 0, PHASE).eye_v == pytest.approx(0.2, abs=1e-15)
    distribution = sample_distribution(pulses, 4, 0, PHASE, noise_input_v=0.0)
    assert distribution.sigma_v == 0.0
    assert distribution.eye_height(1e-12) == pytest.approx(0.2, abs=1e-15)
    assert distribution.error_rate([0.0, 0.0999, 0.1001])[0] == 0.0
    assert distribution.error_rate([0.1001])[0] == pytest.approx(0.5)


def test_tap_on_and_off_change_the_eye_by_twice_h1():
    pulses = cursor_pulses({0: 0.1, 1: 0.03, 2: -0.01})
    eyes = {tap: peak_distortion(pulses, 4, tap, PHASE).eye_v for tap in (0, 30, 40)}
    assert eyes[0] == pytest.approx(0.12, abs=1e-12)
    assert eyes[30] == pytest.approx(0.18, abs=1e-12)
    assert eyes[40] == pytest.approx(0.16, abs=1e-12)
    heights = {tap: sample_distribution(pulses, 4, tap, PHASE, noise_input_v=0.0).eye_height()
               for tap in (0, 30)}
    assert heights[30] - heights[0] == pytest.approx(0.06, abs=1e-6)
    assert heights[0] == pytest.approx(0.12, abs=1e-6)


def test_a_doubled_pulse_or_a_swapped_tap_sign_moves_the_figures_clearly():
    right = peak_distortion(cursor_pulses({0: 0.1, 1: 0.03, 2: -0.01}), 4, 30, PHASE).eye_v
    doubled = peak_distortion(cursor_pulses({0: 0.1, 1: 0.03, 2: -0.01}, scale=2.0), 4, 30, PHASE).eye_v
    swapped = peak_distortion(cursor_pulses({0: 0.1, 1: -0.03, 2: -0.01}), 4, 30, PHASE).eye_v
    assert right == pytest.approx(0.18, abs=1e-12)
    assert abs(doubled - right) > 0.05
    assert abs(swapped - right) > 0.05


def test_other_cursors_close_the_eye_whatever_their_sign():
    for h2 in (0.01, -0.01):
        for pre in (0.004, -0.004):
            pulses = cursor_pulses({-1: pre, 0: 0.1, 2: h2})
            assert peak_distortion(pulses, 2, 0, PHASE).eye_v == pytest.approx(0.172, abs=1e-12)


@pytest.mark.parametrize("better, worse", [(3, 9), (9, 3)])
def test_search_keeps_the_better_code_in_either_order(better, worse):
    pulses = cursor_pulses({0: 0.05}, by_code={better: {0: 0.1, 1: 0.02}, worse: {0: 0.1, 1: 0.02, 3: 0.01}})
    setting = best_setting(pulses, ctles=[3, 9], step_s=DT)
    assert setting.ctle == better
    assert setting.tap == 20
    assert setting.phase_s == pytest.approx(PHASE)
    assert setting.eye_v == pytest.approx(0.2, abs=1e-12)


@pytest.mark.parametrize("h1, tap", [(0.0121, 12), (0.0449, 45), (0.0, 0), (-0.01, 0), (0.09, 63)])
def test_search_picks_the_tap_nearest_h1(h1, tap):
    pulses = cursor_pulses({0: 0.1, 1: h1})
    assert best_setting(pulses, ctles=[0], phases=[PHASE]).tap == tap


def test_search_finds_the_peak_phase_before_or_after_the_grid_centre():
    shape = [0.25, 0.5, 0.75, 1.0, 0.75, 0.5, 0.25]
    for shift in (-2, 3):
        pulses = cursor_pulses({0: 0.1}, phase=PHASE + shift * DT, shapes={0: shape})
        setting = best_setting(pulses, ctles=[0], phases=PHASE + DT * np.arange(-5, 6))
        assert setting.phase_s == pytest.approx(PHASE + shift * DT)
        assert setting.eye_v == pytest.approx(0.2, abs=1e-12)
    eyes = peak_distortion_eyes(pulses, 0, 0, PHASE + DT * np.arange(1, 6))
    assert np.allclose(eyes, 0.2 * np.array([0.5, 0.75, 1.0, 0.75, 0.5]))


# Statistical eye

def test_isi_distribution_is_the_exact_convolution():
    values, probability = isi_distribution([1.0, 2.0], 1.0)
    assert np.array_equal(values, [-3.0, -1.0, 1.0, 3.0])
    assert np.allclose(probability, 0.25)
    values, probability = isi_distribution([1.0, 1.0, 1.0], 0.5)
    assert np.allclose(values, [-3.0, -1.0, 1.0, 3.0])
    assert np.allclose(probability, [1 / 8, 3 / 8, 3 / 8, 1 / 8])


def gaussian_tail(x):
    from math import erfc, sqrt

    return 0.5 * erfc(x / sqrt(2))


def test_noise_gives_the_gaussian_tail_of_the_main_cursor():
    pulses = cursor_pulses({0: 0.01}, noise=1.5e-3)
    distribution = sample_distribution(pulses, 0, 0, PHASE, noise_input_v=2e-3)
    assert distribution.sigma_v == pytest.approx(3e-3)
    rate = distribution.error_rate([0.0, 0.004])
    assert rate[0] == pytest.approx(gaussian_tail(0.01 / 3e-3), rel=1e-9)
    expected = 0.5 * (gaussian_tail(0.006 / 3e-3) + gaussian_tail(0.014 / 3e-3))
    assert rate[1] == pytest.approx(expected, rel=1e-9)
    deep = sample_distribution(pulses, 0, 0, PHASE, noise_input_v=1e-3 / 1.5 * 0.7).error_rate([0.0])[0]
    assert deep == pytest.approx(gaussian_tail(0.01 / 0.7e-3), rel=1e-6)


def test_jitter_moves_the_sample_through_the_pulse_slope():
    # The main cursor sits on a ramp of 50 mV a sample step, straight for two samples either side,
    # so jitter adds slope x jitter rms to the 3 mV rms of noise.
    slope = 0.05 / DT
    pulses = cursor_pulses({0: 0.1}, noise=3e-3, shapes={0: [0.0, 0.5, 1.0, 1.5, 2.0]})
    for jitter in (0.5e-12, 0.25e-12):
        rate = error_rate(pulses, 0, 0, PHASE, threshold_v=0.09, jitter_s=jitter)
        expected = 0.5 * gaussian_tail(0.01 / np.hypot(3e-3, slope * jitter))
        assert rate == pytest.approx(expected, rel=0.02)


def test_jitter_weights_have_the_stated_rms():
    offsets, weights = jitter_weights(0.5e-12, 0.125e-12)
    assert weights.sum() == pytest.approx(1.0)
    assert np.sqrt(weights @ offsets ** 2) == pytest.approx(0.5e-12, rel=1e-3)
    assert np.array_equal(jitter_weights(0.0, 1e-12)[1], [1.0])


def test_error_map_needs_evenly_spaced_phases():
    pulses = cursor_pulses({0: 0.1}, noise=1e-3)
    with pytest.raises(ModelError):
        error_map(pulses, 0, 0, [PHASE, PHASE + 1e-12, PHASE + 3e-12])


def test_offset_shifts_both_symbols_and_leaves_the_eye_height():
    pulses = cursor_pulses({0: 0.1, 1: 0.02})
    for offset in (0.01, -0.01):
        distribution = sample_distribution(pulses, 0, 0, PHASE, noise_input_v=0.0, offset_v=offset)
        assert distribution.eye_height() == pytest.approx(0.16, abs=1e-6)
        assert distribution.error_rate([offset])[0] == 0.0
        assert distribution.error_rate([offset + np.sign(offset) * 0.085])[0] == pytest.approx(0.25)
        assert distribution.error_rate([offset + np.sign(offset) * 0.125])[0] == pytest.approx(0.5)


def test_open_run_places_both_ends_between_grid_points():
    axis = np.arange(7.0)
    values = np.array([10.0, 4.0, 1.0, 0.0, 2.0, 3.0, 8.0])
    assert open_run(values, axis, 3, 3.0) == pytest.approx((1 + 1 / 3, 5.0))
    assert open_run(values[::-1], axis, 3, 3.0) == pytest.approx((1.0, 5 - 1 / 3))
    plateau = np.array([10.0, 3.0, 3.0, 0.0, 3.0, 3.0, 8.0])
    assert open_run(plateau, axis, 3, 3.0) == pytest.approx((1.0, 5.0))
    assert open_run(plateau, axis, 3, 3.0, strict=True) == pytest.approx((2.0, 4.0))
    with pytest.raises(ModelError):
        open_run(np.zeros(5), np.arange(5.0), 2, 1.0)


# Synthetic set: reference figures

def synthetic():
    return PulseSet.load(SYNTHETIC)


def test_synthetic_best_code_is_inside_the_range_with_a_positive_h1():
    pulses = synthetic()
    setting = best_setting(pulses, step_s=0.5e-12)
    assert 0 < setting.ctle < 15
    h1 = peak_distortion(pulses, setting.ctle, setting.tap, setting.phase_s).h1_v
    assert h1 > 10e-3
    assert setting.tap == round(h1 / pulses.tap_lsb_v)
    assert (setting.ctle, setting.tap) == (5, 29)
    assert setting.eye_v == pytest.approx(0.1103, abs=0.5e-3)


def test_timing_margin_falls_when_jitter_or_noise_rises():
    pulses = synthetic()
    figures = {}
    for noise, jitter in ((1e-3, 0.5e-12), (1e-3, 1.5e-12), (4e-3, 0.5e-12)):
        figures[noise, jitter] = timing_margin(pulses, 5, 29, 230e-12, noise_input_v=noise, jitter_s=jitter,
                                               step_s=1e-12)
    reference = figures[1e-3, 0.5e-12]
    assert reference.band_v == pytest.approx(17e-3)
    assert reference.margin_ui == pytest.approx(0.472, abs=0.01)
    assert 2 * reference.nearer_ui - reference.margin_ui == pytest.approx(0.08 + 1 / 62.5)
    assert figures[1e-3, 1.5e-12].margin_ui < reference.margin_ui - 0.05
    assert figures[4e-3, 0.5e-12].margin_ui < reference.margin_ui - 0.03
    assert "estimate" in reference.describe() and "1 mV rms" in reference.describe()
    assert "0.5 ps rms" in reference.describe()


def test_synthetic_budget_and_a_doubled_pulse_set():
    pulses = synthetic()
    result = budget(pulses, 5, 29, 230e-12, step_s=1e-12)
    noise = 7.0 * pulses.summer_noise_v[5]
    assert result.setting.eye_v == pytest.approx(peak_distortion(pulses, 5, 29, 230e-12).eye_v)
    assert result.spare_v == pytest.approx(result.setting.eye_v - 2 * (12e-3 + 5e-3 + noise))
    parts = result.isi_ui + result.jitter_ui + result.vertical_ui + result.window_ui + result.duty_cycle_ui
    assert parts + result.left_ui == pytest.approx(1.0)
    assert result.jitter_ui == pytest.approx(14.1 * 0.5 / 62.5)
    assert 0.2 < result.isi_ui < 0.5 and 0.1 < result.vertical_ui < 0.3

    doubled = PulseSet(**{**{name: getattr(pulses, name) for name in (
        "generator", "corner", "ui_s", "dt_s", "long_code", "tap_lsb_v", "trim_lsb_v", "threshold_lsb_v",
        "summer_noise_v", "noise_band_hz", "sensitivity_v", "window_ui")},
        "codes": {code: 2 * h for code, h in pulses.codes.items()}, "long": 2 * pulses.long})
    wrong = budget(doubled, 5, 29, 230e-12, step_s=1e-12)
    assert abs(wrong.setting.eye_v - result.setting.eye_v) > 20e-3
    assert abs(wrong.spare_v - result.spare_v) > 20e-3
    text = format_budget(result, pulses)
    assert "estimate" in text and "timing_margin_ui = " in text


# Monitor bathtub

def test_bathtub_is_flat_inside_the_eye_and_half_outside():
    pulses = cursor_pulses({0: 0.1})
    setting = best_setting(pulses, ctles=[0], taps=[0], phases=[PHASE])
    tub = monitor_bathtub(pulses, setting, noise_input_v=0.0, jitter_s=0.0)
    inside = np.abs(tub.threshold_v) < 0.1 - 1e-9
    outside = np.abs(tub.threshold_v) > 0.1 + 1e-9
    assert np.all(tub.rate[inside] == 0.0)
    assert np.allclose(tub.rate[outside], 0.5)
    assert tub.codes[32] == 32 and tub.threshold_v[32] == 0.0


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_bathtub_follows_the_monitor_offset(offset):
    pulses = cursor_pulses({0: 0.1}, noise=2e-3)
    setting = best_setting(pulses, ctles=[0], taps=[0], phases=[PHASE])
    tub = monitor_bathtub(pulses, setting, jitter_s=0.0, monitor_offset_v=offset)
    # The monitor's decision level is threshold - offset, so its tub moves by +offset.
    low, high = tub.rate[32 - 18], tub.rate[32 + 18]
    assert (high < low) == (offset > 0)
    assert tub.rate[32 + int(round(offset / 5e-3))] < 1e-30


# Model eye against the transistors'

TRIANGLE = [0.25, 0.5, 0.75, 1.0, 0.75, 0.5, 0.25]


@pytest.mark.parametrize("parity", [0, 1])
def test_model_eye_of_a_triangle_pulse(parity):
    pulses = cursor_pulses({0: 0.1}, shapes={0: TRIANGLE})
    bits = prbs.prbs7(200)
    found = model_eye(pulses, bits, codes(ctle=0), PHASE, parity, start_s=2 * UI, settle_s=10 * UI)
    assert found.height == pytest.approx(0.2, abs=1e-12)
    assert found.width_ui == pytest.approx(0.5, abs=1e-9)
    assert found.offset_ui == pytest.approx(0.0)


def test_model_eye_with_the_tap_on_and_off():
    pulses = cursor_pulses({0: 0.1, 1: 0.03}, shapes={0: TRIANGLE, 1: TRIANGLE})
    bits = prbs.prbs7(200)
    off = model_eye(pulses, bits, codes(ctle=0, tap=0), PHASE, 0, start_s=2 * UI, settle_s=10 * UI)
    on = model_eye(pulses, bits, codes(ctle=0, tap=30), PHASE, 0, start_s=2 * UI, settle_s=10 * UI)
    assert off.height == pytest.approx(0.14, abs=1e-12)
    assert on.height == pytest.approx(0.2, abs=1e-12)
    late = model_eye(pulses, bits, codes(ctle=0, tap=30), PHASE, 0, start_s=2 * UI, settle_s=10 * UI,
                     tap_delay_s=50e-12)
    assert late.height < on.height - 0.01


def test_eye_errors_in_both_directions():
    transistors = measure.Eye(height=0.1, width_ui=0.5, offset_ui=0.0)
    model = measure.Eye(height=0.11, width_ui=0.45, offset_ui=0.0)
    assert eye_errors(model, transistors) == pytest.approx((10.0, -10.0))
    assert eye_errors(transistors, model) == pytest.approx((100 * (0.1 - 0.11) / 0.11, 100 * (0.5 - 0.45) / 0.45))
    with pytest.raises(ModelError):
        eye_errors(model, measure.Eye(height=-0.01, width_ui=0.0, offset_ui=0.0))


def test_model_eye_needs_both_symbols():
    pulses = cursor_pulses({0: 0.1}, shapes={0: TRIANGLE})
    with pytest.raises(ModelError):
        model_eye(pulses, np.ones(60, dtype=np.uint8), codes(ctle=0), PHASE, 0, start_s=2 * UI)


# Link noise and jitter

def test_link_noise_follows_the_summer_noise_and_the_input_noise():
    pulses = cursor_pulses({0: 0.1}, noise=1.2e-3)
    link = Link(pulses, PHASE, noise_input_v=2e-3, jitter_s=0.0)
    residue = []
    for _ in range(200):
        link.word(codes())
        residue.append(link.samples - 0.1 * (2.0 * link.sent()[np.argsort(DATA_ORDER)] - 1.0))
    assert np.std(np.concatenate(residue)) == pytest.approx(2.4e-3, rel=0.05)


def test_link_jitter_follows_the_pulse_slope():
    pulses = cursor_pulses({0: 0.1}, shapes={0: [0.0, 0.5, 1.0, 1.5, 2.0]})
    link = Link(pulses, PHASE, noise_input_v=0.0, jitter_s=0.5e-12)
    residue = []
    for _ in range(200):
        link.word(codes())
        residue.append(link.samples - 0.1 * (2.0 * link.sent()[np.argsort(DATA_ORDER)] - 1.0))
    assert np.std(np.concatenate(residue)) == pytest.approx(0.05 / DT * 0.5e-12, rel=0.05)


# Command line

def test_budget_command_prints_the_budget_with_its_assumptions(capsys):
    assert main(["budget", str(SYNTHETIC), "--ctle", "5", "--tap", "29", "--phase", "230"]) == 0
    text = capsys.readouterr().out
    assert "spare" in text and "ISI" in text and "estimate" in text
    assert "1 mV rms input noise" in text and "0.5 ps rms clock jitter" in text
    assert "phase 230.00 ps" in text


def test_scan_command_writes_the_bathtub(tmp_path, capsys):
    plot = tmp_path / "bathtub.png"
    assert main(["scan", str(SYNTHETIC), "--ctle", "5", "--tap", "29", "--phase", "230", "--jitter-ps", "0",
                 "--plot", str(plot)]) == 0
    text = capsys.readouterr().out
    assert len([line for line in text.splitlines() if line[:4].strip().isdigit()]) == 64
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_commands_fail_on_a_missing_pulse_set(tmp_path, capsys):
    assert main(["budget", str(tmp_path / "absent.json")]) == 1
    assert "no pulse set" in capsys.readouterr().err


def test_budget_command_takes_the_setting_that_the_model_run_left(tmp_path, capsys):
    setting = tmp_path / "setting.json"
    save_setting(setting, "synthetic", 5, 29, 230e-12)
    assert main(["budget", str(SYNTHETIC), "--setting", str(setting)]) == 0
    text = capsys.readouterr().out
    assert "CTLE code 5, tap code 29, phase 230.00 ps" in text and "spare_mv = " in text


def test_budget_command_refuses_to_search_for_its_setting(tmp_path, capsys):
    assert main(["budget", str(SYNTHETIC), "--ctle", "5", "--tap", "29"]) == 1
    assert "trained setting" in capsys.readouterr().err
    setting = tmp_path / "setting.json"
    save_setting(setting, "synthetic", 5, 29, 230e-12)
    assert main(["budget", str(SYNTHETIC), "--setting", str(setting), "--phase", "230"]) == 1
    assert "not both" in capsys.readouterr().err


def test_setting_file_round_trips_and_a_wrong_or_garbled_one_fails(tmp_path):
    path = tmp_path / "setting.json"
    save_setting(path, "tt", 5, 3, 148.25e-12)
    assert load_setting(path, "tt") == (5, 3, pytest.approx(148.25e-12))
    with pytest.raises(ModelError, match="corner"):
        load_setting(path, "ss")
    with pytest.raises(ModelError, match="no trained setting"):
        load_setting(tmp_path / "absent.json", "tt")
    for garbled in ('{"corner": "tt", "ctle": 5, "tap": 3}', '{"corner": "tt", "ctle": 16, "tap": 3, "phase_s": 1e-10}',
                    '{"corner": "tt", "ctle": 5, "tap": 3, "phase_s": "early"}', "[5, 3]", "ctle 5"):
        path.write_text(garbled)
        with pytest.raises(ModelError):
            load_setting(path, "tt")


def test_decision_chain_matches_a_bit_by_bit_loop():
    generator = np.random.default_rng(3)
    for last in (0, 1):
        for _ in range(50):
            after_one = generator.integers(0, 2, 64).astype(np.uint8)
            after_zero = generator.integers(0, 2, 64).astype(np.uint8)
            expected, previous = [], last
            for one, zero in zip(after_one, after_zero):
                previous = one if previous else zero
                expected.append(previous)
            assert np.array_equal(Link._chain(after_one, after_zero, last), expected)


def test_a_closed_eye_has_zero_width_and_a_negative_margin():
    pulses = cursor_pulses({0: 0.1, 1: 0.06, 2: 0.05}, noise=1e-3)
    result = timing_margin(pulses, 0, 0, PHASE, step_s=1e-12)
    assert result.width_ui == 0.0
    assert result.margin_ui == pytest.approx(-0.08 - 1 / 62.5)


def test_summer_waveform_holds_the_first_bit_before_the_sequence():
    pulses = cursor_pulses({0: 0.1, 1: 0.03, 4: 0.01})
    for first in (0, 1):
        bits = np.array([first] + [1, 0] * 10, dtype=np.uint8)
        t, v = summer_waveform(pulses, bits, codes(ctle=0, tap=30), PHASE, 0, start_s=5 * UI)
        before = np.interp(5 * UI - 2 * UI + PHASE, t, v)
        level = 2 * first - 1
        # h0, h1 and h4 from held bits, less the tap holding the first bit's level too
        assert before == pytest.approx(level * (0.14 - 0.03), abs=1e-12)


def test_synthetic_set_is_what_its_generator_writes(tmp_path):
    import subprocess
    import sys

    subprocess.run([sys.executable, str(CASES / "make_pulses.py"), str(tmp_path / "again.json")], check=True)
    again, committed = PulseSet.load(tmp_path / "again.json"), PulseSet.load(SYNTHETIC)
    for code in range(16):
        assert np.allclose(again.codes[code], committed.codes[code], rtol=0, atol=2e-9)
    assert np.allclose(again.long, committed.long, rtol=0, atol=2e-9)
    assert again.summer_noise_v == pytest.approx(committed.summer_noise_v)


def test_response_from_waveform_halves_the_rise_above_the_zeros_level():
    t = np.linspace(0.0, 1e-9, 2001)
    launch = 0.2e-9
    wave = -0.3 + np.where(t >= launch, 0.1 * np.exp(-(t - launch) / 50e-12) * (t - launch) / 50e-12, 0.0)
    h = response_from_waveform(t, wave, launch, DT, 40 * UI / 8)
    expected = 0.05 * np.exp(-np.arange(h.size) * DT / 50e-12) * np.arange(h.size) * DT / 50e-12
    assert h.size == 81
    assert np.allclose(h, expected, atol=2e-5)
    with pytest.raises(ModelError):
        response_from_waveform(t, wave, launch, DT, 1e-9)
    with pytest.raises(ModelError):
        response_from_waveform(t, wave, 0.0, DT, 10 * UI)


def test_bathtub_counts_half_the_samples_within_the_latch_sensitivity():
    pulses = cursor_pulses({0: 0.1}, sensitivity=0.01)
    setting = best_setting(pulses, ctles=[0], taps=[0], phases=[PHASE])
    tub = monitor_bathtub(pulses, setting, noise_input_v=0.0, jitter_s=0.0)
    # Codes 51, 53 and 56 put the monitor at 95, 105 and 120 mV, against ones at 100 mV.
    assert tub.rate[51] == pytest.approx(0.25)
    assert tub.rate[53] == pytest.approx(0.25)
    assert tub.rate[56] == pytest.approx(0.5)
    assert tub.rate[32] == 0.0 and tub.rate[13] == pytest.approx(0.25)
    assert monitor_bathtub(pulses, setting, 0.0, 0.0, sensitivity_v=0.0).rate[51] == 0.0


def test_link_monitor_follows_the_bathtub():
    pulses = cursor_pulses({0: 0.1, 1: 0.02}, noise=8e-3, sensitivity=3e-3)
    setting = best_setting(pulses, ctles=[0], taps=[20], phases=[PHASE])
    tub = monitor_bathtub(pulses, setting, jitter_s=0.0)
    for code in (13, 14, 50, 51):
        link = Link(pulses, PHASE, seed=code, jitter_s=0.0)
        differ = sum(np.count_nonzero(monitor != data[:8]) for data, monitor in
                     (link.word(codes(tap=20, threshold=code)) for _ in range(300)))
        rate = differ / 2400
        assert 0.02 < tub.rate[code] < 0.48
        assert rate == pytest.approx(tub.rate[code], abs=5 * np.sqrt(tub.rate[code] / 2400) + 0.005)


def test_link_samples_agree_with_peak_distortion_and_the_statistical_eye():
    pulses = synthetic()
    setting = best_setting(pulses, ctles=[5], taps=[29], step_s=0.5e-12)
    link = Link(pulses, setting.phase_s, pattern="prbs31", noise_input_v=0.0, jitter_s=0.0)
    order = np.argsort(DATA_ORDER)
    inner = []
    for _ in range(300):
        data, _ = link.word(codes(tap=29))
        symbols = 2.0 * link.sent()[order] - 1.0
        previous = np.concatenate(([0.0], symbols[:-1]))
        inner.append((symbols * (link.samples - 29 * pulses.tap_lsb_v * previous))[1:])
        assert np.array_equal(data, link.sent())
    inner = np.concatenate(inner)
    assert inner.min() >= setting.eye_v / 2 - 1e-12

    # The first twenty thousand bits of PRBS-31 from its all-ones seed are no independent symbols
    # (their autocorrelation is near 0.01 at lags 3, 6, 12 and more), so the spread gets a wide band.
    distribution = sample_distribution(pulses, 5, 29, setting.phase_s, noise_input_v=0.0)
    spread = np.sqrt(distribution.probability @ distribution.isi_v ** 2 + distribution.sigma_v ** 2)
    assert inner.mean() == pytest.approx(distribution.main_v, abs=2e-3)
    assert inner.std() == pytest.approx(spread, rel=0.15)


def test_summer_noise_from_the_front_end_gain():
    frequency = np.linspace(1e6, 20e9, 20001)
    assert summer_noise(frequency, np.full(frequency.size, 1.3), 20e9) == pytest.approx(1.3e-3)
    pole = 5e9
    gain = 1 / np.sqrt(1 + (frequency / pole) ** 2)
    expected = 1e-3 * np.sqrt(pole * np.arctan(20e9 / pole) / 20e9)
    assert summer_noise(frequency, gain, 20e9) == pytest.approx(expected, rel=1e-4)
    assert summer_noise(frequency, 2 * gain, 20e9, input_rms_v=2e-3) == pytest.approx(4 * expected, rel=1e-4)
    with pytest.raises(ModelError):
        summer_noise(frequency, gain, 30e9)
    with pytest.raises(ModelError):
        summer_noise(frequency[::-1], gain, 10e9)
    with pytest.raises(ModelError):
        summer_noise(frequency, gain[:-1], 10e9)


# Decision band and sampling phase

TRIANGLE = [0.25, 0.5, 0.75, 1.0, 0.75, 0.5, 0.25]


def scaled_set(pulses, scale):
    """The pulse set of a front end whose gain is scaled, with its noise at the summer scaled alike."""
    return PulseSet(
        generator=pulses.generator, corner=pulses.corner, ui_s=pulses.ui_s, dt_s=pulses.dt_s,
        codes={code: scale * h for code, h in pulses.codes.items()}, long_code=pulses.long_code,
        long=scale * pulses.long, tap_lsb_v=scale * pulses.tap_lsb_v, trim_lsb_v=pulses.trim_lsb_v,
        threshold_lsb_v=pulses.threshold_lsb_v,
        summer_noise_v={code: scale * value for code, value in pulses.summer_noise_v.items()},
        noise_band_hz=pulses.noise_band_hz, sensitivity_v=pulses.sensitivity_v, window_ui=pulses.window_ui)


def test_decision_band_is_the_offset_after_trim_and_the_sensitivity():
    assert decision_band(cursor_pulses({0: 0.1}, sensitivity=5e-3)) == pytest.approx(17e-3)
    assert decision_band(cursor_pulses({0: 0.1}, sensitivity=5e-3), 3e-3) == pytest.approx(8e-3)
    assert decision_band(cursor_pulses({0: 0.1})) == pytest.approx(12e-3)
    with pytest.raises(ModelError):
        decision_band(cursor_pulses({0: 0.1}), -1e-3)


def test_a_sample_inside_the_band_counts_as_an_error():
    distribution = sample_distribution(cursor_pulses({0: 0.1}), 0, 0, PHASE, noise_input_v=0.0)
    assert distribution.error_rate([0.0], band_v=0.0999)[0] == 0.0
    assert distribution.error_rate([0.0], band_v=0.1001)[0] == 1.0
    # The ones at +100 mV enter a band around +50 mV, the zeros at -100 mV one around -50 mV
    assert distribution.error_rate([0.05], band_v=0.04)[0] == 0.0
    assert distribution.error_rate([0.05], band_v=0.06)[0] == pytest.approx(0.5)
    assert distribution.error_rate([-0.05], band_v=0.06)[0] == pytest.approx(0.5)
    with pytest.raises(ModelError):
        distribution.error_rate([0.0], band_v=-0.01)


def test_band_moves_the_gaussian_tail_by_its_width():
    pulses = cursor_pulses({0: 0.1}, noise=10e-3)
    distribution = sample_distribution(pulses, 0, 0, PHASE, noise_input_v=1e-3)
    for band, sigmas in ((0.0, 10.0), (0.02, 8.0), (0.04, 6.0)):
        assert distribution.error_rate([0.0], band_v=band)[0] == pytest.approx(gaussian_tail(sigmas), rel=1e-6)
    assert error_rate(pulses, 0, 0, PHASE, jitter_s=0.0, band_v=0.02) == pytest.approx(gaussian_tail(8.0),
                                                                                        rel=1e-6)


def test_pulses_scaled_by_a_tenth_lower_the_margin():
    pulses = synthetic()
    small = scaled_set(pulses, 0.1)
    reference = timing_margin(pulses, 5, 29, 230e-12, step_s=1e-12)
    scaled = timing_margin(small, 5, 29, 230e-12, step_s=1e-12)
    assert reference.margin_ui > 0.4
    assert scaled.closed and scaled.margin_ui < 0.0
    # Without the band the statistical eye only scales, so the margin does not see the gain
    blind = [timing_margin(pulse_set, 5, 29, 230e-12, step_s=1e-12, band_v=0.0).margin_ui
             for pulse_set in (pulses, small)]
    assert blind[0] == pytest.approx(blind[1], abs=0.01)


def test_synthetic_sampling_phase_is_the_centre_of_its_opening():
    pulses = synthetic()
    centre = sampling_phase(pulses, 5, 29, step_s=1e-12)
    assert centre == pytest.approx(230.2e-12, abs=0.5e-12)
    result = timing_margin(pulses, 5, 29, centre, step_s=1e-12)
    assert centre - result.left_s == pytest.approx(result.right_s - centre, abs=0.2e-12)
    assert result.margin_ui == pytest.approx(result.width_ui - 0.08 - 1 / 62.5, abs=0.01)


def test_sampling_phase_of_a_lopsided_pulse():
    # The main cursor rises over 2 samples and falls over 6, so at 40 mV of band the opening runs
    # from 1.2 samples before its peak to 3.6 after, and its centre lies 1.2 samples late.
    lopsided = [0.0] * 5 + [0.5, 1.0] + [5 / 6, 4 / 6, 3 / 6, 2 / 6, 1 / 6, 0.0]
    pulses = cursor_pulses({0: 0.1}, shapes={0: lopsided})
    centre = sampling_phase(pulses, 0, 0, noise_input_v=0.0, jitter_s=0.0, band_v=0.04, step_s=0.1e-12)
    assert centre == pytest.approx(PHASE + 1.2 * DT, abs=0.15e-12)
    result = timing_margin(pulses, 0, 0, centre, noise_input_v=0.0, jitter_s=0.0, band_v=0.04, step_s=0.1e-12)
    assert result.width_ui == pytest.approx(4.8 / 16, abs=0.005)


def test_a_sampling_phase_outside_the_eye_fails_the_row():
    pulses = synthetic()
    centre = sampling_phase(pulses, 5, 29, step_s=1e-12)
    outside = timing_margin(pulses, 5, 29, centre + 28e-12, step_s=1e-12)
    assert outside.closed and outside.centre_rate > 1e-6
    assert outside.width_ui == 0.0
    assert outside.margin_ui == pytest.approx(-0.08 - 1 / 62.5)
    assert "closed at the sampling phase" in outside.describe()


@pytest.mark.parametrize("shift", [5e-12, -5e-12])
def test_a_phase_off_centre_loses_twice_its_shift(shift):
    pulses = synthetic()
    centre = sampling_phase(pulses, 5, 29, step_s=1e-12)
    centred = timing_margin(pulses, 5, 29, centre, step_s=1e-12)
    moved = timing_margin(pulses, 5, 29, centre + shift, step_s=1e-12)
    assert centred.margin_ui - moved.margin_ui == pytest.approx(2 * 5 / 62.5, abs=0.01)
    assert moved.width_ui == pytest.approx(centred.width_ui, abs=0.01)


def test_without_an_opening_the_phase_of_the_lowest_rate_is_closed():
    pulses = cursor_pulses({0: 0.1, 1: 0.06, 2: 0.05}, noise=1e-3)
    centre = sampling_phase(pulses, 0, 0, step_s=1e-12)
    assert centre == pytest.approx(PHASE, abs=1e-12)
    result = timing_margin(pulses, 0, 0, centre, step_s=1e-12)
    assert result.closed and result.margin_ui < 0


# Vertical budget

def test_budget_of_known_cursors():
    pulses = cursor_pulses({0: 0.1, 1: 0.03, 2: 0.01}, noise=1e-3, sensitivity=5e-3)
    result = budget(pulses, 0, 30, PHASE)
    assert result.setting.eye_v == pytest.approx(0.18, abs=1e-9)
    assert result.noise_v == pytest.approx(7e-3)
    assert result.spare_v == pytest.approx(0.18 - 2 * (12e-3 + 5e-3 + 7e-3), abs=1e-9)
    assert budget(pulses, 0, 30, PHASE, offset_v=6e-3).spare_v == pytest.approx(0.144, abs=1e-9)
    assert budget(pulses, 0, 30, PHASE, noise_input_v=2e-3).spare_v == pytest.approx(0.118, abs=1e-9)


def test_budget_converts_the_whole_vertical_budget_into_time():
    # A triangle of 100 mV peak, zero 4 samples either side: the eye is open over 8 samples
    # (0.5 UI) and holds the 48 mV budget over 6.08 of them.
    pulses = cursor_pulses({0: 0.1}, noise=1e-3, sensitivity=5e-3, shapes={0: TRIANGLE})
    result = budget(pulses, 0, 0, PHASE, jitter_s=0.5e-12)
    assert result.spare_v == pytest.approx(0.2 - 0.048, abs=1e-9)
    assert result.isi_ui == pytest.approx(0.5, abs=0.002)
    assert result.vertical_ui == pytest.approx(0.5 - 6.08 / 16, abs=0.002)
    assert result.left_ui == pytest.approx(6.08 / 16 - 14.1 * 0.5 / 62.5 - 0.08 - 1 / 62.5, abs=0.002)
    assert result.margin.band_v == pytest.approx(17e-3)


# Slicer offsets of the model

def test_model_slicer_offsets_are_fixed_and_scale_with_their_rms():
    assert slicer_offsets() == pytest.approx((-5.214e-3, -1.398e-3, 13.310e-3), abs=1e-6)
    assert slicer_offsets() == slicer_offsets()
    assert slicer_offsets(16e-3) == pytest.approx(tuple(2 * value for value in slicer_offsets()))
    assert slicer_offsets(seed=5) != slicer_offsets()


def test_lane_trims_leave_out_the_steps_that_cancel_the_model_offsets():
    pulses = cursor_pulses({0: 0.1}, trim_lsb=1e-3, offsets=(3e-3, -4e-3, 2e-3))
    trained = codes(trim_even=29, trim_odd=36, trim_monitor=30, cal_mode=True)
    link = quiet_link(pulses)
    link.word(trained)
    assert np.allclose(link.samples, 0.0, atol=1e-12)
    lane = trims_for_transistors(pulses, trained)
    assert (lane.trim_even, lane.trim_odd, lane.trim_monitor) == (32, 32, 32)
    assert (lane.ctle, lane.tap, lane.threshold, lane.cal_mode) == (5, 0, 32, True)
    lane = trims_for_transistors(pulses, codes(trim_even=62, trim_odd=2, trim_monitor=20))
    assert (lane.trim_even, lane.trim_odd, lane.trim_monitor) == (63, 0, 22)
