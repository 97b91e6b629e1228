import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from stirna import decode, flop_timing, measure, model, prbs

spec = importlib.util.spec_from_file_location("lane", Path(__file__).parents[1] / "benches/lane.py")
lane = importlib.util.module_from_spec(spec)
sys.modules["lane"] = lane
spec.loader.exec_module(lane)

UI = lane.UI
STEP = 2e-12
STOP = (2 + lane.LANE_UI) * UI + 1e-9
PATTERN = prbs.prbs7(127)


def square(t, bits, period, delay):
    """CMOS levels of a line that takes bits[k] from k * period + delay on."""
    index = np.clip(np.floor((t - delay) / period).astype(int), 0, len(bits) - 1)
    return 1.2 * np.asarray(bits, dtype=float)[index]


def word_order_bits(count, line, shift, late=0):
    """Bits of line 0..7 in the capture's word order, pattern[8m + position + shift], `late` bits later."""
    index = (8 * np.arange(count) + model.lane_offset(line) + shift + late) % 127
    return PATTERN[index]


def synthetic_lane(shift=40, odd_late=0, tree_shift=5, first_shift=3, flip=None, odd_delay=40e-12):
    """Lines, tree outputs and first stages that carry the PRBS-7 in the capture's word order.

    odd_late moves every odd line that many bits of the PRBS later, and odd_delay is when the odd
    lines change within their bit.
    """
    t = np.arange(0, STOP, STEP)
    data = {"time": t}
    period = lane.LINE_PERIOD
    count = int(STOP / period) + 2
    for line in range(8):
        late, delay = (0, 40e-12) if line < 4 else (odd_late, odd_delay)
        bits = word_order_bits(count, line, shift, late)
        if flip == line:
            bits = bits.copy()
            bits[20] ^= 1
        data[f"v(xrx.line{line})"] = square(t, bits, period, delay)
    words = int(STOP / (8 * period)) + 2
    for bit in range(8):
        index = (8 * np.arange(words) + bit + tree_shift) % 127
        data[f"v(d{bit})"] = square(t, word_order_bits(127, 0, shift)[index], 8 * period, 300e-12)
    for line in range(1, 8):
        sequence = word_order_bits(127, line, shift, odd_late if line >= 4 else 0)
        pairs = int(STOP / (2 * period)) + 2
        for offset, name in ((0, "a"), (1, "b")):
            index = (2 * np.arange(pairs) + offset + first_shift) % 127
            data[f"v(f{line}{name})"] = square(t, sequence[index], 2 * period, 250e-12)
    return data


def found_shift(shift, delay=40e-12):
    """The shift the lane reports: its first sample is the first bit centre after SETTLE."""
    period = lane.LINE_PERIOD
    first = int(np.ceil((lane.SETTLE - delay - period / 2) / period))
    return (shift + 8 * first) % 127


def test_a_clean_lane_has_no_errors_and_counts_every_line_bit():
    errors, bits, lines = lane.compare(synthetic_lane(), 1.2)
    samples = len(np.arange(lane.SETTLE + 0.5 * lane.LINE_PERIOD, STOP - STEP - lane.LINE_PERIOD / 4, lane.LINE_PERIOD))
    assert errors == 0
    assert abs(bits - 8 * samples) <= 8
    assert any(f"bit 8m + position(L) + {found_shift(40)} of" in line for line in lines)


@pytest.mark.parametrize("shift", [2, 120])
def test_alignment_found_early_and_late(shift):
    errors, _, lines = lane.compare(synthetic_lane(shift), 1.2)
    assert errors == 0
    assert any(f"bit 8m + position(L) + {found_shift(shift)} of" in line for line in lines)


@pytest.mark.parametrize("odd_late", [2, -2, 8])
def test_odd_lines_out_of_word_order_are_errors(odd_late):
    """Odd lines that each carry the right stream, but bits from the wrong place in the word."""
    errors, bits, lines = lane.compare(synthetic_lane(odd_late=odd_late), 1.2)
    assert errors > bits / 8
    assert not any(line.startswith("lines: 0 errors") for line in lines)
    assert not any(line.startswith("tree outputs: 0 errors") for line in lines)


def test_odd_lines_that_change_later_in_their_bit_are_no_errors():
    assert lane.compare(synthetic_lane(odd_delay=165e-12), 1.2)[0] == 0


def test_one_wrong_bit_is_one_error():
    clean = synthetic_lane()
    errors, _, _ = lane.compare(synthetic_lane(flip=6), 1.2)
    assert errors == 1 + lane.compare(clean, 1.2)[0]


def test_swapped_lines_are_errors():
    data = synthetic_lane()
    data["v(xrx.line1)"], data["v(xrx.line2)"] = data["v(xrx.line2)"], data["v(xrx.line1)"]
    errors, _, _ = lane.compare(data, 1.2)
    assert errors > 10


