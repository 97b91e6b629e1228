#!/usr/bin/env python3
"""Stirna dfe: slicer sensitivity with the tap in the loop, sampling window and loop delay at 16 GBd."""

from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import generate_dfe as circuit  # noqa: E402
from stirna import measure, offset, sampling  # noqa: E402
from stirna.spice import Session, SpiceError, bias_guess, cpu_seconds, write_spiceinit  # noqa: E402

PS = 1e-12
UI = circuit.UNIT_INTERVAL * PS
DECK = ROOT / "benches" / "dfe.sp"

# A 2 ps cap moved no summer sample of a full-cursor run by more than 0.04 mV against 1 ps, at
# half the time points.
STEP = "tran 2p {stop} 0 2p"

CURSOR = 0.08

# h1 training: the residual h1 at the summer must come within H1_TOLERANCE of zero. The first
# step takes 0.8 of the cursor gain as the residual's slope, which the summer that compressed at
# a0 + a1 gave. The linear summer gives the full cursor gain (0.73 at ss), so the first step
# overshoots by a quarter and the second interpolates.
FIRST_POST_CURSOR = 0.1
TRAINING_RUNS = 4
H1_TOLERANCE = 3e-3
H1_SLOPE = 0.8

# The window run starts from -4 mV, not from START_LEVEL. A start at -80 mV holds the masters'
# data pairs switched before the run, so they start several kelvin apart, and every window slot
# of a tt run then read negative even at 10 mV. At 0 V the balanced latches took minutes to fail
# their operating point at ff.
WINDOW_START = -0.004

# Setup and hold with 5 mV at the summer either side of zero: a slot passes once the master has
# reached half its swing the right way 50 ps after the edge. Where the latch's own memory of its
# last decision outweighs 5 mV (at ss every slot decides the same), the level is doubled, and the
# level used is printed.
WINDOW_LEVELS = (5e-3, 10e-3, 20e-3)
RESOLVED = 0.5
SAMPLE_POINTS = 21
MASTER_READ = 50 * PS
SLAVE_READ = 90 * PS
RIGHT = 0.1

# The search runs on the cursor at the input, from a bracket that the full-cursor run predicts
# for the smallest summer sample (0 to 24 mV) with the cursor gain. The smallest sample can move
# faster than that near the threshold, so once the bracket is 0.5 mV wide by the cursor gain the
# search goes on until it is 0.5 mV wide by the slope between the two lowest passing runs.
BRACKET = (0.0, 24e-3)
RESOLUTION = 0.5e-3
EXTENSIONS = 2
REFINEMENTS = 6

# Near the threshold a bit whose master was still tracking the other half's late tap can be
# decided right from a summer sample of the wrong sign (-3.6 mV at tt). Such bits are left out
# of the figure and counted, and more than a tenth of them means the window is misplaced. The
# bit that sets the figure must keep its summer on the right side through the whole window,
# or the bench can't say what the latch resolved and fails.
CARRIED_LIMIT = 0.1

# The search runs stop after the last PRBS bit has reached the slaves. The held stretch behind it
# is only read for the loop figures, from the full-cursor run.
SEARCH_BITS = circuit.PRBS_BITS

PROBES = [f"v({leg}_{half})" for half in circuit.HALVES for leg in ("ioffp", "ioffn")]
PROBES += [f"v({leg}_{half})" for half in ("even", "odd") for leg in ("fbp", "fbn", "outp", "outn")]
PROBES += ["v(ckp_odd)", "v(ckn_odd)"]


@dataclass(frozen=True)
class Figures:
    """What one dfe run at one corner gives, in V and s."""

    summer_gain: float
    cursor_gain: float
    window: sampling.Window
    window_level: float
    sensitivity: float
    passing_cursor: float
    failing_cursor: float
    failing_sample: float
    post_cursor: float
    residual_h1: float
    carried_bits: int
    clock_to_output: float
    tap_settling: float
    runs: int

    @property
    def window_ui(self) -> float:
        return self.window.width / UI

    @property
    def loop_delay(self) -> float:
        return self.clock_to_output + self.tap_settling


def deck_text(header: Path, cells: Path) -> str:
    text = DECK.read_text()
    if text != circuit.deck():
        raise SpiceError("benches/dfe.sp differs from what benches/generate_dfe.py writes; run it")
    return f".include {header}\n.include {cells}\n" + text.split("\n", 1)[1]


