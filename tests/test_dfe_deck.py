import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("generate_dfe", BENCHES / "generate_dfe.py")
generate_dfe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate_dfe)

dfe_spec = importlib.util.spec_from_file_location("dfe_bench", BENCHES / "dfe.py")
dfe_bench = importlib.util.module_from_spec(dfe_spec)
sys.modules["dfe_bench"] = dfe_bench
dfe_spec.loader.exec_module(dfe_bench)

PS = 1e-12


def test_committed_deck_is_what_the_generator_writes():
    assert (BENCHES / "dfe.sp").read_text() == generate_dfe.deck()


def test_bits_under_test_follow_fifteen_even_decisions_of_the_other_value():
    bits, amplitudes = generate_dfe.pattern()
    for k, sign, name in zip(generate_dfe.test_bits(), (1, -1), ("ap", "an")):
        assert k % 2 == 0
        assert bits[k] == sign and amplitudes[k] == name
        before = bits[k - generate_dfe.RUN:k]
        assert before == [-sign] * generate_dfe.RUN and bits[k - generate_dfe.RUN - 1] == sign
        assert sum(1 for j in range(k - generate_dfe.RUN, k) if j % 2 == 0) == 15
    assert amplitudes.count("a0") == len(bits) - 2


def test_window_slots_sit_on_even_edges_after_the_delay_step():
    slots = generate_dfe.window_slots()
    assert len(slots) == len(generate_dfe.SETUP) + len(generate_dfe.HOLD)
    edges = [edge for edge, _, _ in slots]
    assert edges[0] == pytest.approx(generate_dfe.even_edge(generate_dfe.WINDOW_FIRST))
    assert all(later - earlier == pytest.approx(250.0) for earlier, later in zip(edges, edges[1:]))
    assert edges[-1] + 150.0 <= generate_dfe.window_stop_ps()
    clock = [time for time, _ in generate_dfe.clock_points(1)]
    assert clock[-2] > generate_dfe.window_stop_ps()
    first_start = min(time for time, _ in generate_dfe.window_points()[3:])
    assert generate_dfe.DELAY_STEP[1] + generate_dfe.EDGE / 2 < first_start


def test_every_source_rises_in_time():
    sources = {
        "data": generate_dfe.data_points(*generate_dfe.pattern()),
        "window": generate_dfe.window_points(),
        "step": generate_dfe.step_points(),
        "clock": generate_dfe.clock_points(1),
        "odd clock": generate_dfe.clock_points(-1, True),
    }
    for name, points in sources.items():
        times = [time for time, _ in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), name


def test_data_levels_carry_the_cursor_and_the_last_bit():
    bits, amplitudes = generate_dfe.pattern()
    data = dict(generate_dfe.data_points(bits, amplitudes))
    first, second = generate_dfe.test_bits()
    assert data[first * generate_dfe.UNIT_INTERVAL + generate_dfe.EDGE / 2] == "{0.5*ap+-0.5*a1}"
    assert data[second * generate_dfe.UNIT_INTERVAL + generate_dfe.EDGE / 2] == "{-0.5*an+0.5*a1}"
    assert data[(first + 1) * generate_dfe.UNIT_INTERVAL + generate_dfe.EDGE / 2] == "{-0.5*a0+0.5*a1}"
    assert data[0.0] == "{0.5*astart}"


def test_odd_clock_matches_the_even_one_after_its_start():
    even, odd = dict(generate_dfe.clock_points(1)), dict(generate_dfe.clock_points(1, True))
    later = [time for time in odd if time > generate_dfe.even_edge(1)]
    assert later and all(odd[time] == even[time] for time in later)
    assert odd[0.0] == "{vcc-0.75}" and even[0.0] == "{vcc-1.05}"


def test_deck_connects_every_summer_dac_as_the_receiver_does():
    deck = generate_dfe.deck()
    assert "@" not in deck
    for half in generate_dfe.HALVES:
        assert f"low high low low low low tapen itap_{half} vdd 0 vbias tap_dac" in deck
        assert f"high low low low low low ioffn_{half} ioffp_{half} vdd 0 vbias trim_dac" in deck
        for node in ("ioffp", "ioffn", "itap"):
            assert f"\ncw{node}_{half} {node}_{half} 0 10f\n" in deck
    assert "steer_dac" not in deck and "threshold_sink" not in deck and "dacp_" not in deck


