#!/usr/bin/env python3
"""Stirna dfe: slicer sensitivity with the tap in the loop, sampling window and loop delay at 16 GBd."""

from __future__ import annotations

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import generate_dfe as circuit  # noqa: E402
from stirna import measure, sampling  # noqa: E402
from stirna.spice import Session, SpiceError, bias_guess, cpu_seconds, write_spiceinit  # noqa: E402

PS = 1e-12
UI = circuit.UNIT_INTERVAL * PS
DECK = ROOT / "benches" / "dfe.sp"

# On the cascoded summer of commit b6e205f, a 3 ps cap moved the summer samples of the bits under
# test by 0.011 mV against 2 ps at tt, in 20% less time, and 4 ps moved them by 0.05 mV.
STEP = "tran 2p {stop} 0 3p"

# The summer still carries some of the run's h1 at the sampling instant (12 to 13 mV at tt and
# 17 mV at ss), so a first run with both bits under test at zero amplitude finds where the summer
# crosses zero, and each search spans SPAN either side of that at the input.
CURSOR = 0.1
SPAN = 0.012

# Six halvings of 24 mV leave 0.375 mV at the input, which is within the 0.5 mV resolution at
# the summer for a gain up to 1.3. Five left 0.61 mV at tt.
STEPS = 6
MOVES = 2
WINDOW_GUESS = 5e-3

# Where the slots at a level do not pass once from wrong to right, the window is taken again at
# twice the level, at most WINDOW_DOUBLINGS times, and the level used is printed. At tt every hold
# slot down to 20 ps ahead of the edge came out right at 5 mV, because the summer stayed 2 mV on
# the side the master had tracked until 10 ps after the edge. At ss the master reached half its
# swing in none of the slots at 5 mV.
WINDOW_DOUBLINGS = 3
MASTER_READ = 50 * PS
RESOLVED = 0.5
LOOP_BUDGET = 45 * PS

# Bits whose decisions are not checked in a run: the first two, and the four after each bit
# under test, which a wrong test decision can upset through the tap.
FIRST_CHECKED = 2
AFTER_TEST = 4

PROBES = [f"v({leg}_{half})" for half in circuit.HALVES for leg in ("ioffp", "ioffn", "fbp", "fbn")]


@dataclass(frozen=True)
class Figures:
    """What one dfe run at one corner gives, in V and s."""

    summer_gain: float
    tap_step: float
    post_cursor: float
    sensitivity: float
    samples: tuple[float, float]
    failing: tuple[float, float]
    window: sampling.Window
    window_level: float
    clock_to_output: float
    tap_settling: float
    rise_time: float
    runs: int

    @property
    def window_ui(self) -> float:
        return max(self.window.width, 0.0) / UI

    @property
    def loop_delay(self) -> float:
        return self.clock_to_output + self.tap_settling


def deck_text(header: Path, cells: Path) -> str:
    text = DECK.read_text()
    if text != circuit.deck():
        raise SpiceError("benches/dfe.sp differs from what benches/generate_dfe.py writes; run it")
    return f".include {header}\n.include {cells}\n" + text.split("\n", 1)[1]


# Operating-point options tried in turn, each in a new session, when an operating point fails.
# The deck's own rshunt comes first.
OP_OPTIONS = ("", ".option noopiter gmin=1e-10")
OP_FAILURE = ("Transient op failed", "DC solution failed", "doesn't converge", "no convergence",
              "operating point could not be simulated")