def test_inverted_tree_output_is_errors():
    data = synthetic_lane()
    data["v(d3)"] = 1.2 - data["v(d3)"]
    errors, _, _ = lane.compare(data, 1.2)
    assert errors >= 2


def test_a_stuck_group_of_lines_is_errors():
    data = synthetic_lane()
    for q in range(4):
        data[f"v(xrx.line{q})"] = np.zeros_like(data["time"])
    errors, bits, _ = lane.compare(data, 1.2)
    assert errors > bits / 8


def test_lines_that_never_change_fail():
    data = synthetic_lane()
    for line in range(8):
        data[f"v(xrx.line{line})"] = np.zeros_like(data["time"])
    with pytest.raises(decode.DecodeError):
        lane.compare(data, 1.2)


def test_a_missing_output_fails():
    data = synthetic_lane()
    del data["v(f3b)"]
    with pytest.raises(KeyError):
        lane.compare(data, 1.2)


def sine_source_waves(lines):
    """Each clock SIN source's voltage as a function of time, as ngspice runs it from its delay on."""
    found = {}
    for line in lines:
        match = re.match(r"^V(ck[pn]) \S+ 0 SIN\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)$", line)
        if match:
            found[match.group(1)] = tuple(map(float, match.groups()[1:]))
    assert set(found) == {"ckp", "ckn"}

    def wave(t, side):
        offset, amplitude, frequency, delay, damping, phase = found[side]
        assert damping == 0
        angle = np.where(t < delay, 0.0, 2 * np.pi * frequency * (t - delay)) + np.radians(phase)
        return offset + amplitude * np.sin(angle)

    return {side: (lambda t, side=side: wave(t, side)) for side in found}


def sine_sources(lines):
    """Differential voltage of the clock's two SIN sources as a function of time."""
    waves = sine_source_waves(lines)
    return lambda t: waves["ckp"](t) - waves["ckn"](t)


@pytest.mark.parametrize("crossing", [0.0, 30e-12, 100e-12, 124e-12])
def test_clock_rises_through_zero_at_the_crossing_asked_for(crossing):
    clock = sine_sources(lane.clock_source(crossing))
    t = np.arange(0, 2 * 2 * UI, 0.01e-12)
    rises = lane.rising(t, clock(t))
    assert rises[0] == pytest.approx(crossing, abs=0.05e-12)
    assert np.diff(rises) == pytest.approx(2 * UI, abs=0.05e-12)
    assert np.ptp(clock(t)) == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("crossing", [0.0, 30e-12, 100e-12, 124e-12, 160e-12])
def test_clock_sources_start_at_their_mean(crossing):
    waves = sine_source_waves(lane.clock_source(crossing))
    before = np.linspace(0, crossing % (2 * UI), 50)
    for side in ("ckp", "ckn"):
        assert waves[side](before) == pytest.approx(np.full(before.size, 0.95), abs=1e-9)
        assert np.mean(waves[side](np.arange(0, 40 * UI, 0.01e-12))) == pytest.approx(0.95, abs=2e-3)


def test_clock_edges_are_25_ps():
    clock = sine_sources(lane.clock_source(UI))
    t = np.arange(0, 5 * UI, 0.01e-12)
    v = clock(t)
    rise = t[(v > -0.18) & (v < 0.18) & (t > 2.5 * UI) & (t < 3.5 * UI)]
    assert rise[-1] - rise[0] == pytest.approx(25.6e-12, abs=0.5e-12)


def flipped(data, name, start, stop):
    data = dict(data)
    t = data["time"]
    inside = (t > start) & (t < stop)
    data[name] = np.where(inside, 1.2 - data[name], data[name])
    return data


@pytest.mark.parametrize("name, word, lag", [("v(d3)", 4e-9, lane.TREE_LAG), ("v(f2a)", 1e-9, lane.FIRST_LAG)])
def test_tree_outputs_are_compared_once_their_bits_left_start_up(name, word, lag):
    clean = synthetic_lane()
    base = lane.compare(clean, 1.2)[0]
    first_counted = lane.SETTLE + lag
    edge = 0.3e-9 if name == "v(d3)" else 0.25e-9
    before = edge + word * np.floor((first_counted - edge) / word)
    assert lane.compare(flipped(clean, name, before, before + word), 1.2)[0] == base
    assert lane.compare(flipped(clean, name, before + word, before + 2 * word), 1.2)[0] == base + 1


def toggling(t, period, delay, high=1.0, low=-1.0):
    """A wave that changes level at delay + k * period."""
    index = np.floor((t - delay) / period).astype(int)
    return np.where(index % 2 == 0, high, low)


