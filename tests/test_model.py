import json
from pathlib import Path

import numpy as np
import pytest

from stirna import prbs
from stirna.model import (
    DATA_ORDER,
    Codes,
    Link,
    ModelError,
    PulseSet,
    lane_offset,
)

CASES = Path(__file__).parent / "cases"
SYNTHETIC = CASES / "pulses_synthetic.json"
UI = 62.5e-12
DT = UI / 16
PHASE = 2 * UI


def cursor_pulses(cursors, phase=PHASE, tap_lsb=1e-3, trim_lsb=1e-3, threshold_lsb=5e-3,
                  noise=0.0, sensitivity=0.0, window=0.08, scale=1.0, offsets=(0.0, 0.0, 0.0)):
    """Pulse set whose every code is a response with the given cursors, k UI after phase (V).

    Between cursors the response is linear, so each cursor is exactly a sample of it.
    """
    samples = np.zeros(16 * 64)
    for k, value in cursors.items():
        samples[round((phase + k * UI) / DT)] = scale * value
    long = np.zeros(16 * 300)
    long[:samples.size] = samples
    return PulseSet(generator="tests/test_model.py", corner="cursors", ui_s=UI, dt_s=DT,
                    codes={code: samples.copy() for code in range(16)}, long_code=8, long=long,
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