class Bench:
    def __init__(self, folder: Path, corner: str, header: Path, cells: Path, guess: str = ""):
        self.folder = folder
        self.text = f"* dfe at {corner}\n" + deck_text(header, cells)
        if guess:
            self.text = self.text.replace("\n.end", f"\n{guess}\n.end")
        self.strategy = 0
        self.session = self.start()
        self.runs = 0
        self.params = {"a0": CURSOR, "a1": 0.0, "ap": CURSOR, "an": CURSOR, "astart": 0.0, "wbig": 0.0,
                       "wsmall": 0.0, "wstep": 0.0, "ten": 1.0}

    def start(self) -> Session:
        deck = self.folder / "dfe.sp"
        options = OP_OPTIONS[self.strategy]
        deck.write_text(self.text.replace("\n.end", f"\n{options}\n.end") if options else self.text)
        return Session(deck, self.folder / f"dfe{self.strategy or ''}.log")

    def call(self, commands: list[str]) -> list[str]:
        """Send commands, and on a failed operating point go on with the next OP_OPTIONS."""
        while True:
            try:
                return self.session.call(commands)
            except SpiceError as failure:
                if not any(text in str(failure) for text in OP_FAILURE) or self.strategy + 1 >= len(OP_OPTIONS):
                    raise
                print(f"operating point failed ({failure}); new session with {OP_OPTIONS[self.strategy + 1]}")
                self.session.close()
                self.strategy += 1
                self.session = self.start()

    def set(self, **params) -> list[str]:
        self.params.update(params)
        return [f"alterparam {name} = {value:.9g}" for name, value in self.params.items()] + ["reset"]

    def summers(self, **params) -> dict[str, float]:
        """Each summer's output at the operating point, every master tracking."""
        self.call(self.set(**params) + ["op"] + [f"let sum_{half} = v(ioffp_{half}) - v(ioffn_{half})"
                                                 for half in circuit.HALVES])
        names = [f"sum_{half}" for half in circuit.HALVES]
        values = self.session.values([f"print {name}" for name in names], names)
        return {half: values[f"sum_{half}"] for half in circuit.HALVES}

    def run(self, stop: float | None = None, **params) -> dict[str, np.ndarray]:
        """One transient with params set, to stop (ps) or the end of the pattern."""
        self.runs += 1
        name = f"run{self.runs}.txt"
        stop = circuit.stop_ps() if stop is None else stop
        self.call(self.set(**params) + ["set wr_singlescale", "set wr_vecnames", STEP.format(stop=f"{stop:.0f}p"),
                                        f"wrdata {name} {' '.join(PROBES)}"])
        return measure.read_wrdata(self.folder / name, PROBES)

    def close(self):
        self.session.close()


def difference(wave: dict, node: str, half: str) -> np.ndarray:
    return wave[f"v({node}p_{half})"] - wave[f"v({node}n_{half})"]


def edge_of(k: int) -> float:
    """Source clock crossing (s) at which bit k is decided."""
    return (circuit.SAMPLE + k * circuit.UNIT_INTERVAL) * PS


def half_of(k: int) -> str:
    return "even" if k % 2 == 0 else "odd"


def checked_bits() -> list[int]:
    bits, _ = circuit.pattern()
    tests = circuit.test_bits()
    skipped = {k + offset for k in tests for offset in range(AFTER_TEST + 1)}
    return [k for k in range(FIRST_CHECKED, len(bits)) if k not in skipped]


def master_values(wave: dict, indices) -> np.ndarray:
    """Each bit's master output MASTER_READ after its edge, times the bit."""
    bits, _ = circuit.pattern()
    indices = list(indices)
    last = max(edge_of(k) for k in indices) + MASTER_READ
    if not wave["time"][-1] >= last:
        raise measure.MeasureError(f"the run ends at {wave['time'][-1]:.4e} s, before the master is read at {last:.4e} s")
    return np.array([bits[k] * float(np.interp(edge_of(k) + MASTER_READ, wave["time"], difference(wave, "fb", half_of(k))))
                     for k in indices])


def run_verdict(wave: dict) -> tuple[bool, bool]:
    """Whether the even master resolved each bit under test the right way.

    Every other checked bit must come out right at half the master's swing, or the run can't be
    read and raises.
    """
    others = master_values(wave, checked_bits())
    swing = float(np.median(np.abs(others)))
    if not swing > 0:
        raise measure.MeasureError("the masters do not switch")
    wrong = int(np.sum(others < RESOLVED * swing))
    if wrong:
        raise measure.MeasureError(f"{wrong} of {others.size} bits away from the test were decided wrong")
    tests = master_values(wave, circuit.test_bits())
    verdict = sampling.resolved(tests, swing, RESOLVED)
    return bool(verdict[0]), bool(verdict[1])


def test_samples(wave: dict, centre: float) -> tuple[float, float]:
    """Even summer at the sampling instant of each bit under test, times its bit."""
    bits, _ = circuit.pattern()
    found = [bits[k] * float(np.interp(edge_of(k) + centre, wave["time"], difference(wave, "ioff", "even")))
             for k in circuit.test_bits()]
    return found[0], found[1]