# bench readings on synthetic runs


def synthetic_run(levels=None, wrong=(), settle_ps=10.0, late=()):
    """Summers at the level of each bit, masters deciding each bit from its edge, a tap-only monitor summer.

    A master in late stays at zero for 10 ps after its edge and then takes the next bit's value.
    """
    bits, _ = generate_dfe.pattern()
    levels = levels or {}

    def decision(k):
        if k in late:
            return bits[k + 1]
        return -bits[k] if k in wrong else bits[k]

    t = np.arange(0.0, generate_dfe.stop_ps() * PS, 0.5 * PS)
    wave = {"time": t}
    for half in generate_dfe.HALVES:
        for node in ("ioff", "fb"):
            wave[f"v({node}p_{half})"] = np.zeros_like(t)
            wave[f"v({node}n_{half})"] = np.zeros_like(t)
    for k in range(1, len(bits)):
        half = dfe_bench.half_of(k)
        edge = dfe_bench.edge_of(k)
        around = (t >= edge - 60 * PS) & (t < edge + 60 * PS)
        wave[f"v(ioffp_{half})"][around] = levels.get(k, 0.05) * bits[k]
        decided = decision(k)
        ramp = np.clip((t - edge) / (20 * PS), 0, 1)
        held = (t >= edge - 125 * PS) & (t < edge + 125 * PS)
        previous = decided if k < 3 else decision(k - 2)
        if k in late:
            ramp = np.clip((t - edge - 10 * PS) / (20 * PS), 0, 1)
            previous = 0.0
        wave[f"v(fbp_{half})"][held & (t >= edge)] = 0.3 * (previous + (decided - previous) * ramp[held & (t >= edge)])
    master = wave["v(fbp_odd)"]
    crossing_level = np.sign(master)
    tap = np.zeros_like(t)
    tau = settle_ps / np.log(10) * PS
    state = crossing_level[0]
    last = 0.0
    for i in range(1, t.size):
        if crossing_level[i] != 0 and crossing_level[i] != state:
            state, last = crossing_level[i], t[i]
        target = -0.04 * state
        tap[i] = target + (tap[i - 1] - target) * np.exp(-(t[i] - t[i - 1]) / tau)
    wave["v(ioffp_monitor)"] = tap
    return wave


def test_run_verdict_reads_both_bits_under_test():
    first, second = generate_dfe.test_bits()
    assert dfe_bench.run_verdict(synthetic_run()) == (True, True)
    assert dfe_bench.run_verdict(synthetic_run(wrong=(first,))) == (False, True)
    assert dfe_bench.run_verdict(synthetic_run(wrong=(second,))) == (True, False)


def test_each_bit_under_test_is_followed_by_two_of_the_other_value():
    bits, _ = generate_dfe.pattern()
    for k in generate_dfe.test_bits():
        assert bits[k + 1] == bits[k + 2] == -bits[k]
    assert len(bits) == 88


def test_a_master_that_resolves_on_the_next_bits_fails_its_bit_under_test():
    first, second = generate_dfe.test_bits()
    assert dfe_bench.run_verdict(synthetic_run(late=(first,))) == (False, True)
    assert dfe_bench.run_verdict(synthetic_run(late=(second,))) == (True, False)
    assert dfe_bench.run_verdict(synthetic_run(late=(first, second))) == (False, False)


def test_bits_under_test_on_the_odd_half_are_refused(monkeypatch):
    monkeypatch.setattr(generate_dfe, "AFTER", generate_dfe.AFTER[:-1])
    with pytest.raises(ValueError, match="even half"):
        generate_dfe.test_bits()


def test_a_run_that_ends_before_the_last_read_fails():
    wave = synthetic_run()
    last = dfe_bench.edge_of(len(generate_dfe.pattern()[0]) - 1)
    short = {name: values[wave["time"] < last] for name, values in wave.items()}
    with pytest.raises(dfe_bench.measure.MeasureError, match="run ends"):
        dfe_bench.run_verdict(short)


def test_a_wrong_bit_away_from_the_test_fails_the_run():
    with pytest.raises(dfe_bench.measure.MeasureError, match="decided wrong"):
        dfe_bench.run_verdict(synthetic_run(wrong=(20,)))
    first, _ = generate_dfe.test_bits()
    assert dfe_bench.run_verdict(synthetic_run(wrong=(first, first + 1))) == (False, True)


