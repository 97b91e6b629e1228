#!/usr/bin/env python3
"""Stirna dfe: slicer sensitivity with the tap in the loop, sampling window and loop delay at 16 GBd."""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import generate_dfe as circuit  # noqa: E402
from stirna import measure, offset, sampling  # noqa: E402
from stirna.spice import Session, SpiceError, bench_environment, cpu_seconds, write_spiceinit  # noqa: E402

PS = 1e-12
UI = circuit.UNIT_INTERVAL * PS
DECK = ROOT / "benches" / "dfe.sp"
STEP = "tran 0.5p {stop} 0 1p"

CURSOR = 0.08
TRAINING_RUNS = 2
# Setup and hold with 5 mV at the summer either side of zero: a slot passes once the master has
# reached half its swing the right way 50 ps after the edge. Where the latch's own memory of its
# last decision outweighs 5 mV (at ss every slot decides the same), the level is doubled, and the
# level used is printed.
WINDOW_LEVELS = (5e-3, 10e-3, 20e-3)
RESOLVED = 0.5
MASTER_READ = 50 * PS
SLAVE_READ = 90 * PS
RIGHT = 0.1

# The search runs on the cursor at the input, from a bracket that the 80 mV run predicts for the
# smallest summer sample (0 to 24 mV) with the mean cursor gain. The smallest sample moves faster
# than that (about twice at tt), so once the bracket is 0.5 mV wide by the mean gain the search
# goes on until it is 0.5 mV wide by the slope between the two lowest passing runs.
BRACKET = (0.0, 24e-3)
RESOLUTION = 0.5e-3
EXTENSIONS = 2
REFINEMENTS = 6

PROBES = [f"v({leg}_{half})" for half in circuit.HALVES for leg in ("ioffp", "ioffn")]
PROBES += [f"v({leg}_{half})" for half in ("even", "odd") for leg in ("fbp", "fbn", "outp", "outn")]
PROBES += ["v(ckp_odd)", "v(ckn_odd)"]


def deck_text(env: dict) -> str:
    text = DECK.read_text()
    if text != circuit.deck():
        raise SpiceError("benches/dfe.sp differs from what benches/generate_dfe.py writes; run it")
    return f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n" + text.split("\n", 1)[1]


class Bench:
    def __init__(self, folder: Path, env: dict):
        self.folder = folder
        deck = folder / "dfe.sp"
        deck.write_text(f"* dfe at {env['SIGNOFF_CORNER']}\n" + deck_text(env))
        self.session = Session(deck, folder / "dfe.log")
        self.runs = 0
        self.params = {"a0": CURSOR, "a1": CURSOR, "wbig": 0.0, "wsmall": 0.0, "wstep": 0.0, "ten": 1.0}

    def set(self, **params) -> list[str]:
        self.params.update(params)
        return [f"alterparam {name} = {value:.9g}" for name, value in self.params.items()] + ["reset"]

    def summers_at_start(self, **params) -> dict[str, float]:
        names = [f"sum_{half}" for half in circuit.HALVES]
        commands = self.set(**params) + ["op"]
        commands += [f"let sum_{half} = v(ioffp_{half}) - v(ioffn_{half})" for half in circuit.HALVES]
        commands += [f"print sum_{half}" for half in circuit.HALVES]
        values = self.session.values(commands, names)
        return {half: values[f"sum_{half}"] for half in circuit.HALVES}

    def run(self, **params) -> dict[str, np.ndarray]:
        self.runs += 1
        name = f"run{self.runs}.txt"
        stop = f"{circuit.stop_ps():.0f}p"
        self.session.call(self.set(**params) + ["set wr_singlescale", "set wr_vecnames", STEP.format(stop=stop),
                                                f"wrdata {name} {' '.join(PROBES)}"])
        return measure.read_wrdata(self.folder / name, PROBES)

    def close(self):
        self.session.close()


def difference(wave: dict, node: str, half: str) -> np.ndarray:
    return wave[f"v({node}p_{half})"] - wave[f"v({node}n_{half})"]


def checked_bits():
    """Index, expected bit (+-1), half and clock edge (s) of every decision that the search checks."""
    bits = circuit.bit_sequence()
    found = []
    for k in range(circuit.SKIPPED_BITS, len(bits)):
        edge = (circuit.SAMPLE + k * circuit.UNIT_INTERVAL) * PS
        found.append((k, bits[k], "even" if k % 2 == 0 else "odd", edge))
    return found


def decisions_right(wave: dict) -> tuple[bool, float]:
    """Whether both slaves gave every checked bit, and the worst slave output times its bit."""
    worst = np.inf
    for _, bit, half, edge in checked_bits():
        value = float(np.interp(edge + SLAVE_READ, wave["time"], difference(wave, "out", half)))
        worst = min(worst, bit * value)
    return worst > RIGHT, worst


def summer_samples(wave: dict, window: sampling.Window) -> np.ndarray:
    """Each checked bit's summer output at the centre of the sampling window, times its bit."""
    found = []
    for _, bit, half, edge in checked_bits():
        value = sampling.window_averages(wave["time"], difference(wave, "ioff", half), [edge + window.centre], 0.0)[0]
        found.append(bit * value)
    return np.array(found)