def loop_timing(wave: dict) -> tuple[np.ndarray, np.ndarray]:
    """Odd master's half-swing time against its hold edge, and the monitor's tap settling behind it.

    Both are taken at every checked odd decision that changes. A full-size bit takes the master past half
    its swing while it still tracks, so the first figure can be negative. Tap settling runs from
    there until the monitor's tap-only summer covers 90% of its step, against its level 30 ps
    before the master's zero crossing and 80 ps after the edge.
    """
    bits, _ = circuit.pattern()
    t = wave["time"]
    master = difference(wave, "fb", "odd")
    tap = difference(wave, "ioff", "monitor")
    changes = [k for k in checked_bits() if k % 2 and k >= FIRST_CHECKED + 2 and bits[k] != bits[k - 2]]
    if not changes:
        raise measure.MeasureError("no odd decision changes in the pattern")
    halves, settling = [], []
    for k in changes:
        edge = edge_of(k)
        inside = (t > edge - 90 * PS) & (t < edge + 60 * PS)
        final = float(np.interp(edge + MASTER_READ, t, master))
        if final * bits[k] <= 0:
            raise measure.MeasureError(f"the odd master decided bit {k} wrong")
        crossing = sampling.transition_times(t[inside], master[inside], 0.0, [edge], bits[k] > 0, 90 * PS)[0]
        half = sampling.transition_times(t[inside], master[inside], final / 2, [crossing], bits[k] > 0, 90 * PS)[0]
        start, end = float(np.interp(crossing - 30 * PS, t, tap)), float(np.interp(edge + 80 * PS, t, tap))
        halves.append(half - edge)
        settling.append(sampling.settled_at(t, tap, start, end, half) - half)
    return np.array(halves), np.array(settling)


def window_at(bench: Bench, level: float, keeper: float) -> tuple[sampling.Window, float, float, float]:
    """window_run at level, or at the first of its doublings whose slots resolve, and the level used."""
    for doubling in range(WINDOW_DOUBLINGS + 1):
        try:
            return (*window_run(bench, level * 2 ** doubling, keeper), level * 2 ** doubling)
        except measure.MeasureError as failure:
            if doubling == WINDOW_DOUBLINGS:
                raise
            print(f"window at {1e3 * level * 2 ** doubling:.2f} mV at the input: {failure}")


def window_run(bench: Bench, level: float, keeper: float) -> tuple[sampling.Window, float, float]:
    """Setup and hold of the even half with level at the input either side of zero, tap off, the
    summer's 10-90% time, and the master's median clock-to-output over the slots it resolved.

    The slots are timed at the source, and a full-swing step ahead of them gives the delay from
    the source to the summer output, which turns them into summer-output time.
    """
    # The tap DAC's keeper stays on with the tap disabled, and the odd master decides the
    # negative level ahead of every slot, so the even summer carries keeper on top of the input.
    # Both levels are moved at the input to take it off.
    wave = bench.run(circuit.window_stop_ps(), a0=0.0, a1=0.0, ap=0.0, an=0.0, wbig=level + keeper, wsmall=level - keeper,
                     wstep=2 * CURSOR, ten=0.0)
    t = wave["time"]
    summer = difference(wave, "ioff", "even")
    master = difference(wave, "fb", "even")
    rise, fall = (time * PS for time in circuit.DELAY_STEP)
    low = float(np.mean(summer[(t > rise - 60 * PS) & (t < rise - 15 * PS)]))
    high = float(np.mean(summer[(t > fall - 60 * PS) & (t < fall - 15 * PS)]))
    rise_time = sampling.rise_time(t, summer, rise - 15 * PS, low, high)
    middle = sampling.transition_times(t, summer, (low + high) / 2, [rise + 20 * PS], True, 40 * PS)[0]
    delay = float(middle - rise)

    offsets = {"setup": [], "hold": []}
    values = {"setup": [], "hold": []}
    for edge_ps, kind, value in circuit.window_slots():
        offsets[kind].append(value * PS)
        values[kind].append(float(np.interp(edge_ps * PS + MASTER_READ, t, master)))
    swing = max(abs(value) for kind in values for value in values[kind])
    print(f"summer delay {1e12 * delay:.1f} ps, 10-90% {1e12 * rise_time:.1f} ps; window slots (ps, master mV): "
          + " ".join(f"{kind}{1e12 * o:+.0f}:{1e3 * v:.0f}" for kind in offsets
                     for o, v in zip(offsets[kind], values[kind])))
    setup = sampling.zero_crossing(offsets["setup"], np.array(values["setup"]) - RESOLVED * swing)
    hold = sampling.zero_crossing(offsets["hold"], np.array(values["hold"]) - RESOLVED * swing)

    edges = [edge * PS for (edge, kind, _), value in zip(circuit.window_slots(), values["setup"] + values["hold"])
             if abs(value) >= RESOLVED * swing]
    delays = sampling.clock_to_output(t, master, edges, MASTER_READ)
    print(f"clock-to-output {1e12 * np.min(delays):.1f} to {1e12 * np.max(delays):.1f} ps over {len(edges)} slots")
    return sampling.Window(setup - delay, hold + delay), rise_time, float(np.median(delays))


