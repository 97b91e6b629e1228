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


def test_committed_deck_is_what_the_generator_writes():
    assert (BENCHES / "dfe.sp").read_text() == generate_dfe.deck()


def test_window_slots_sit_on_even_edges_after_the_delay_step():
    slots = generate_dfe.window_slots()
    assert len(slots) == len(generate_dfe.SETUP) + len(generate_dfe.HOLD)
    edges = [edge for edge, _, _ in slots]
    assert edges[0] == pytest.approx(generate_dfe.even_edge(generate_dfe.WINDOW_FIRST))
    assert all(later - earlier == pytest.approx(125.0) for earlier, later in zip(edges, edges[1:]))
    assert edges[-1] + 125.0 < generate_dfe.stop_ps()
    first_start = min(time for time, _ in generate_dfe.window_points()[3:])
    assert generate_dfe.DELAY_STEP[1] + generate_dfe.EDGE / 2 < first_start


def test_every_source_rises_in_time():
    sources = {
        "data": generate_dfe.data_points(generate_dfe.bit_sequence()),
        "window": generate_dfe.window_points(),
        "step": generate_dfe.step_points(),
        "clock": generate_dfe.clock_points(1),
        "odd clock": generate_dfe.clock_points(-1, True),
    }
    for name, points in sources.items():
        times = [time for time, _ in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), name


def test_every_run_starts_from_the_same_input():
    data = generate_dfe.data_points(generate_dfe.bit_sequence())
    first = [level for time, level in data if time < generate_dfe.UNIT_INTERVAL - generate_dfe.EDGE / 2]
    assert first and all(level == "{0.5*astart}" for level in first)
    assert f"astart={generate_dfe.START_LEVEL:g} " in generate_dfe.deck()
    for points in (generate_dfe.window_points(), generate_dfe.step_points()):
        early = [level for time, level in points if time < generate_dfe.UNIT_INTERVAL - generate_dfe.EDGE / 2]
        assert early and all(level == "0" for level in early)


def test_data_levels_carry_the_cursor_and_the_last_bit():
    bits = generate_dfe.bit_sequence()
    data = generate_dfe.data_points(bits)
    k = 9
    level = dict(data)[k * generate_dfe.UNIT_INTERVAL + generate_dfe.EDGE / 2]
    assert level == f"{{{0.5 * bits[k]}*a0+{0.5 * bits[k - 1]}*a1}}"


def test_odd_clock_matches_the_even_one_after_its_start():
    even, odd = dict(generate_dfe.clock_points(1)), dict(generate_dfe.clock_points(1, True))
    later = [time for time in odd if time > generate_dfe.even_edge(1)]
    assert later and all(odd[time] == even[time] for time in later)
    assert odd[0.0] == "{vcc-0.75}" and even[0.0] == "{vcc-1.05}"


def test_deck_sources_hold_their_last_level():
    deck = generate_dfe.deck()
    assert "@" not in deck
    lines = generate_dfe.point_lines([(0.0, "0"), (10.0, "{a0}")]).split()
    assert lines[-2:] == ["1.000010e-06,", "{a0}"]


# operating-point fallback of the bench

dfe_spec = importlib.util.spec_from_file_location("dfe_bench", BENCHES / "dfe.py")
dfe_bench = importlib.util.module_from_spec(dfe_spec)
sys.modules["dfe_bench"] = dfe_bench
dfe_spec.loader.exec_module(dfe_bench)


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
    return dfe_bench.Bench(tmp_path, "tt", header, cells)


def test_failed_operating_point_goes_on_in_a_new_session(bench):
    FakeSession.failures = ["ngspice: Error: Transient op failed, timestep too small; see dfe.log"]
    assert bench.call(["op"]) == ["done"]
    assert bench.strategy == 1
    assert dfe_bench.OP_OPTIONS[1] in FakeSession.decks[-1]
    assert dfe_bench.OP_OPTIONS[1] not in FakeSession.decks[0]