def clocked_demux(even_setup=120e-12, odd_setup=90e-12, tree_setup=230e-12, first_setups=(50e-12, 70e-12)):
    t = np.arange(0, 12e-9, 0.5e-12)
    data = {"time": t}
    first_clocks = {"c4q": 12e-12, "c4i": 12e-12 + 62.5e-12}
    for (clock, edge), half, setup in zip(first_clocks.items(), "eo", first_setups):
        wave = toggling(t, 125e-12, edge)
        data[f"v(xrx.{clock}_p)"], data[f"v(xrx.{clock}_n)"] = wave / 2, -wave / 2
        wave = toggling(t, 125e-12, edge - setup)
        data[f"v(xrx.out{half}_p)"], data[f"v(xrx.out{half}_n)"] = wave / 2, -wave / 2
    clocks = {"c2i": 37e-12}
    for clock, edge in clocks.items():
        wave = toggling(t, 250e-12, edge)
        data[f"v(xrx.{clock}_p)"], data[f"v(xrx.{clock}_n)"] = wave / 2, -wave / 2
    for half, clock, setup in (("e", "c2i", even_setup), ("o", "c2i", odd_setup)):
        for branch in "ab":
            wave = toggling(t, 250e-12, clocks[clock] - setup)
            data[f"v(xrx.xdemux_{half}.{branch}p)"], data[f"v(xrx.xdemux_{half}.{branch}n)"] = wave / 2, -wave / 2
    data["v(xrx.clk1g)"] = 0.6 + toggling(t, 500e-12, 300e-12, 0.6, -0.6)
    for line in range(8):
        data[f"v(xrx.line{line})"] = 0.6 + toggling(t, 500e-12, 300e-12 - tree_setup, 0.6, -0.6)
    return data


def test_margins_of_each_sampling_stage():
    found = lane.margins(clocked_demux(), 1.2)
    assert found["even first stage"] == pytest.approx((50e-12, 75e-12), abs=1e-12)
    assert found["odd first stage"] == pytest.approx((70e-12, 55e-12), abs=1e-12)
    assert found["even second stage"] == pytest.approx((120e-12, 130e-12), abs=1e-12)
    assert found["odd second stage"] == pytest.approx((90e-12, 160e-12), abs=1e-12)
    assert found["trees"] == pytest.approx((230e-12, 270e-12), abs=1e-12)
    swapped = lane.margins(clocked_demux(even_setup=90e-12, odd_setup=120e-12, first_setups=(70e-12, 50e-12)), 1.2)
    assert swapped["even first stage"] == pytest.approx((70e-12, 55e-12), abs=1e-12)
    assert swapped["odd first stage"] == pytest.approx((50e-12, 75e-12), abs=1e-12)
    assert swapped["even second stage"] == pytest.approx((90e-12, 160e-12), abs=1e-12)
    assert swapped["odd second stage"] == pytest.approx((120e-12, 130e-12), abs=1e-12)


def test_margins_without_a_clock_fail():
    data = clocked_demux()
    data["v(xrx.clk1g)"] = np.full_like(data["time"], 1.2)
    with pytest.raises(measure.MeasureError):
        lane.margins(data, 1.2)


def test_nodesets_hold_eight_nodes_a_line():
    lines = lane.nodesets({f"n{index}": index / 10 for index in range(17)})
    assert [line.count("v(") for line in lines] == [8, 8, 1]
    assert all(line.startswith(".nodeset ") for line in lines)
    assert lines[2] == ".nodeset v(n16)=1.600000000e+00"


def test_a_guess_without_nodes_fails():
    with pytest.raises(lane.LaneError):
        lane.nodesets({})


def test_an_operating_point_listing_gives_node_voltages_alone(tmp_path):
    listing = tmp_path / "op.txt"
    listing.write_text("xrx.vbias = 7.500000e-01\nxrx.xbias.xq3.t = 3.271907e-01\n"
                       "q.xrx.xbias.xq3.qnpn13g2#collci = 7.2e-01\nvvcc#branch = -1.6e-04\n")
    assert lane.node_voltages(listing) == {"xrx.vbias": 0.75, "xrx.xbias.xq3.t": 0.3271907}


@pytest.mark.parametrize("text", ["xrx.vbias = nan\nxrx.c5 = 1.0\n", "xrx.c5 = 1.0\nxrx.xq1.t = -nan\n",
                                  "xrx.c5 = inf\n", "vvcc#branch = 1e-3\n", ""])
def test_an_operating_point_listing_without_finite_voltages_fails(tmp_path, text):
    listing = tmp_path / "op.txt"
    listing.write_text(text)
    with pytest.raises(lane.LaneError):
        lane.node_voltages(listing)
    with pytest.raises(lane.LaneError):
        lane.node_voltages(tmp_path / "missing.txt")