def test_samples_at_the_sampling_instant_carry_each_bit():
    first, second = generate_dfe.test_bits()
    wave = synthetic_run({first: 0.003, second: 0.006})
    assert dfe_bench.test_samples(wave, 5 * PS) == (pytest.approx(0.003), pytest.approx(0.006))
    assert dfe_bench.test_samples(wave, 80 * PS) != (pytest.approx(0.003), pytest.approx(0.006))


def test_loop_timing_of_a_known_master_ramp_and_tap():
    # The master ramps over 20 ps from the edge, so it crosses zero at 10 ps and half its swing at
    # 15 ps; the tap covers 90% of its step settle_ps after the zero crossing.
    halves, fast = dfe_bench.loop_timing(synthetic_run(settle_ps=10.0))
    _, slow = dfe_bench.loop_timing(synthetic_run(settle_ps=20.0))
    assert fast.size > 4
    assert np.median(halves) == pytest.approx(15e-12, abs=1e-12)
    assert np.median(fast) == pytest.approx(5e-12, abs=1e-12)
    assert np.median(slow) == pytest.approx(15e-12, abs=1e-12)


def test_latch_figures_give_sensitivity_and_window_in_ui(tmp_path, monkeypatch):
    class Setup:
        corner, header, cells, folder = "ss", tmp_path / "h", tmp_path / "c", tmp_path

    seen = {}

    def figures(folder, corner, header, cells):
        seen.update(folder=folder, corner=corner)
        window = dfe_bench.sampling.Window(15e-12, 10e-12)
        return dfe_bench.Figures(0.84, 0.037, 0.044, 3e-3, (3e-3, 2e-3), (1e-3, 0.5e-3), window, 4e-3, 23e-12,
                                 15e-12, 30e-12, 7)

    monkeypatch.setattr(dfe_bench, "dfe_figures", figures)
    sensitivity, window_ui = dfe_bench.latch_figures(Setup)
    assert sensitivity == pytest.approx(3e-3)
    assert window_ui == pytest.approx(25 / 62.5)
    assert seen == {"folder": tmp_path / "dfe", "corner": "ss"}


def test_window_never_reads_below_zero():
    window = dfe_bench.sampling.Window(-6e-12, 2e-12)
    figures = dfe_bench.Figures(0.84, 0.037, 0.044, 3e-3, (3e-3, 2e-3), (1e-3, 0.5e-3), window, 4e-3, 23e-12,
                                15e-12, 30e-12, 7)
    assert figures.window_ui == 0.0
    assert figures.loop_delay == pytest.approx(38e-12)


# sampling window from the slots


class WindowBench:
    """Gives window runs whose master decides right past setup_ps and hold_ps, behind a summer delay."""

    def __init__(self, setup_ps, hold_ps, delay_ps=7.0, rise_ps=20.0):
        self.setup_ps, self.hold_ps, self.delay_ps, self.rise_ps = setup_ps, hold_ps, delay_ps, rise_ps

    def run(self, stop=None, **params):
        t = np.arange(0.0, generate_dfe.window_stop_ps() * PS, 0.25 * PS)
        rise, fall = (time + self.delay_ps for time in generate_dfe.DELAY_STEP)
        half = self.rise_ps / 0.8 / 2
        summer = np.interp(t, np.array([0.0, rise - half, rise + half, fall - half, fall + half, 1e6]) * PS,
                           [-0.05, -0.05, 0.05, 0.05, -0.05, -0.05])
        master = np.zeros_like(t)
        for edge, kind, value in generate_dfe.window_slots():
            right = value > (self.setup_ps if kind == "setup" else self.hold_ps)
            master[(t >= edge * PS) & (t < (edge + 100) * PS)] = 0.3 if right else -0.3
            ramp = (t >= edge * PS) & (t < (edge + 16) * PS)
            master[ramp] *= (t[ramp] - edge * PS) / (16 * PS)
        zero = np.zeros_like(t)
        return {"time": t, "v(ioffp_even)": summer, "v(ioffn_even)": zero, "v(fbp_even)": master, "v(fbn_even)": zero}