def test_other_failures_and_the_last_strategy_raise(bench):
    FakeSession.failures = ["ngspice: Error: no such vector v(x); see dfe.log"]
    with pytest.raises(dfe_bench.SpiceError):
        bench.call(["op"])
    FakeSession.failures = ["ngspice: Error: DC solution failed; see dfe.log"] * len(dfe_bench.OP_OPTIONS)
    with pytest.raises(dfe_bench.SpiceError):
        bench.call(["op"])


def test_guess_stays_in_the_deck_of_every_session(tmp_path, monkeypatch):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    FakeSession.failures, FakeSession.decks = ["ngspice: Error: DC solution failed; see dfe.log"], []
    monkeypatch.setattr(dfe_bench, "Session", FakeSession)
    bench = dfe_bench.Bench(tmp_path, "tt", header, cells, ".nodeset v(vbias)=0.68")
    bench.call(["op"])
    assert len(FakeSession.decks) == 2
    for deck in FakeSession.decks:
        assert deck.count(".nodeset v(vbias)=0.68") == 1
        assert deck.index(".nodeset v(vbias)=0.68") < deck.rindex("\n.end")
        assert deck.rstrip().endswith(".end")


# bench readings on a synthetic run


def synthetic_run(cursor, residual, flip=()):
    """Summers of cursor * bit + residual * last bit, masters and slaves holding each decision for two UI."""
    ui = generate_dfe.UNIT_INTERVAL * 1e-12
    bits = np.array(generate_dfe.bit_sequence(), dtype=float)
    decided = bits.copy()
    decided[list(flip)] *= -1
    t = np.arange(0.0, generate_dfe.stop_ps() * 1e-12, 0.25e-12)
    wave = {"time": t}
    for half in ("even", "odd", "monitor"):
        for node in ("ioff", "fb", "out"):
            wave[f"v({node}p_{half})"] = np.zeros_like(t)
            wave[f"v({node}n_{half})"] = np.zeros_like(t)
    for k in range(1, len(bits)):
        half = "even" if k % 2 == 0 else "odd"
        edge = (generate_dfe.SAMPLE + k * generate_dfe.UNIT_INTERVAL) * 1e-12
        around = (t >= edge - ui) & (t < edge + ui)
        wave[f"v(ioffp_{half})"][around] = cursor * bits[k] + residual * bits[k - 1]
        held = (t >= edge) & (t < edge + 2 * ui)
        wave[f"v(fbp_{half})"][held] = 0.3 * decided[k]
        wave[f"v(outp_{half})"][held] = 0.3 * decided[k]
    return wave



def test_bench_reads_a_known_residual_and_smallest_sample():
    window = dfe_bench.sampling.Window(5e-12, 5e-12)
    wave = synthetic_run(0.02, -0.004)
    fit = dfe_bench.h1_left(wave, window)
    assert fit.cursor == pytest.approx(0.02)
    assert fit.residual == pytest.approx(-0.004)
    assert dfe_bench.decisions_right(wave)[0]
    assert dfe_bench.smallest_sample(wave, window) == (pytest.approx(0.016), 0)
    assert dfe_bench.smallest_sample(synthetic_run(0.02, 0.004), window) == (pytest.approx(0.016), 0)


def test_bench_sees_a_missed_bit_and_a_short_run():
    window = dfe_bench.sampling.Window(5e-12, 5e-12)
    assert not dfe_bench.decisions_right(synthetic_run(0.02, 0.0, flip=(20,)))[0]
    wave = synthetic_run(0.02, 0.0)
    end = (generate_dfe.SAMPLE + 30 * generate_dfe.UNIT_INTERVAL) * 1e-12
    short = {name: values[wave["time"] < end] for name, values in wave.items()}
    assert len(dfe_bench.checked_bits(short)) == 30 - 1 - generate_dfe.SKIPPED_BITS