def test_transfer_decks_skip_the_first_newton_pass(tmp_path, monkeypatch):
    run = lane.Setup("ss", tmp_path / "header.spice", tmp_path / "cells.sp", tmp_path, 1.14, 2.375,
                     tmp_path / "cells_lane.sp")
    decks = []

    def refuse(run, name, text):
        decks.append(text)
        raise lane.LaneError(f"{name}: no operating point")

    monkeypatch.setattr(lane, "simulate", refuse)
    with pytest.raises(lane.LaneError):
        lane.summer_transfer(run, 3)
    options = [[line for line in deck.splitlines() if line.startswith(".option")] for deck in decks]
    assert options == [[options_line] for options_line, _ in lane.transfer_strategies("ss")]
    assert options[:2] == [[".option noopiter rshunt=1e9 gminfactor=3"], [".option noopiter rshunt=1e9"]]
    assert all(deck.count("\nac ") == 3 for deck in decks)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff"])
def test_transfer_decks_elsewhere_keep_the_usual_gmin_steps(corner):
    first, _ = lane.transfer_strategies(corner)[0]
    assert first == ".option noopiter rshunt=1e9"
    assert lane.transfer_strategies(corner) == lane.TRANSFER_STRATEGIES


# Pulse set from the AC decks

SWEEP = np.concatenate((np.logspace(4, 8, 161)[:-1], np.linspace(1e8, 64e9, 3200)))


def front_transfer(gain=2.0, corner=20e9, delay=150e-12, compression=1.0):
    """A path whose gain from the pads is a single pole, behind a matched cable that halves the sender's
    voltage, with its gain at the all-zeros level cut by compression."""
    pads = gain / (1 + 1j * SWEEP / corner)
    sender = 0.5 * pads * np.exp(-2j * np.pi * SWEEP * delay)
    return lane.Transfer(SWEEP, sender, compression * sender, np.abs(pads))


def test_noise_bands_count_white_noise_to_the_3_db_point():
    bands, summer = lane.noise_bands({code: front_transfer(gain=1 + code / 10) for code in lane.PULSE_CODES})
    for code in lane.PULSE_CODES:
        assert bands[code] == pytest.approx(20e9, rel=1e-3)
        expected = 1e-3 * (1 + code / 10) * np.sqrt(np.arctan(1.0))
        assert summer[code] == pytest.approx(expected, rel=1e-3)


def test_pulse_responses_at_every_code_and_the_long_one():
    transfers = {code: front_transfer(gain=1 + code / 10) for code in lane.PULSE_CODES}
    short, long = lane.pulse_responses(transfers)
    assert sorted(short) == list(lane.PULSE_CODES)
    assert all(h.size == (lane.PULSE_UI - lane.PULSE_BIT) * lane.SAMPLES_PER_UI for h in short.values())
    assert long.size == (lane.LONG_UI - lane.PULSE_BIT) * lane.SAMPLES_PER_UI
    peak = [np.max(short[code]) for code in (0, 10)]
    assert peak[1] == pytest.approx(2 * peak[0], rel=1e-6)
    assert np.max(long) == pytest.approx(np.max(short[lane.LONG_CODE]), rel=1e-9)
    assert np.sum(long[8::16]) == pytest.approx(0.5 * (1 + lane.LONG_CODE / 10) * 0.7, rel=2e-3)


def test_pulses_weight_the_balanced_transfer_twice_the_all_zeros_one():
    plain, _ = lane.pulse_responses({code: front_transfer() for code in lane.PULSE_CODES})
    compressed, long = lane.pulse_responses({code: front_transfer(compression=0.7) for code in lane.PULSE_CODES})
    assert np.max(compressed[3]) == pytest.approx(0.9 * np.max(plain[3]), rel=1e-6)
    assert np.max(long) == pytest.approx(0.9 * np.max(plain[lane.LONG_CODE]), rel=1e-6)
    bands, summer = lane.noise_bands({code: front_transfer(compression=0.7) for code in lane.PULSE_CODES})
    assert summer[3] == pytest.approx(1e-3 * 2 * np.sqrt(np.arctan(1.0)), rel=1e-3)


def codes_along_the_sweep(point, vdd=1.2):
    """Codes that the step deck's drivers set at one sweep point, read from their expressions."""
    levels = {}
    for line in lane.step_drivers():
        words = line.split()
        if words[0] == "Vsweep":
            continue
        if words[0].startswith("B"):
            expression = line.split("V = ", 1)[1].replace("{vdd}", str(vdd)).replace("v(sweep)", str(point))
            levels[words[1]] = eval(expression, {"max": max, "abs": abs})
        else:
            levels[words[1]] = vdd if words[3] == "{vdd}" else float(words[3])
    return {prefix: sum(round(levels[f"{prefix}{bit}"] / vdd) << bit for bit in range(6))
            for prefix in ("tap", "trime", "thr")}


@pytest.mark.parametrize("point, codes", [(0.0, (0, 32, 32)), (1.0, (63, 32, 32)), (2.0, (0, 32, 32)),
                                          (3.0, (0, 63, 32)), (4.0, (0, 32, 32)), (5.0, (0, 32, 63))])
def test_the_step_sweep_moves_one_dac_at_a_time(point, codes):
    assert codes_along_the_sweep(point) == dict(zip(("tap", "trime", "thr"), codes))