def dfe_figures(folder: Path, corner: str, header: Path, cells: Path) -> Figures:
    """Every dfe figure at one corner, from one ngspice session on the corner's header and cells."""
    for path in (header, cells):
        if not Path(path).is_file():
            raise SpiceError(f"no file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    bench = Bench(folder, corner, header, cells, bias_guess(folder, header, cells))
    try:
        # summer gain and tap from operating points with every master tracking
        # The odd master follows the input there, and the tap DAC's keeper stays on when the tap is
        # disabled, so the monitor's tap-only summer gives the keeper's h1 and the whole tap's,
        # and the even summer's swing is corrected by the keeper.
        negative = bench.summers(astart=-CURSOR, ten=0.0)
        positive = bench.summers(astart=CURSOR, ten=0.0)
        tapped_negative = bench.summers(astart=-CURSOR, ten=1.0)
        tapped = bench.summers(astart=CURSOR, ten=1.0)
        keeper = (negative["monitor"] - positive["monitor"]) / 2
        tap_step = (tapped_negative["monitor"] - tapped["monitor"]) / 2
        code_step = positive["even"] - tapped["even"]
        gain = (positive["even"] - negative["even"] + 2 * keeper) / (2 * CURSOR)
        if not 0.3 < gain < 10 or not tap_step > keeper >= 0 or not code_step > 0:
            raise measure.MeasureError(f"summer DC gain {gain:.3f}, tap {1e3 * tap_step:.1f} mV with a keeper of "
                                       f"{1e3 * keeper:.1f} mV, code step {1e3 * code_step:.1f} mV")
        post_cursor = tap_step / gain
        print(f"summer gain {gain:.3f}, tap {1e3 * tap_step:.1f} mV of which the keeper {1e3 * keeper:.1f} mV, "
              f"even code step {1e3 * code_step:.1f} mV, post-cursor {1e3 * post_cursor:.1f} mV")
        loop = {"a0": CURSOR, "a1": post_cursor, "astart": 0.0, "ten": 1.0, "wbig": 0.0, "wsmall": 0.0, "wstep": 0.0}

        probe = bench.run(ap=0.0, an=0.0, **loop)
        run_verdict(probe)
        halves, settling = loop_timing(probe)
        print(f"odd master at half swing {1e12 * np.min(halves):.1f} to {1e12 * np.max(halves):.1f} ps from its edge, "
              f"tap settling {1e12 * np.min(settling):.1f} to {1e12 * np.max(settling):.1f} ps behind it, over "
              f"{settling.size} decisions")
        # The window at the budget's level places the sampling instant, where the probe's summer
        # centres each search. The search's own level then sets the window for the figure.
        first_window, _, _, _ = window_at(bench, WINDOW_GUESS / gain, keeper / gain)
        instant = first_window.centre
        residual = test_samples(probe, instant)
        centres = [-sample / gain for sample in residual]
        print(f"summer {1e12 * instant:.2f} ps after the source edge with no cursor on the bits under test "
              f"{1e3 * residual[0]:.2f} and {1e3 * residual[1]:.2f} mV")

        searches, waves = search(bench, centres, loop)
        passing_waves = [waves[(index, found.passing)] for index, found in enumerate(searches)]
        # The sign of each sample is checked at the final instant, which can lie later than this one.
        first = max(test_samples(wave, instant)[index] for index, wave in enumerate(passing_waves))
        if not first > 0:
            raise measure.MeasureError(f"both lowest passing runs have their summer on the wrong side {1e12 * instant:.2f} "
                                       "ps after the source edge")
        print(f"summer in the lowest passing runs up to {1e3 * first:.2f} mV; window at {1e3 * first / gain:.2f} mV "
              "at the input")
        window, rise_time, clock_to_output, level = window_at(bench, first / gain, keeper / gain)
    finally:
        bench.close()

    centre = window.centre
    passing = [test_samples(wave, centre)[index] for index, wave in enumerate(passing_waves)]
    failing = [test_samples(waves[(index, found.failing)], centre)[index] for index, found in enumerate(searches)]
    print(f"sampling instant {1e12 * centre:.2f} ps after the source edge; summer at the lowest passing runs "
          f"{1e3 * passing[0]:.2f} and {1e3 * passing[1]:.2f} mV, at the highest failing "
          f"{1e3 * failing[0]:.2f} and {1e3 * failing[1]:.2f} mV")
    sensitivity = sampling.worst_sample(passing)
    return Figures(gain, tap_step, post_cursor, sensitivity, (passing[0], passing[1]), (failing[0], failing[1]),
                   window, level, clock_to_output, float(np.max(settling)), rise_time, bench.runs)


def search(bench: Bench, centres: list[float], loop: dict) -> tuple[list[sampling.Bisection], dict]:
    """Both bits' searches, SPAN either side of their centres, in shared runs with the loop's amplitudes.

    A search that never passes or never fails moves its bracket by twice SPAN that way, at most
    MOVES times, while the other bit holds its lowest passing level.
    """
    searches = [sampling.Bisection(centre - SPAN, centre + SPAN) for centre in centres]
    waves = {}
    active = [0, 1]
    for move in range(MOVES + 1):
        for _ in range(STEPS):
            levels = tuple(found.next_level() if index in active else found.passing
                           for index, found in enumerate(searches))
            wave = bench.run(ap=levels[0], an=levels[1], **loop)
            verdict = run_verdict(wave)
            for index in active:
                searches[index].record(levels[index], verdict[index])
                waves[(index, levels[index])] = wave
            print(f"search: ap {1e3 * levels[0]:.2f} mV {'pass' if verdict[0] else 'fail'}, "
                  f"an {1e3 * levels[1]:.2f} mV {'pass' if verdict[1] else 'fail'}")

        # The top of a bracket is taken as passing without a run, so a passing level without a
        # wave means the search never passed.
        stuck = {index: found for index, found in enumerate(searches)
                 if found.failing is None or (index, found.passing) not in waves}
        if not stuck:
            return searches, waves
        if move == MOVES:
            index, found = next(iter(stuck.items()))
            raise measure.MeasureError(f"search {index} never {'failed' if found.failing is None else 'passed'} "
                                       f"within {MOVES} moves of {1e3 * 2 * SPAN:.0f} mV from {1e3 * centres[index]:.2f} "
                                       "mV at the input")
        for index, found in stuck.items():
            if found.failing is None:
                searches[index] = sampling.Bisection(found.passing - 2 * SPAN, found.passing)
            else:
                searches[index] = sampling.Bisection(found.failing, found.failing + 2 * SPAN)
            print(f"search {index} moves to {1e3 * searches[index].low:.2f} to {1e3 * searches[index].high:.2f} mV")
        active = list(stuck)


def latch_figures(setup) -> tuple[float, float]:
    """Sensitivity (V) and sampling window (UI) of the latch pair at setup's corner, for the model.

    setup carries corner, header, cells and folder, as the lane bench's Setup does. The dfe run
    goes into a folder of its own under setup.folder.
    """
    figures = dfe_figures(Path(setup.folder) / "dfe", setup.corner, Path(setup.header), Path(setup.cells))
    return figures.sensitivity, figures.window_ui


def main() -> int:
    names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"run under signoff: {', '.join(missing)} not set")
    start = cpu_seconds()
    try:
        figures = dfe_figures(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"],
                              Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
    except (SpiceError, measure.MeasureError):
        print(f"ngspice used {cpu_seconds() - start:.1f} CPU s", file=sys.stderr)
        raise

    print(f"summer_gain = {figures.summer_gain:.4f}")
    print(f"tap_step_mv = {1e3 * figures.tap_step:.2f}")
    print(f"post_cursor_mv = {1e3 * figures.post_cursor:.2f}")
    print(f"sensitivity_mv = {1e3 * figures.sensitivity:.3f}")
    print(f"sensitivity_positive_mv = {1e3 * figures.samples[0]:.3f}")
    print(f"sensitivity_negative_mv = {1e3 * figures.samples[1]:.3f}")
    print(f"window_input_level_mv = {1e3 * figures.window_level:.2f}")
    print(f"setup_ps = {figures.window.setup / PS:.2f}")
    print(f"hold_ps = {figures.window.hold / PS:.2f}")
    print(f"window_centre_ps = {figures.window.centre / PS:.2f}")
    print(f"window_ui = {figures.window_ui:.4f}")
    print(f"clock_to_output_ps = {figures.clock_to_output / PS:.2f}")
    print(f"tap_settling_ps = {figures.tap_settling / PS:.2f}")
    print(f"loop_delay_ps = {figures.loop_delay / PS:.2f}")
    print(f"loop_with_setup_ps = {(figures.loop_delay + figures.window.setup) / PS:.2f}")
    print(f"loop_budget_ps = {LOOP_BUDGET / PS:.0f}")
    print(f"summer_rise_ps = {figures.rise_time / PS:.2f}")
    print(f"runs = {figures.runs}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, measure.MeasureError) as failure:
        print(f"dfe failed: {failure}", file=sys.stderr)
        sys.exit(1)