def training(bench: Bench, window: sampling.Window) -> tuple[float, float]:
    """a1 so that the summer's h1 matches the tap at code 32, and the cursor's gain to the summer."""
    a1 = bench.params["a1"]
    gain = 0.0
    bits = circuit.bit_sequence()
    for _ in range(TRAINING_RUNS):
        wave = bench.run(a0=CURSOR, a1=a1, wbig=0.0, wsmall=0.0, wstep=0.0, ten=1.0)
        samples, previous = [], []
        for (k, bit, _, _), value in zip(checked_bits(), summer_samples(wave, window)):
            samples.append(value)
            previous.append(value * bit * bits[k - 1])
        gain = float(np.mean(samples)) / CURSOR
        a1 -= float(np.mean(previous)) / gain
        print(f"training: a1 {1e3 * a1:.2f} mV, cursor gain {gain:.3f}")
    bench.params["a1"] = a1
    return a1, gain


def measure_window(bench: Bench, dc_gain: float) -> tuple[sampling.Window, dict, float]:
    """Setup and hold of the even half at the smallest level of WINDOW_LEVELS that it resolves."""
    for level in WINDOW_LEVELS:
        try:
            window, wave = window_at(bench, dc_gain, level)
            return window, wave, level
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
    wave = bench.run(a0=0.0, a1=0.0, wbig=level, wsmall=level, wstep=2 * CURSOR, ten=0.0)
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
    return sampling.Window(setup - delay, hold + delay), wave


def search(bench: Bench, window: sampling.Window, gain: float) -> tuple[dict, dict, dict]:
    """Lowest passing and highest failing run (cursor, smallest summer sample), and the full-cursor waves."""
    full = bench.run(a0=CURSOR, ten=1.0, wbig=0.0, wsmall=0.0, wstep=0.0)
    right, worst = decisions_right(full)
    if not right:
        raise measure.MeasureError(f"the halves miss a bit at the full cursor (slave {worst:.3f} V)")
    first = float(np.min(summer_samples(full, window)))
    passes = [(CURSOR, first)]
    fails = []
    waves = {CURSOR: full}

    def trial(cursor):
        wave = bench.run(a0=cursor)
        right, worst = decisions_right(wave)
        smallest = float(np.min(summer_samples(wave, window)))
        print(f"search: cursor {1e3 * cursor:.2f} mV, smallest summer sample {1e3 * smallest:.2f} mV, "
              f"worst slave {worst:.3f} V, {'pass' if right else 'fail'}")
        (passes if right else fails).append((cursor, smallest))
        if right:
            waves[cursor] = wave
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
            {"cursor": failing[0], "summer": failing[1]}, full)


def loop_figures(window_wave: dict, full: dict) -> tuple[float, float, float]:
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
    clock_to_output = float(np.median(delays))
    return clock_to_output, float(np.max(settling)), clock_to_output + float(np.max(settling))


def main() -> int:
    env = bench_environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    start = cpu_seconds()

    bench = Bench(folder, env)
    try:
        # summer gain at DC from two operating points of the first bit
        negative = bench.summers_at_start(a0=CURSOR, a1=0.0, ten=0.0)
        positive = bench.summers_at_start(a0=-CURSOR, a1=0.0, ten=0.0)
        dc_gain = (positive["even"] - negative["even"]) / (2 * CURSOR)
        if not 0.5 < dc_gain < 10:
            raise measure.MeasureError(f"summer DC gain {dc_gain:.3f}")

        window, window_wave, window_level = measure_window(bench, dc_gain)
        _, gain = training(bench, window)
        passing, failing, full = search(bench, window, gain)
        clock_to_output, settling, loop = loop_figures(window_wave, full)
        runs = bench.runs
    finally:
        bench.close()

    if passing["summer"] <= 0:
        raise measure.MeasureError(f"smallest summer sample of the lowest passing run is {1e3 * passing['summer']:.2f} mV: "
                                   "the decision instant is not where the latch decides")
    print(f"lowest passing cursor {1e3 * passing['cursor']:.2f} mV, highest failing "
          + (f"{1e3 * failing['cursor']:.2f} mV (smallest summer sample {1e3 * failing['summer']:.2f} mV)"
             if failing else "none"))
    print(f"summer_gain = {dc_gain:.4f}")
    print(f"cursor_gain = {gain:.4f}")
    print(f"setup_ps = {window.setup / PS:.2f}")
    print(f"hold_ps = {window.hold / PS:.2f}")
    print(f"window_centre_ps = {window.centre / PS:.2f}")
    print(f"window_ps = {window.width / PS:.2f}")
    print(f"window_level_mv = {1e3 * window_level:.1f}")
    print(f"sensitivity_mv = {1e3 * passing['summer']:.3f}")
    print(f"clock_to_output_ps = {clock_to_output / PS:.2f}")
    print(f"tap_settling_ps = {settling / PS:.2f}")
    print(f"loop_delay_ps = {loop / PS:.2f}")
    print(f"runs = {runs}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, measure.MeasureError) as failure:
        print(f"dfe failed: {failure}", file=sys.stderr)
        sys.exit(1)