def sweep_of_steps(zero=-0.0045, tap=-0.1461, trim=0.0324, threshold=-0.1905, step=lane.STEP_SIZE):
    sweep = np.round(np.arange(0, 5 + step / 2, step), 9)
    summer = np.interp(sweep, [0, 1, 2, 3, 4, 5], [zero, tap, zero, trim, zero, threshold])
    return {"v-sweep": sweep, "summer": summer}


def test_steps_from_the_code_step_sweep():
    steps = lane.steps_from_sweep(sweep_of_steps())
    assert steps.tap_lsb == pytest.approx(0.1416 / 63)
    assert steps.trim_lsb == pytest.approx(0.0369 / 31)
    assert steps.threshold_lsb == pytest.approx(0.186 / 31)


@pytest.mark.parametrize("data", [
    sweep_of_steps(trim=-0.05),
    sweep_of_steps(tap=0.1),
    sweep_of_steps(step=0.3),
    {"v-sweep": np.array([0.0, 1.0, 3.0]), "summer": np.array([0.0, -0.1, 0.03])},
])
def test_steps_from_a_wrong_or_short_sweep_fail(data):
    with pytest.raises(lane.LaneError):
        lane.steps_from_sweep(data)


def log_of_steps(zero="-4.5e-03", tap="-1.461e-01", trim="3.24e-02", threshold="-1.905e-01"):
    lines = ["Note: operating point", f"step zero {zero}", f"step tap {tap}", f"step trim {trim}",
             f"step threshold {threshold}", ""]
    return "\n".join(line for line in lines if not line.endswith("None"))


def test_steps_from_operating_points_apart():
    steps = lane.steps_from_log(log_of_steps())
    assert steps.tap_lsb == pytest.approx(0.1416 / 63)
    assert steps.trim_lsb == pytest.approx(0.0369 / 31)
    assert steps.threshold_lsb == pytest.approx(0.186 / 31)


@pytest.mark.parametrize("log", [log_of_steps(trim="-5e-02"), log_of_steps(tap="1e-01"),
                                 log_of_steps(threshold=None), log_of_steps(zero="nan-ish"), ""])
def test_steps_from_a_wrong_or_short_log_fail(log):
    with pytest.raises(lane.LaneError):
        lane.steps_from_log(log)


@pytest.mark.parametrize("text, started", [(" v-sweep summer\n 0.0 -5.2e-03\n", True), (" v-sweep summer\n", False),
                                            ("", False), (" time summer\n 0.0 -5.2e-03\n", False)])
def test_a_sweep_has_started_only_with_a_point(tmp_path, text, started):
    (tmp_path / "steps_held.txt").write_text(text)
    assert lane.sweep_started(tmp_path / "steps_held.txt") is started
    assert not lane.sweep_started(tmp_path / "missing.txt")


def steps_run(tmp_path, monkeypatch, started):
    """code_steps with every deck refused; the decks named in started leave a sweep point behind."""
    run = lane.Setup("ff", tmp_path / "header.spice", tmp_path / "cells.sp", tmp_path, 1.26, 2.625,
                     tmp_path / "cells_lane.sp")
    decks = []

    def refuse(run, name, text):
        decks.append(name)
        if name in started:
            (run.folder / f"{name}.txt").write_text(" v-sweep summer\n 0.0 -5.2e-03\n")
        if name.startswith("steps_apart"):
            return log_of_steps(), 1.0
        raise lane.LaneError(f"{name}: no operating point")

    monkeypatch.setattr(lane, "simulate", refuse)
    monkeypatch.setattr(lane, "steps_deck", lambda run, guess, held: ["* steps"])
    return lane.code_steps(run, []), decks


def test_a_lost_sweep_goes_apart_in_its_own_deck(tmp_path, monkeypatch):
    steps, decks = steps_run(tmp_path, monkeypatch, {"steps_held"})
    assert steps.tap_lsb == pytest.approx(0.1416 / 63)
    assert decks == ["steps_powered", "steps_held", "steps_apart_held"]


def test_a_sweep_lost_behind_the_balanced_clock_goes_apart_there(tmp_path, monkeypatch):
    _, decks = steps_run(tmp_path, monkeypatch, {"steps"})
    assert decks == ["steps_powered", "steps_held", "steps", "steps_apart"]


def test_code_steps_without_any_operating_point_fail(tmp_path, monkeypatch):
    with pytest.raises(lane.LaneError, match="no operating point"):
        steps_run(tmp_path, monkeypatch, set())