def test_window_from_the_slots_and_the_summer_delay():
    window, rise, clock_to_output = dfe_bench.window_run(WindowBench(15.0, -3.0), 4e-3, 1e-3)
    assert window.setup == pytest.approx(15e-12 - 7e-12, abs=0.2e-12)
    assert window.hold == pytest.approx(-1e-12 + 7e-12, abs=0.2e-12)
    assert rise == pytest.approx(20e-12, abs=0.5e-12)
    assert clock_to_output == pytest.approx(8e-12, abs=0.5e-12)
    window, _, _ = dfe_bench.window_run(WindowBench(-3.0, 15.0), 4e-3, 1e-3)
    assert window.setup == pytest.approx(-1e-12 - 7e-12, abs=0.2e-12)
    assert window.hold == pytest.approx(15e-12 + 7e-12, abs=0.2e-12)


def test_window_run_fails_where_no_slot_resolves():
    class Stuck(WindowBench):
        def run(self, stop=None, **params):
            wave = super().run(stop, **params)
            wave["v(fbp_even)"] = -np.abs(wave["v(fbp_even)"])
            return wave

    with pytest.raises(dfe_bench.measure.MeasureError):
        dfe_bench.window_run(Stuck(15.0, -3.0), 4e-3, 1e-3)


def test_window_doubles_its_level_until_the_slots_resolve():
    class Sticky(WindowBench):
        """Every hold slot decides right below 8 mV at the input."""

        levels = []

        def run(self, stop=None, **params):
            level = (params["wbig"] + params["wsmall"]) / 2
            self.levels.append(level)
            self.hold_ps = -3.0 if level >= 8e-3 else -40.0
            return super().run(stop, **params)

    bench = Sticky(15.0, -3.0)
    window, _, _, level = dfe_bench.window_at(bench, 3e-3, 1e-3)
    assert level == pytest.approx(12e-3)
    assert bench.levels == pytest.approx([3e-3, 6e-3, 12e-3])
    assert window.hold == pytest.approx(-1e-12 + 7e-12, abs=0.2e-12)
    bench.levels.clear()
    with pytest.raises(dfe_bench.measure.MeasureError):
        dfe_bench.window_at(bench, 0.5e-3, 1e-3)
    assert len(bench.levels) == dfe_bench.WINDOW_DOUBLINGS + 1


# operating-point fallback of the bench


class FakeSession:
    failures: list = []
    decks: list = []

    def __init__(self, deck, log):
        self.decks.append(deck.read_text())

    def call(self, commands):
        if self.failures:
            raise dfe_bench.SpiceError(self.failures.pop(0))
        return ["done"]

    def close(self):
        pass


@pytest.fixture
def bench(tmp_path, monkeypatch):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    FakeSession.failures, FakeSession.decks = [], []
    monkeypatch.setattr(dfe_bench, "Session", FakeSession)
    return dfe_bench.Bench(tmp_path, "tt", header, cells, ".nodeset v(vbias)=0.68")


def test_failed_operating_point_goes_on_in_a_new_session(bench):
    FakeSession.failures = ["ngspice: Error: Transient op failed, timestep too small; see dfe.log"]
    assert bench.call(["op"]) == ["done"]
    assert bench.strategy == 1
    assert dfe_bench.OP_OPTIONS[1] in FakeSession.decks[-1]
    assert dfe_bench.OP_OPTIONS[1] not in FakeSession.decks[0]
    for deck in FakeSession.decks:
        assert deck.count(".nodeset v(vbias)=0.68") == 1
        assert deck.rstrip().endswith(".end")


def test_other_failures_and_the_last_strategy_raise(bench):
    FakeSession.failures = ["ngspice: Error: no such vector v(x); see dfe.log"]
    with pytest.raises(dfe_bench.SpiceError):
        bench.call(["op"])
    FakeSession.failures = ["ngspice: Error: DC solution failed; see dfe.log"] * len(dfe_bench.OP_OPTIONS)
    with pytest.raises(dfe_bench.SpiceError):
        bench.call(["op"])


def test_every_call_sends_every_parameter(bench):
    commands = bench.set(ap=-3e-3)
    assert "alterparam ap = -0.003" in commands and "alterparam an = 0.1" in commands
    assert commands[-1] == "reset"