def test_latch_figures_give_sensitivity_and_window_in_ui(tmp_path, monkeypatch):
    class Setup:
        corner, header, cells, folder = "ss", tmp_path / "h", tmp_path / "c", tmp_path

    seen = {}

    def figures(folder, corner, header, cells):
        seen.update(folder=folder, corner=corner)
        window = dfe_bench.sampling.Window(15e-12, 10e-12)
        return dfe_bench.Figures(1.2, 0.87, window, 5e-3, 3e-3, 0.03, 0.029, -0.008, 0.085, -1e-3, 0, 23e-12,
                                 41e-12, 13)

    monkeypatch.setattr(dfe_bench, "dfe_figures", figures)
    sensitivity, window_ui = dfe_bench.latch_figures(Setup)
    assert sensitivity == pytest.approx(3e-3)
    assert window_ui == pytest.approx(25 / 62.5)
    assert seen == {"folder": tmp_path / "dfe", "corner": "ss"}


def test_bench_averages_each_sample_over_the_window():
    window = dfe_bench.sampling.Window(10e-12, 10e-12)
    wave = synthetic_run(0.02, 0.0)
    k = 20
    edge = (generate_dfe.SAMPLE + k * generate_dfe.UNIT_INTERVAL) * 1e-12
    dip = np.abs(wave["time"] - edge) < 2.5e-12
    bit = generate_dfe.bit_sequence()[k]
    wave["v(ioffp_even)"][dip] = -0.002 * bit
    smallest, carried = dfe_bench.smallest_sample(wave, window)
    assert carried == 0
    assert 0.012 < smallest < 0.018
    low, high = dfe_bench.summer_span(wave, window, k - generate_dfe.SKIPPED_BITS)
    assert low == pytest.approx(-0.002) and high == pytest.approx(0.02)
    assert dfe_bench.summer_span(wave, window, k + 1 - generate_dfe.SKIPPED_BITS) == (pytest.approx(0.02),
                                                                                    pytest.approx(0.02))


# sampling window from the slots


class WindowBench:
    """Gives window runs whose master decides right past setup_ps and hold_ps, behind a summer delay."""

    def __init__(self, setup_ps, hold_ps, delay_ps=7.0):
        self.setup_ps, self.hold_ps, self.delay_ps = setup_ps, hold_ps, delay_ps
        self.levels = []

    def run(self, **params):
        self.levels.append(params["wbig"])
        ps = 1e-12
        t = np.arange(0.0, generate_dfe.stop_ps() * ps, 0.25 * ps)
        rise, fall = (time + self.delay_ps for time in generate_dfe.DELAY_STEP)
        summer = np.interp(t, np.array([0.0, rise - 1, rise + 1, fall - 1, fall + 1, 1e6]) * ps,
                           [0.0, 0.0, 0.1, 0.1, 0.0, 0.0])
        master = np.zeros_like(t)
        for edge, kind, value in generate_dfe.window_slots():
            right = value > (self.setup_ps if kind == "setup" else self.hold_ps)
            master[(t >= edge * ps) & (t < (edge + 100) * ps)] = 0.3 if right else -0.3
        zero = np.zeros_like(t)
        return {"time": t, "v(ioffp_even)": summer, "v(ioffn_even)": zero, "v(fbp_even)": master, "v(fbn_even)": zero}


def test_window_from_the_slots_and_the_summer_delay():
    window, _, level = dfe_bench.measure_window(WindowBench(15.0, -3.0), 1.0)
    assert level == dfe_bench.WINDOW_LEVELS[0]
    assert window.setup == pytest.approx(9.5e-12, abs=0.1e-12)
    assert window.hold == pytest.approx(5.5e-12, abs=0.1e-12)
    window, _, _ = dfe_bench.measure_window(WindowBench(-3.0, 15.0), 1.0)
    assert window.setup == pytest.approx(-8.5e-12, abs=0.1e-12)
    assert window.hold == pytest.approx(23.5e-12, abs=0.1e-12)


def test_overlapping_setup_and_hold_fail_without_a_higher_level():
    bench = WindowBench(3.0, -9.0)
    with pytest.raises(dfe_bench.UnresolvedWindow, match="narrower than the 6 ps slots"):
        dfe_bench.measure_window(bench, 1.0)
    assert bench.levels == [dfe_bench.WINDOW_LEVELS[0]]