def test_power_up_ramps_every_dc_source_and_drops_the_guesses():
    lines = ["Vvcc vcc 0 {vcc}", "Vpad_p rxp 0 0.950", "Vclk_p clk_hold_p 0 {vcc - 1.05}",
             "Vckp ckp_src 0 SIN(0.95 0.15 8e9 0 0 0)", "Vsweep sweep 0 pwl(0 0 1n 1)",
             "Btap0 tap0 0 V = {vdd} * max(0, 1 - abs(v(sweep) - 1.0))", "Rckp ckp_src ckp 50",
             ".nodeset v(xrx.vbias)=0.7", ".option rshunt=1e9", ""]
    found = lane.powered_up(lines, rise=2e-9)
    assert found[:3] == ["Vvcc vcc 0 pwl(0 0 2.000e-09 {vcc})", "Vpad_p rxp 0 pwl(0 0 2.000e-09 0.950)",
                         "Vclk_p clk_hold_p 0 pwl(0 0 2.000e-09 {vcc - 1.05})"]
    assert found[3:] == lines[3:7] + lines[8:]


def test_code_steps_start_from_power_up_and_fall_back_on_the_sweeps(tmp_path, monkeypatch):
    run = lane.Setup("ff", tmp_path / "header.spice", tmp_path / "cells.sp", tmp_path, 1.26, 2.625,
                     tmp_path / "cells_lane.sp")
    deck = ["* code steps at ff", "Vvcc vcc 0 {vcc}", "Vtap0 tap0 0 {vdd * 0}", "Vtrime5 trime5 0 {vdd * 1}",
            "Vthr3 thr3 0 {vdd * 0}", ".nodeset v(xrx.vbias)=0.7"]
    monkeypatch.setattr(lane, "steps_deck", lambda run, guess, held: deck)
    decks = []

    def refuse(run, name, text):
        decks.append((name, text))
        raise lane.LaneError(f"{name}: no operating point")

    monkeypatch.setattr(lane, "simulate", refuse)
    with pytest.raises(lane.LaneError):
        lane.code_steps(run, [])
    names = [name for name, _ in decks]
    assert names[0] == "steps_powered"
    assert names[1:] == ["steps_held", "steps"]

    powered = decks[0][1].splitlines()
    assert "Vvcc vcc 0 pwl(0 0 2.000e-09 {vcc})" in powered
    assert not [line for line in powered if line.startswith((".nodeset", "Vtap0", "Vthr3"))]
    assert [line for line in powered if line.startswith("Btap0 ")]
    assert [line.split()[-1] for line in powered if line.startswith("tran ")] == ["uic"]
    assert "method=gear" in [line for line in powered if line.startswith(".option")][0].split()


