"""Setup and hold of a flip-flop: the trials and search that find them, and the slack of a sampled line."""

from __future__ import annotations

from collections.abc import Callable, Mapping
from dataclasses import dataclass

import numpy as np

from stirna.measure import MeasureError, finite_vector
from stirna.sampling import Bisection


def waveform(t, v, label: str = "waveform") -> tuple[np.ndarray, np.ndarray]:
    t = finite_vector("time", t)
    v = finite_vector(label, v)
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points, {label} {v.size}")
    if t.size < 2:
        raise MeasureError(f"{label} needs two points or more")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def level_crossings(t: np.ndarray, v: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Times at which v crosses level, linearly interpolated, and whether each crossing rises."""
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    times = t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])
    return times, above[index + 1]


def transition_time(t, v, low_level: float, high_level: float, rising: bool,
                    start: float = -np.inf) -> float:
    """Median 20-80% time (s) of the rising or falling edges of v(t) that begin after start.

    The 20% and 80% levels lie between low_level and high_level (the rails). An edge runs from a
    crossing of one level to the next crossing of the other in the same direction, so a runt that
    turns back before the far level is no edge.
    """
    t, v = waveform(t, v)
    if not (np.isfinite(low_level) and np.isfinite(high_level) and high_level > low_level):
        raise MeasureError(f"levels {low_level} and {high_level} must be finite, the high one above")
    low = low_level + 0.2 * (high_level - low_level)
    high = low_level + 0.8 * (high_level - low_level)

    # Both levels' crossings in time order
    low_times, low_up = level_crossings(t, v, low)
    high_times, high_up = level_crossings(t, v, high)
    times = np.concatenate((low_times, high_times))
    upper = np.concatenate((np.zeros(low_times.size, bool), np.ones(high_times.size, bool)))
    up = np.concatenate((low_up, high_up))
    order = np.argsort(times, kind="stable")
    times, upper, up = times[order], upper[order], up[order]

    # Consecutive crossings of the near then the far level, both in the edge's direction
    pairs = (upper[:-1] != rising) & (upper[1:] == rising) & (up[:-1] == rising) & (up[1:] == rising)
    pairs &= times[:-1] > start
    durations = times[1:][pairs] - times[:-1][pairs]
    if durations.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} edge through 20% and 80% after {start:.4e} s")
    return float(np.median(durations))


@dataclass(frozen=True)
class FlopTiming:
    """Setup and hold (s) of a flip-flop by the direction of the D transition.

    setup_rise is the setup for a D that rises before the edge, hold_rise the hold against a D
    that rises after it. Hold can be negative.
    """

    setup_rise: float
    setup_fall: float
    hold_rise: float
    hold_fall: float

    def __post_init__(self):
        for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                    or not np.isfinite(value):
                raise MeasureError(f"{name} is not a finite number: {value!r}")

    def setup(self, rising: bool) -> float:
        return self.setup_rise if rising else self.setup_fall

    def hold(self, rising: bool) -> float:
        return self.hold_rise if rising else self.hold_fall


# Slack of a sampled line

def flop_slack(t, clock, data, level: float, timing: FlopTiming, start: float) -> tuple[float, float]:
    """Smallest setup slack and smallest hold slack (s) of a flop over its clock's rising edges after start.

    clock is the flop's own CLK pin. Setup slack is the time from the data's last crossing of level
    before an edge to the edge, less the setup time of that crossing's direction. Hold slack is the
    time from the edge to the data's next crossing, less the hold time of its direction. An edge
    with no data crossing on one side counts on the other side only.
    """
    t, clock = waveform(t, clock, "clock")
    _, data = waveform(t, data, "data")
    if not np.isfinite(level):
        raise MeasureError(f"level {level} is not finite")
    edges, up = level_crossings(t, clock, level)
    edges = edges[up & (edges > start)]
    if edges.size == 0:
        raise MeasureError(f"no rising clock edge after {start:.4e} s")

    times, rising = level_crossings(t, data, level)
    after = np.searchsorted(times, edges, side="right")
    if not np.any((after > 0) & (after < times.size)):
        raise MeasureError("no clock edge has data transitions on both sides")
    setup = [edge - times[index - 1] - timing.setup(rising[index - 1])
             for edge, index in zip(edges, after) if index > 0]
    hold = [times[index] - edge - timing.hold(rising[index])
            for edge, index in zip(edges, after) if index < times.size]
    return float(min(setup)), float(min(hold))


@dataclass(frozen=True)
class Slack:
    """The worst slack (s) among several flops, the flop that set it and its side."""

    value: float
    name: str
    side: str


def flop_slacks(t, pairs: Mapping[str, tuple], level: float, timing: FlopTiming, start: float) -> list[Slack]:
    """Smallest setup and hold slack of each of several flops, given as name: (clock, data), in
    that order."""
    if not pairs:
        raise MeasureError("no flops to take the slack of")
    found = []
    for name, (clock, data) in pairs.items():
        try:
            setup, hold = flop_slack(t, clock, data, level, timing, start)
        except MeasureError as failure:
            raise MeasureError(f"{name}: {failure}") from None
        found += [Slack(setup, name, "setup"), Slack(hold, name, "hold")]
    return found


# Trials of the characterisation

def clock_to_q(t, q, edge: float, stop: float, level: float, rising: bool) -> float:
    """Time (s) from a clock edge to Q's first crossing of level in the given direction before stop."""
    t, q = waveform(t, q, "Q")
    if not t[0] <= edge < stop <= t[-1]:
        raise MeasureError(f"window {edge:.4e} to {stop:.4e} s is empty or reaches outside the run")
    times, up = level_crossings(t, q, level)
    found = times[(up == rising) & (times > edge) & (times <= stop)]
    if found.size == 0:
        raise MeasureError(f"Q does not {'rise' if rising else 'fall'} through {level:g} V "
                           f"between {edge:.4e} and {stop:.4e} s")
    return float(found[0] - edge)


def captured(t, q, edge: float, stop: float, level: float, expected: bool, reference: float,
             allowance: float = 0.1) -> bool:
    """Whether a trial passed: Q went once to the expected value, in at most 1 + allowance times reference.

    Q must hold the other value at the edge, which an earlier edge with the opposite D sets;
    otherwise the trial never started and the call raises. A Q that crosses level more than once
    between the edge and stop (a glitch after a late D) fails.
    """
    t, q = waveform(t, q, "Q")
    if not t[0] <= edge < stop <= t[-1]:
        raise MeasureError(f"window {edge:.4e} to {stop:.4e} s is empty or reaches outside the run")
    if not (np.isfinite(reference) and reference > 0):
        raise MeasureError(f"reference clock-to-Q {reference} s is not positive")
    if (float(np.interp(edge, t, q)) > level) == expected:
        raise MeasureError(f"Q already holds {int(expected)} at the edge at {edge:.4e} s")
    times, up = level_crossings(t, q, level)
    inside = (times > edge) & (times <= stop)
    if np.count_nonzero(inside) != 1 or up[inside][0] != expected:
        return False
    return bool(times[inside][0] - edge <= (1 + allowance) * reference)


def search(run_trials: Callable[[list[dict[str, float]]], list[dict[str, bool]]],
           ranges: Mapping[str, tuple[float, float]], resolution: float) -> dict[str, float]:
    """Smallest passing offset (s) of several bisections run side by side, one trial of each a slot.

    run_trials takes slots, each holding an offset for every search by name, and returns a verdict
    for every search a slot. The first call holds two slots, the ranges' long ends and then their
    short ends, and every search must pass at its long end and fail at its short end. Each later
    call holds one slot in the middle of every bracket, until every bracket is within resolution.
    """
    if not ranges:
        raise MeasureError("no searches")
    if not (np.isfinite(resolution) and resolution > 0):
        raise MeasureError(f"resolution {resolution} is not positive")
    searches = {name: Bisection(low, high) for name, (low, high) in ranges.items()}

    def verdicts(slots: list[dict[str, float]]) -> list[dict[str, bool]]:
        found = run_trials(slots)
        if len(found) != len(slots) or any(set(verdict) != set(ranges) for verdict in found):
            raise MeasureError(f"{len(slots)} slots of trials gave {len(found)} verdicts, or not one for every search")
        return found

    # Both ends of every range
    longest, shortest = verdicts([{name: search.high for name, search in searches.items()},
                                  {name: search.low for name, search in searches.items()}])
    for name, search in searches.items():
        if not longest[name]:
            raise MeasureError(f"{name}: the longest offset {search.high:.4e} s still fails")
        if shortest[name]:
            raise MeasureError(f"{name}: the shortest offset {search.low:.4e} s already passes")

    # Halvings
    while any(search.high - search.low > resolution for search in searches.values()):
        levels = {name: search.next_level() for name, search in searches.items()}
        found = verdicts([levels])[0]
        for name, search in searches.items():
            search.record(levels[name], found[name])
    return {name: search.passing for name, search in searches.items()}