# Operating-point options tried in turn, each in a new session, when a run's operating point
# fails. The deck's own rshunt comes first.
OP_OPTIONS = ("", ".option noopiter gmin=1e-10")
OP_FAILURE = ("Transient op failed", "DC solution failed", "doesn't converge", "no convergence")


class Bench:
    def __init__(self, folder: Path, corner: str, header: Path, cells: Path, guess: str = ""):
        self.folder = folder
        self.text = f"* dfe at {corner}\n" + deck_text(header, cells)
        if guess:
            self.text = self.text.replace("\n.end", f"\n{guess}\n.end")
        self.strategy = 0
        self.session = self.start()
        self.runs = 0
        self.params = {"a0": CURSOR, "a1": FIRST_POST_CURSOR, "astart": circuit.START_LEVEL, "wbig": 0.0,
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

    def summers_at_start(self, level: float) -> dict[str, float]:
        """Each summer's output at the operating point with level at the input."""
        names = [f"sum_{half}" for half in circuit.HALVES]
        commands = self.set(astart=level, ten=0.0) + ["op"]
        commands += [f"let sum_{half} = v(ioffp_{half}) - v(ioffn_{half})" for half in circuit.HALVES]
        self.call(commands)
        values = self.session.values([f"print sum_{half}" for half in circuit.HALVES], names)
        return {half: values[f"sum_{half}"] for half in circuit.HALVES}

    def run(self, bits: int | None = None, **params) -> dict[str, np.ndarray]:
        """One transient with params set; bits cuts it short after that many bits have reached the slaves."""
        self.runs += 1
        name = f"run{self.runs}.txt"
        stop = circuit.stop_ps() if bits is None else circuit.SAMPLE + (bits - 1) * circuit.UNIT_INTERVAL + 100
        self.call(self.set(**({"astart": circuit.START_LEVEL} | params)) + ["set wr_singlescale", "set wr_vecnames",
                                                STEP.format(stop=f"{stop:.0f}p"), f"wrdata {name} {' '.join(PROBES)}"])
        return measure.read_wrdata(self.folder / name, PROBES)

    def close(self):
        self.session.close()


def difference(wave: dict, node: str, half: str) -> np.ndarray:
    return wave[f"v({node}p_{half})"] - wave[f"v({node}n_{half})"]


def checked_bits(wave: dict | None = None):
    """Index, expected bit (+-1), half and clock edge (s) of every decision that a run can check."""
    bits = circuit.bit_sequence()
    found = []
    for k in range(circuit.SKIPPED_BITS, len(bits)):
        edge = (circuit.SAMPLE + k * circuit.UNIT_INTERVAL) * PS
        if wave is not None and edge + SLAVE_READ > wave["time"][-1]:
            break
        found.append((k, bits[k], "even" if k % 2 == 0 else "odd", edge))
    return found


def slave_margins(wave: dict) -> np.ndarray:
    """Each checked bit's slave output times its bit."""
    return np.array([bit * float(np.interp(edge + SLAVE_READ, wave["time"], difference(wave, "out", half)))
                     for _, bit, half, edge in checked_bits(wave)])


def decisions_right(wave: dict) -> tuple[bool, float]:
    """Whether both slaves gave every checked bit, and the worst slave output times its bit."""
    worst = float(np.min(slave_margins(wave)))
    return worst > RIGHT, worst


def summer_samples(wave: dict, window: sampling.Window) -> np.ndarray:
    """Each checked bit's summer output averaged over the sampling window, times its bit.

    A point at the window's centre read the summer in the middle of a dip of about 10 ps, where
    the other half's tap arrives late near the threshold. The master, which tracked the summer
    before the dip, still decided right, so the lowest passing run at ss read 0.17 mV.
    """
    found = []
    for _, bit, half, edge in checked_bits(wave):
        value = sampling.window_averages(wave["time"], difference(wave, "ioff", half), [edge + window.centre],
                                         window.width, points=SAMPLE_POINTS)[0]
        found.append(bit * value)
    return np.array(found)


def summer_span(wave: dict, window: sampling.Window, index: int) -> tuple[float, float]:
    """Lowest and highest summer output (times its bit) inside the sampling window of checked bit index."""
    _, bit, half, edge = checked_bits(wave)[index]
    t = wave["time"]
    inside = np.abs(t - edge - window.centre) <= window.width / 2
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("fewer than two time points inside a sampling window")
    values = bit * difference(wave, "ioff", half)[inside]
    return float(np.min(values)), float(np.max(values))


def smallest_sample(wave: dict, window: sampling.Window) -> tuple[float, int]:
    """Smallest summer sample that the latches resolved, and the bits they decided against their sample."""
    return sampling.smallest_resolved(summer_samples(wave, window), slave_margins(wave) > RIGHT)


def h1_left(wave: dict, window: sampling.Window) -> sampling.H1Fit:
    """The h1 that the tap leaves at the summers, from each bit's sample and the other master's last decision."""
    bits = circuit.bit_sequence()
    checked = checked_bits(wave)
    samples = summer_samples(wave, window) * np.array([bit for _, bit, _, _ in checked])
    decisions = []
    for _, _, half, edge in checked:
        other = "odd" if half == "even" else "even"
        decisions.append(np.sign(np.interp(edge - UI + MASTER_READ, wave["time"], difference(wave, "fb", other))))
    return sampling.h1_fit(samples, [bit for _, bit, _, _ in checked], [bits[k - 1] for k, _, _, _ in checked],
                           decisions)


def training(bench: Bench, window: sampling.Window) -> tuple[float, float, dict]:
    """a1 at which the summer's h1 matches the tap at code 32, the cursor gain there, and that full-cursor run.

    The residual is fitted against the masters' own decisions, so a run whose loop misses bits
    still points the right way.
    """
    history = []
    a1 = FIRST_POST_CURSOR
    for _ in range(TRAINING_RUNS):
        wave = bench.run(a0=CURSOR, a1=a1, wbig=0.0, wsmall=0.0, wstep=0.0, ten=1.0)
        fit = h1_left(wave, window)
        gain = fit.cursor / CURSOR
        print(f"training: a1 {1e3 * a1:.2f} mV, residual h1 {1e3 * fit.residual:.2f} mV, cursor gain {gain:.3f}, "
              f"{100 * fit.right:.0f}% of the last decisions right")
        if not gain > 0:
            raise measure.MeasureError(f"cursor gain {gain:.3f} at the full cursor")
        history.append((a1, fit.residual))
        if abs(fit.residual) <= H1_TOLERANCE:
            return a1, gain, wave
        a1 = sampling.next_post_cursor(history, H1_SLOPE * gain, CURSOR)
    raise measure.MeasureError(f"h1 training left {1e3 * fit.residual:.2f} mV after {TRAINING_RUNS} runs")


class UnresolvedWindow(measure.MeasureError):
    """Setup and hold that overlap at the slots' pitch, which a higher level would only narrow."""


def measure_window(bench: Bench, dc_gain: float) -> tuple[sampling.Window, dict, float]:
    """Setup and hold of the even half at the smallest level of WINDOW_LEVELS that it resolves."""
    for level in WINDOW_LEVELS:
        try:
            window, wave = window_at(bench, dc_gain, level)
            return window, wave, level
        except UnresolvedWindow:
            raise
        except measure.MeasureError as missed:
            print(f"window at {1e3 * level:.0f} mV: {missed}")
    raise measure.MeasureError("no sampling window at any level")


def window_at(bench: Bench, dc_gain: float, summer_level: float) -> tuple[sampling.Window, dict]:
    """Setup and hold of the even half with +-summer_level at the summer, tap off, in summer-output time.

    The slots are timed at the source. The clock kicks the summer by more than 5 mV around each
    edge, so the summer's own crossings can't time them; a full-swing step ahead of the slots
    gives the delay from the source to the summer output instead.
    """
    level = summer_level / dc_gain
    wave = bench.run(a0=0.0, a1=0.0, astart=WINDOW_START, wbig=level, wsmall=level, wstep=2 * CURSOR, ten=0.0)
    t = wave["time"]
    summer = difference(wave, "ioff", "even")
    master = difference(wave, "fb", "even")
    top = float(np.interp(circuit.DELAY_STEP[1] * PS - 20 * PS, t, summer))
    delays = [sampling.transition_times(t, summer, top / 2, [time * PS + 20 * PS], rising, 40 * PS)[0] - time * PS
              for time, rising in zip(circuit.DELAY_STEP, (True, False))]
    delay = float(np.mean(delays))

    offsets = {"setup": [], "hold": []}
    values = {"setup": [], "hold": []}
    for edge_ps, kind, value in circuit.window_slots():
        offsets[kind].append(value * PS)
        values[kind].append(float(np.interp(edge_ps * PS + MASTER_READ, t, master)))
    swing = max(abs(value) for kind in values for value in values[kind])
    print(f"summer delay {1e12 * delay:.1f} ps; window slots (source offset ps, master mV): "
          + " ".join(f"{kind}{1e12 * o:+.0f}:{1e3 * v:.0f}" for kind in offsets
                     for o, v in zip(offsets[kind], values[kind])))
    setup = sampling.zero_crossing(offsets["setup"], np.array(values["setup"]) - RESOLVED * swing)
    hold = sampling.zero_crossing(offsets["hold"], np.array(values["hold"]) - RESOLVED * swing)
    window = sampling.Window(setup - delay, hold + delay)

    # Where the master goes from one full swing to the other between neighbouring slots, each
    # crossing is only known to within a slot, and at ff the two overlapped by 2.9 ps at 5 mV.
    if not window.width > 0:
        pitch = 1e12 * min(np.min(np.diff(sorted(offsets[kind]))) for kind in offsets)
        raise UnresolvedWindow(f"setup {1e12 * window.setup:.2f} ps and hold {1e12 * window.hold:.2f} ps overlap at "
                               f"{1e3 * summer_level:.0f} mV: the window is narrower than the {pitch:.0f} ps slots resolve")
    return window, wave


def search(bench: Bench, window: sampling.Window, gain: float, full: dict) -> tuple[dict, dict]:
    """Lowest passing and highest failing run (cursor, smallest summer sample) below the full cursor."""
    right, worst = decisions_right(full)
    if not right:
        raise measure.MeasureError(f"the halves miss a bit at the full cursor (slave {worst:.3f} V)")
    first, _ = smallest_sample(full, window)
    passes = [(CURSOR, first)]
    fails = []
    waves = {CURSOR: full}

    def trial(cursor):
        wave = bench.run(bits=SEARCH_BITS, a0=cursor)
        right, worst = decisions_right(wave)
        if right:
            smallest, carried = smallest_sample(wave, window)
            waves[cursor] = wave
            passes.append((cursor, smallest))
        else:
            smallest, carried = float(np.min(summer_samples(wave, window))), 0
            fails.append((cursor, smallest))
        print(f"search: cursor {1e3 * cursor:.2f} mV, smallest summer sample {1e3 * smallest:.2f} mV"
              + (f" ({carried} carried)" if carried else "") + f", worst slave {worst:.3f} V, {'pass' if right else 'fail'}")
        return int(right)

    low, high = (CURSOR + (summer - first) / gain for summer in BRACKET)
    for _ in range(EXTENSIONS + 1):
        bisection = offset.SplitSearch(max(low, 0.0), min(high, CURSOR), RESOLUTION / gain)
        while not bisection.done:
            bisection.record(trial(bisection.next_level()))
        if fails and len(passes) > 1:
            break
        step = high - low
        low, high = (low - step, low) if bisection.ones else (high, high + step)
    else:
        raise measure.MeasureError("no pass and fail found within the search range")

    # The figure comes from the lowest passing run above the highest failing one.
    for _ in range(REFINEMENTS):
        passing, failing, slope = sampling.threshold_runs(passes, fails, gain)
        if slope * (passing[0] - failing[0]) <= RESOLUTION:
            break
        trial((passing[0] + failing[0]) / 2)
    else:
        raise measure.MeasureError("the search did not reach its resolution")
    print(f"search resolution {1e3 * slope * (passing[0] - failing[0]):.2f} mV at the summer "
          f"(slope {slope:.2f} of the smallest sample against the cursor)")
    return ({"cursor": passing[0], "summer": passing[1], "wave": waves[passing[0]]},
            {"cursor": failing[0], "summer": failing[1]})


def loop_figures(window_wave: dict, full: dict) -> tuple[float, float]:
    """Master clock-to-output with 5 mV at the summer, and tap settling at the monitor summer.

    Clock-to-output is the median over the window slots of the time from the even hold edge until
    the master (into the odd tap pair and the dummy) reaches half its swing. Tap settling is the
    worst time, in the held stretch of the full-cursor run, from the odd master's crossing until
    the monitor's tap-only summer has covered 90% of its step.
    """
    edges = np.array([edge * PS for edge, _, _ in circuit.window_slots()])
    delays = sampling.clock_to_output(window_wave["time"], difference(window_wave, "fb", "even"), edges, MASTER_READ)
    held = full["time"] > circuit.PRBS_BITS * UI
    tap = difference(full, "ioff", "monitor")
    settling = sampling.tap_settling(full["time"], difference(full, "fb", "odd"), tap, circuit.PRBS_BITS * UI,
                                     (float(np.max(tap[held])), float(np.min(tap[held]))))
    print(f"clock-to-output over the window slots {1e12 * np.min(delays):.1f} to {1e12 * np.max(delays):.1f} ps")
    return float(np.median(delays)), float(np.max(settling))


def dfe_figures(folder: Path, corner: str, header: Path, cells: Path) -> Figures:
    """Every dfe figure at one corner, from one ngspice session on the corner's header and cells."""
    for path in (header, cells):
        if not Path(path).is_file():
            raise SpiceError(f"no file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    bench = Bench(folder, corner, header, cells, bias_guess(folder, header, cells))
    try:
        # summer gain at DC from two operating points at the start
        negative = bench.summers_at_start(-CURSOR)
        positive = bench.summers_at_start(CURSOR)
        dc_gain = (positive["even"] - negative["even"]) / (2 * CURSOR)
        if not 0.5 < dc_gain < 10:
            raise measure.MeasureError(f"summer DC gain {dc_gain:.3f}")

        window, window_wave, window_level = measure_window(bench, dc_gain)
        print(f"sampling window at {1e3 * window_level:.0f} mV: setup {window.setup / PS:.2f} ps, hold "
              f"{window.hold / PS:.2f} ps, {window.width / UI:.4f} UI")
        a1, gain, full = training(bench, window)
        passing, failing = search(bench, window, gain, full)
        clock_to_output, settling = loop_figures(window_wave, full)
        residual = h1_left(passing["wave"], window).residual
        _, carried = smallest_sample(passing["wave"], window)
    finally:
        bench.close()

    samples = summer_samples(passing["wave"], window)
    checked = checked_bits(passing["wave"])
    if carried > CARRIED_LIMIT * len(checked):
        raise measure.MeasureError(f"the lowest passing run decides {carried} of {len(checked)} bits right from samples "
                                   "of the wrong sign: the decision instant is not where the latch decides")
    index = int(np.argmin(np.where(samples > 0, samples, np.inf)))
    low, high = summer_span(passing["wave"], window, index)
    print(f"the figure is bit {checked[index][0]} of the run at cursor {1e3 * passing['cursor']:.2f} mV, "
          f"{1e3 * samples[index]:.2f} mV over its window, which spans {1e3 * low:.1f} to {1e3 * high:.1f} mV")
    if low <= 0:
        raise measure.MeasureError(
            f"the summer crosses zero inside the sampling window of bit {checked[index][0]}, which sets the figure "
            f"({1e3 * samples[index]:.2f} mV averaged, {1e3 * low:.1f} to {1e3 * high:.1f} mV): it does not settle "
            "within the window, so the reading depends on where in it the latch listens")
    return Figures(dc_gain, gain, window, window_level, passing["summer"], passing["cursor"], failing["cursor"],
                   failing["summer"], a1, residual, carried, clock_to_output, settling, bench.runs)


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

    print(f"lowest passing cursor {1e3 * figures.passing_cursor:.2f} mV, highest failing "
          f"{1e3 * figures.failing_cursor:.2f} mV (smallest summer sample {1e3 * figures.failing_sample:.2f} mV)")
    print(f"summer_gain = {figures.summer_gain:.4f}")
    print(f"cursor_gain = {figures.cursor_gain:.4f}")
    print(f"post_cursor_mv = {1e3 * figures.post_cursor:.2f}")
    print(f"residual_h1_mv = {1e3 * figures.residual_h1:.2f}")
    print(f"setup_ps = {figures.window.setup / PS:.2f}")
    print(f"hold_ps = {figures.window.hold / PS:.2f}")
    print(f"window_centre_ps = {figures.window.centre / PS:.2f}")
    print(f"window_ps = {figures.window.width / PS:.2f}")
    print(f"window_level_mv = {1e3 * figures.window_level:.1f}")
    print(f"sensitivity_mv = {1e3 * figures.sensitivity:.3f}")
    print(f"carried_bits = {figures.carried_bits}")
    print(f"window_ui = {figures.window_ui:.4f}")
    print(f"clock_to_output_ps = {figures.clock_to_output / PS:.2f}")
    print(f"tap_settling_ps = {figures.tap_settling / PS:.2f}")
    print(f"loop_delay_ps = {figures.loop_delay / PS:.2f}")
    print(f"runs = {figures.runs}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, measure.MeasureError) as failure:
        print(f"dfe failed: {failure}", file=sys.stderr)
        sys.exit(1)