def test_the_power_up_run_holds_each_code_after_the_settling_time():
    schedule = lane.steps_schedule()
    assert [value for _, value in schedule] == [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert schedule[0][0] == pytest.approx(lane.STEPS_SETTLE)
    hold = lane.STEPS_RAMP + lane.STEPS_HOLD
    assert np.diff([time for time, _ in schedule]) == pytest.approx([hold] * 5)
    points = lane.steps_pwl().split()
    times = [float(word[:-1]) * 1e-9 for word in points[0::2]]
    values = [float(word) for word in points[1::2]]
    for end, value in schedule:
        assert np.interp(end - lane.STEPS_HOLD / 2, times, values) == value


def run_of_steps(zero=-0.0045, tap=-0.1461, trim=0.0324, threshold=-0.1905, drift=0.0, stop=None, lag=0.0):
    """A power-up run sampled every 2 ns: the summer follows the sweep through a single pole of time
    constant lag, plus a drift that grows with time."""
    points = lane.steps_pwl().split()
    times = [float(word[:-1]) * 1e-9 for word in points[0::2]]
    values = [float(word) for word in points[1::2]]
    t = np.arange(0, (stop or times[-1] + 10e-9), 2e-9)
    sweep = np.interp(t, times, values)
    target = np.interp(sweep, [0, 1, 2, 3, 4, 5], [zero, tap, zero, trim, zero, threshold])
    summer = target.copy()
    if lag:
        share = 1 - np.exp(-2e-9 / lag)
        for index in range(1, len(t)):
            summer[index] = summer[index - 1] + share * (target[index] - summer[index - 1])
    return {"time": t, "v(sweep)": sweep, "summer": summer + drift * t / t[-1]}


@pytest.mark.parametrize("lag", [0.0, 40e-9])
def test_steps_from_the_power_up_run(lag):
    steps = lane.steps_from_run(run_of_steps(lag=lag))
    assert steps.tap_lsb == pytest.approx(0.1416 / 63, rel=1e-5)
    assert steps.trim_lsb == pytest.approx(0.0369 / 31, rel=1e-5)
    assert steps.threshold_lsb == pytest.approx(0.186 / 31, rel=1e-5)


@pytest.mark.parametrize("data", [
    run_of_steps(trim=-0.05),
    run_of_steps(tap=0.1),
    run_of_steps(stop=1.2e-6),
    run_of_steps(drift=0.2e-3),
    run_of_steps(drift=-0.2e-3),
    run_of_steps(lag=60e-9),
])
def test_steps_from_a_wrong_short_drifting_or_unsettled_run_fail(data):
    with pytest.raises(lane.LaneError):
        lane.steps_from_run(data)


def test_a_run_whose_sweep_lags_its_schedule_fails():
    data = run_of_steps()
    data["v(sweep)"] = np.interp(data["time"] - lane.STEPS_HOLD - 10e-9, data["time"], data["v(sweep)"])
    with pytest.raises(lane.LaneError):
        lane.steps_from_run(data)


def level_shifter_log(code=0, vcc=2.5, flip=None, missing=None, on_of_bit=None):
    lines = ["Note: transient"]
    for stage in ("xctle1", "xctle2"):
        for bit in range(4):
            high = bool((code >> bit) & 1) != (flip == (stage, bit))
            on = on_of_bit if on_of_bit is not None and (stage, bit) == ("xctle2", 3) else (vcc if high else 1e-7)
            off = 1e-7 if high else vcc
            if missing != (stage, bit):
                lines += [f"v(xrx.{stage}.on{bit})[last] = {on}", f"v(xrx.{stage}.off{bit})[last] = {off}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("code", [0, 8, 15])
def test_level_shifters_that_hold_the_code_pass(code):
    lane.level_shifters_at(level_shifter_log(code), code, 2.5)


@pytest.mark.parametrize("log", [
    level_shifter_log(flip=("xctle1", 2)),
    level_shifter_log(flip=("xctle2", 0)),
    level_shifter_log(missing=("xctle2", 3)),
    level_shifter_log(on_of_bit=1.3),
    level_shifter_log(on_of_bit="nan"),
    "",
])
def test_level_shifters_flipped_midway_or_missing_fail(log):
    with pytest.raises(lane.LaneError):
        lane.level_shifters_at(log, 0, 2.5)


def test_level_shifters_of_another_code_fail():
    with pytest.raises(lane.LaneError):
        lane.level_shifters_at(level_shifter_log(8), 0, 2.5)


def write_noise(folder, code, gain, density, frequency=np.linspace(50e6, 20e9, 400)):
    (folder / f"noise_gain_{code}.txt").write_text(
        " frequency gain\n" + "".join(f" {f:.8e} {gain:.8e}\n" for f in frequency))
    (folder / f"noise_{code}.txt").write_text(
        " frequency onoise_spectrum\n" + "".join(f" {f:.8e} {density:.8e}\n" for f in frequency))


def test_noise_is_referred_to_the_pads_over_the_band(tmp_path):
    write_noise(tmp_path, 5, 2.0, 8e-9)
    assert lane.referred_noise(tmp_path, 5, 19e9) == pytest.approx(4e-9 * np.sqrt(19e9), rel=1e-6)


def test_noise_files_of_different_sweeps_fail(tmp_path):
    write_noise(tmp_path, 5, 2.0, 8e-9)
    (tmp_path / "noise_5.txt").write_text(" frequency onoise_spectrum\n 1e9 1e-9\n 2e9 1e-9\n")
    with pytest.raises(lane.LaneError):
        lane.referred_noise(tmp_path, 5, 1.5e9)
    with pytest.raises(measure.MeasureError):
        lane.referred_noise(tmp_path, 6, 1.5e9)


def test_the_dense_sweep_takes_the_place_of_the_wide_one_over_its_span():
    wide = {"frequency": np.array([1e4, 1e6, 1e8, 1e10, 5e10, 1e11]), "gain": np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])}
    dense = {"frequency": np.array([2e7, 1e9, 4e10]), "gain": np.array([2.5, 3.5, 4.5])}
    joined = lane.joined_sweeps(wide, dense, ["frequency", "gain"])
    assert joined["frequency"].tolist() == [1e4, 1e6, 2e7, 1e9, 4e10, 5e10, 1e11]
    assert joined["gain"].tolist() == [1.0, 2.0, 2.5, 3.5, 4.5, 5.0, 6.0]
    with pytest.raises(lane.LaneError):
        lane.joined_sweeps(dense, wide, ["frequency", "gain"])


def test_a_level_swept_densely_alone_keeps_its_ratio_outside_the_sweep():
    frequency = np.array([1e4, 1e6, 2e7, 1e9, 4e10, 1e11])
    balanced = np.array([1.0, 1.0, 1.0 - 0.1j, 0.8 - 0.5j, 0.1 - 0.2j, 0.01 + 0.0j])
    dense = frequency[2:5]
    level = lane.level_transfer(frequency, balanced, dense, balanced[2:5], dense, 0.7 * balanced[2:5] * [1, 0.9, 0.8])
    expected = balanced * np.array([0.7, 0.7, 0.7, 0.63, 0.56, 0.56])
    assert level == pytest.approx(expected, rel=1e-12)
    with pytest.raises(lane.LaneError):
        lane.level_transfer(frequency, balanced, dense, balanced[2:5], dense * 1.01, balanced[2:5])