def test_loop_timing_refuses_a_wrong_odd_decision():
    bits, _ = generate_dfe.pattern()
    k = next(k for k in range(5, len(bits)) if k % 2 and bits[k] != bits[k - 2])
    with pytest.raises(dfe_bench.measure.MeasureError):
        dfe_bench.loop_timing(synthetic_run(wrong=(k,)))


def test_flat_masters_and_a_missing_run_file_fail(bench):
    wave = synthetic_run()
    for half in generate_dfe.HALVES:
        wave[f"v(fbp_{half})"][:] = 0.0
    with pytest.raises(dfe_bench.measure.MeasureError, match="do not switch"):
        dfe_bench.run_verdict(wave)
    with pytest.raises(dfe_bench.measure.MeasureError, match="no wrdata file"):
        bench.run(ap=0.0)


def test_a_run_file_without_a_probe_fails(bench):
    (bench.folder / "run1.txt").write_text("time v(ioffp_even)\n0 0\n1e-12 0\n")
    with pytest.raises(dfe_bench.measure.MeasureError, match="no column"):
        bench.run(ap=0.0)


def test_missing_cells_and_a_run_outside_signoff_fail(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(dfe_bench.SpiceError, match="no file"):
        dfe_bench.dfe_figures(tmp_path, "tt", header, tmp_path / "cells.spice")
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(dfe_bench.SpiceError, match="run under signoff"):
        dfe_bench.main()


# the whole bench on a synthetic latch


class LatchBench:
    """A summer of gain GAIN that leaves RESIDUAL on the bits under test, and a latch that decides
    each of them right once its summer sample reaches that bit's threshold (times invert)."""

    GAIN = 0.8
    KEEPER = 0.004
    CODE_STEP = 0.032
    RESIDUAL = 0.002

    def __init__(self, thresholds, invert=1, late=False):
        self.thresholds, self.invert, self.late = thresholds, invert, late
        self.params = {"astart": 0.0, "ten": 1.0, "ap": 0.1, "an": 0.1}
        self.runs = 0
        self.windows = []

    def set(self, **params):
        self.params.update(params)

    def summers(self, **params):
        """The odd master follows the input, and its tap pair carries the keeper even when disabled."""
        self.set(**params)
        tap = np.sign(self.params["astart"]) * (self.KEEPER + self.CODE_STEP * self.params["ten"])
        return {"even": self.GAIN * self.params["astart"] - tap, "odd": 0.0, "monitor": 0.3 - tap}

    def run(self, stop=None, **params):
        self.set(**params)
        self.runs += 1
        if self.params.get("wbig", 0.0) > 0:
            self.windows.append((self.params["wbig"], self.params["wsmall"]))
            return WindowBench(15.0, -3.0).run()
        first, second = generate_dfe.test_bits()
        levels = {first: self.GAIN * self.params["ap"] + self.RESIDUAL,
                  second: self.GAIN * self.params["an"] + self.RESIDUAL}
        wrong = [k for k, threshold in zip((first, second), self.thresholds)
                 if self.invert * levels[k] < threshold]
        if self.late:
            return synthetic_run(levels, late=wrong)
        return synthetic_run(levels, wrong)

    def close(self):
        pass


def latch_run(tmp_path, monkeypatch, thresholds, invert=1, late=False):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    benches = []

    def start(*args):
        benches.append(LatchBench(thresholds, invert, late))
        return benches[-1]

    monkeypatch.setattr(dfe_bench, "Bench", start)
    monkeypatch.setattr(dfe_bench, "bias_guess", lambda *args: "")
    figures = dfe_bench.dfe_figures(tmp_path / "dfe", "tt", header, cells)
    return figures, benches[0]


def test_bench_finds_a_known_sensitivity_and_its_double(tmp_path, monkeypatch):
    # Six halvings of 24 mV at the input are 0.3 mV at the summer, so the figure lies within
    # that above the threshold.
    figures, _ = latch_run(tmp_path, monkeypatch, (3e-3, 3e-3))
    assert 3e-3 <= figures.sensitivity <= 3.3e-3
    doubled, _ = latch_run(tmp_path, monkeypatch, (6e-3, 6e-3))
    assert 6e-3 <= doubled.sensitivity <= 6.3e-3
    assert figures.window_ui == pytest.approx(14 / 62.5, abs=0.01)


def test_bench_counts_the_keeper_in_the_gain_the_tap_and_the_window(tmp_path, monkeypatch):
    figures, bench = latch_run(tmp_path, monkeypatch, (3e-3, 3e-3))
    assert figures.summer_gain == pytest.approx(LatchBench.GAIN)
    assert figures.tap_step == pytest.approx(LatchBench.KEEPER + LatchBench.CODE_STEP)
    assert figures.post_cursor == pytest.approx((LatchBench.KEEPER + LatchBench.CODE_STEP) / LatchBench.GAIN)
    first, last = bench.windows
    assert first[0] - first[1] == pytest.approx(2 * LatchBench.KEEPER / LatchBench.GAIN)
    assert first[0] + first[1] == pytest.approx(2 * 5e-3 / LatchBench.GAIN)
    assert last[0] + last[1] == pytest.approx(2 * figures.window_level)


def test_bench_takes_the_worse_bit_in_either_order(tmp_path, monkeypatch):
    for thresholds in ((2e-3, 5e-3), (5e-3, 2e-3)):
        figures, _ = latch_run(tmp_path, monkeypatch, thresholds)
        assert 5e-3 <= figures.sensitivity <= 5.3e-3
        assert min(figures.samples) < 2.3e-3


def test_bench_fails_on_a_latch_that_decides_backwards(tmp_path, monkeypatch):
    with pytest.raises(dfe_bench.measure.MeasureError, match="never passed"):
        latch_run(tmp_path, monkeypatch, (3e-3, 3e-3), invert=-1)


def test_bench_moves_a_search_that_never_passes(tmp_path, monkeypatch):
    figures, _ = latch_run(tmp_path, monkeypatch, (20e-3, 3e-3))
    assert 20e-3 <= figures.sensitivity <= 20.3e-3

    # A bit that resolves right from a summer of the wrong sign leaves the figure to the other bit.
    figures, _ = latch_run(tmp_path, monkeypatch, (3e-3, -15e-3))
    assert 3e-3 <= figures.sensitivity <= 3.3e-3
    assert -15e-3 <= figures.samples[1] <= -14.7e-3


def test_bench_fails_where_the_threshold_lies_beyond_its_moves(tmp_path, monkeypatch):
    with pytest.raises(dfe_bench.measure.MeasureError, match="never passed"):
        latch_run(tmp_path, monkeypatch, (80e-3, 3e-3))
    with pytest.raises(dfe_bench.measure.MeasureError, match="never failed"):
        latch_run(tmp_path, monkeypatch, (3e-3, -80e-3))


def test_odd_master_and_the_edge_between_slots_see_the_negative_level():
    signs = {"{-0.5*wbig}": -1.0, "{0.5*wsmall}": 1.0, "0": 0.0}
    points = generate_dfe.window_points()
    times = np.array([time for time, _ in points])
    levels = np.array([signs[level] for _, level in points])
    for edge, kind, value in generate_dfe.window_slots():
        for instant in (edge - generate_dfe.UNIT_INTERVAL - 10.0, edge - generate_dfe.UNIT_INTERVAL,
                        edge + 2 * generate_dfe.UNIT_INTERVAL):
            assert np.interp(instant, times, levels) == -1.0, (kind, value, instant - edge)
        assert np.interp(edge + value + 12.5 if kind == "hold" else edge - value + 12.5, times, levels) == (
            -1.0 if kind == "hold" else 1.0)


def test_bench_fails_where_both_bits_pass_from_the_wrong_side(tmp_path, monkeypatch):
    with pytest.raises(dfe_bench.measure.MeasureError, match="both lowest passing runs"):
        latch_run(tmp_path, monkeypatch, (-15e-3, -15e-3))


def test_bench_finds_the_threshold_of_a_latch_that_resolves_late(tmp_path, monkeypatch):
    # Below its threshold the master sits at zero through the edge and takes the next bits'
    # value, the other one, so the search reads the threshold in either order.
    for thresholds in ((2e-3, 5e-3), (5e-3, 2e-3)):
        figures, _ = latch_run(tmp_path, monkeypatch, thresholds, late=True)
        assert 5e-3 <= figures.sensitivity <= 5.3e-3
        assert 2e-3 <= min(figures.samples) <= 2.3e-3