def ramped(t, changes, vdd=1.2):
    """Rail-to-rail wave from 0 with a linear ramp at each (50% time, rising, 0-100% time) change."""
    v = np.zeros_like(t)
    for time, rising, full in changes:
        after = t >= time - full / 2
        fraction = np.clip((t[after] - time) / full + 0.5, 0.0, 1.0)
        v[after] = vdd * (fraction if rising else 1.0 - fraction)
    return v


def toggle_times(first, period, stop, rise, fall):
    """Changes every period from first, rising first, with 20-80% times rise and fall."""
    return [(first + k * period, k % 2 == 0, (rise if k % 2 == 0 else fall) / 0.6)
            for k in range(int((stop - first) / period) + 1)]


def flop_lane(clock_rise=350e-12, clkn_rise=850e-12):
    """Lines that change at 100 ps in every 500 ps with 30 ps rising and 50 ps falling 20-80% edges,
    clk1g with 90 ps edges and the flop clocks behind the inverters with 40 ps edges."""
    t = np.arange(0, 10e-9, 1e-12)
    data = {"time": t}
    for index in range(8):
        data[f"v(xrx.line{index})"] = ramped(t, toggle_times(100e-12, 500e-12, 9.9e-9, 30e-12, 50e-12))
    data["v(xrx.clk1g)"] = ramped(t, toggle_times(clock_rise, 500e-12, 9.9e-9, 90e-12, 90e-12))
    for pin in lane.FLOP_CLOCKS:
        data[f"v({pin})"] = ramped(t, toggle_times(clkn_rise, 500e-12, 9.9e-9, 40e-12, 40e-12))
    return data


def test_edge_rates_of_lines_and_flop_clocks():
    rates = lane.edge_rates(flop_lane(), 1.2)
    assert rates["rise"] == pytest.approx(30e-12, abs=1e-12)
    assert rates["fall"] == pytest.approx(50e-12, abs=1e-12)
    assert rates["clk1g"] == pytest.approx(90e-12, abs=1e-12)
    assert rates["clkn"] == pytest.approx(40e-12, abs=1e-12)


def timing_by_clock(monkeypatch, timings):
    """Stand-in characterisation: a FlopTiming chosen by the clock transition it is asked for."""
    asked = []

    def stand_in(header, folder, vdd, clock_transition, data_rise, data_fall):
        asked.append((round(clock_transition * 1e12), round(data_rise * 1e12), round(data_fall * 1e12)))
        return timings[round(clock_transition * 1e12)]

    monkeypatch.setattr(lane.flop, "flop_timing", stand_in)
    return asked


def slack_run(tmp_path):
    return lane.Setup("tt", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, 2.5)


@pytest.mark.parametrize("clk1g_setup, worst_ps, side, clock", [
    (80e-12, 150, "setup", ".clkn"),
    (200e-12, 50, "setup", "clk1g"),
])
def test_tree_slack_takes_each_flop_against_its_own_clock(tmp_path, monkeypatch, clk1g_setup, worst_ps, side, clock):
    # clk1g rises 250 ps after a line transition and the inverted clocks 250 ps after the next
    timings = {90: flop_timing.FlopTiming(clk1g_setup, clk1g_setup, -20e-12, -20e-12),
               40: flop_timing.FlopTiming(100e-12, 100e-12, 10e-12, 10e-12)}
    asked = timing_by_clock(monkeypatch, timings)
    slack = lane.tree_slack(slack_run(tmp_path), flop_lane(clock_rise=350e-12, clkn_rise=850e-12))
    assert sorted(asked) == [(40, 30, 50), (90, 30, 50)]
    assert slack.value == pytest.approx(worst_ps * 1e-12, abs=2e-12)
    assert slack.side == side
    assert clock in slack.name


def test_tree_slack_on_the_hold_side(tmp_path, monkeypatch):
    # clk1g 60 ps before the next line transition: hold slack 60 - 30 ps
    timings = {90: flop_timing.FlopTiming(80e-12, 80e-12, 30e-12, 30e-12),
               40: flop_timing.FlopTiming(100e-12, 100e-12, 10e-12, 10e-12)}
    timing_by_clock(monkeypatch, timings)
    slack = lane.tree_slack(slack_run(tmp_path), flop_lane(clock_rise=540e-12, clkn_rise=850e-12))
    assert slack.value == pytest.approx(30e-12, abs=2e-12)
    assert slack.side == "hold"


def test_tree_slack_without_a_flop_clock_fails(tmp_path, monkeypatch):
    timing_by_clock(monkeypatch, {90: flop_timing.FlopTiming(80e-12, 80e-12, 0.0, 0.0),
                                  40: flop_timing.FlopTiming(80e-12, 80e-12, 0.0, 0.0)})
    data = flop_lane()
    del data[f"v({lane.FLOP_CLOCKS[3]})"]
    with pytest.raises(KeyError):
        lane.tree_slack(slack_run(tmp_path), data)
