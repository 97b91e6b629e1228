"""Latch sampling window, sensitivity search, trim sweeps and the DFE loop delay."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from stirna.decode import crossings
from stirna.measure import MeasureError, finite_vector


def zero_crossing(offsets, values) -> float:
    """Offset at which values pass from negative to positive, interpolated between slots.

    The values must change sign exactly once, negative at the smallest offsets.
    """
    offsets = finite_vector("offsets", offsets)
    values = finite_vector("values", values)
    if offsets.size != values.size or offsets.size < 2:
        raise MeasureError("need two or more slots, one value each")
    order = np.argsort(offsets)
    offsets, values = offsets[order], values[order]
    signs = values > 0
    changes = np.flatnonzero(signs[1:] != signs[:-1])
    if changes.size != 1 or signs[0]:
        raise MeasureError(f"decisions do not pass once from wrong to right over the slots: {signs.astype(int)}")
    index = changes[0]
    low, high = values[index], values[index + 1]
    return float(offsets[index] + (offsets[index + 1] - offsets[index]) * (0 - low) / (high - low))


@dataclass(frozen=True)
class Window:
    """Setup and hold (s) of a latch, and the centre of its window after the clock edge."""

    setup: float
    hold: float

    @property
    def width(self) -> float:
        return self.setup + self.hold

    @property
    def centre(self) -> float:
        return (self.hold - self.setup) / 2


def transition_times(t, wave, level: float, guesses, rising: bool, reach: float) -> np.ndarray:
    """The crossing of level in the given direction nearest each guess, within reach."""
    t = finite_vector("time", t)
    wave = finite_vector("wave", wave)
    found = crossings(t, wave, level)
    slope = np.interp(found + 1e-13, t, wave) - np.interp(found - 1e-13, t, wave)
    found = found[(slope > 0) == rising]
    times = []
    for guess in np.atleast_1d(guesses):
        near = found[np.abs(found - guess) <= reach]
        if near.size == 0:
            raise MeasureError(f"no {'rising' if rising else 'falling'} crossing within {reach:.2e} s of {guess:.4e} s")
        times.append(near[np.argmin(np.abs(near - guess))])
    return np.array(times)


def window_averages(t, wave, instants, width: float, points: int = 11) -> np.ndarray:
    """Mean of wave over [instant - width/2, instant + width/2] for each instant (its value where width is 0)."""
    t = finite_vector("time", t)
    wave = finite_vector("wave", wave)
    instants = finite_vector("instants", instants)
    if width < 0:
        raise MeasureError("a window can't be negative")
    spread = np.linspace(-width / 2, width / 2, points) if width > 0 else np.zeros(1)
    times = instants[:, None] + spread[None, :]
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("a sample window lies outside the simulated time")
    return np.interp(times, t, wave).mean(axis=1)


def clock_to_output(t, master, edges, settled: float) -> np.ndarray:
    """Time from each hold edge until the master has reached half its swing the way it decides.

    The decision is the master's sign at settled after the edge; a master that ends within 10% of
    zero there has not decided and raises.
    """
    t = finite_vector("time", t)
    master = finite_vector("master", master)
    delays = []
    for edge in np.atleast_1d(edges):
        final = float(np.interp(edge + settled, t, master))
        later = (t >= edge) & (t <= edge + settled)
        swing = float(np.max(np.abs(master[later]))) if np.any(later) else 0.0
        if swing == 0.0 or abs(final) < 0.1 * swing:
            raise MeasureError(f"the master has not decided {settled:.2e} s after the edge at {edge:.4e} s")
        level = 0.5 * abs(final) * np.sign(final)
        found = crossings(t[later], master[later], level)
        reached = found[0] if found.size else (edge if np.sign(master[later][0] - level) == np.sign(final) else None)
        if reached is None:
            raise MeasureError(f"no half-swing crossing after the edge at {edge:.4e} s")
        delays.append(float(max(reached - edge, 0.0)))
    return np.array(delays)


def tap_settling(t, master, tap, after: float, levels: tuple[float, float]) -> np.ndarray:
    """Time from each crossing of zero by the master until the tap-only summer covers 90% of its step."""
    t = finite_vector("time", t)
    master = finite_vector("master", master)
    tap = finite_vector("tap summer", tap)
    low, high = sorted(levels)
    if not high > low:
        raise MeasureError("the tap's settled levels must differ")
    edges = crossings(t, master, 0.0)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError("the master never switches after the start")
    delays = []
    for edge in edges:
        rises = np.interp(edge + 1e-13, t, master) > np.interp(edge - 1e-13, t, master)
        start = float(np.interp(edge, t, tap))
        falls = start > (high + low) / 2 if abs(start - (high + low) / 2) > 0.05 * (high - low) else rises
        target = high - 0.9 * (high - low) if falls else low + 0.9 * (high - low)
        later = crossings(t, tap, target)
        later = later[later > edge]
        if later.size == 0:
            raise MeasureError(f"the tap never settles after {edge:.4e} s")
        delays.append(float(later[0] - edge))
    return np.array(delays)


def _steps(codes, start: float, step: float) -> list[tuple[int, int, float]]:
    """(code, pass, start time) of every step of a code sequence; pass counts earlier steps at the same code."""
    if not step > 0:
        raise MeasureError("a code step must last a positive time")
    seen: dict[int, int] = {}
    found = []
    for index, code in enumerate(codes):
        found.append((int(code), seen.get(int(code), 0), start + index * step))
        seen[int(code)] = seen.get(int(code), 0) + 1
    if not found:
        raise MeasureError("no codes")
    return found


def code_decisions(decisions, edges, start: float, step: float, codes, skip: int) -> dict[tuple[int, int], float]:
    """Mean decision sign at each (code, pass), from the clock edges inside its step after the first skip."""
    decisions = finite_vector("decisions", decisions)
    edges = finite_vector("edges", edges)
    if decisions.size != edges.size:
        raise MeasureError("need one decision for each clock edge")
    found = {}
    for code, run, begin in _steps(codes, start, step):
        inside = np.flatnonzero((edges >= begin) & (edges < begin + step))[skip:]
        if inside.size == 0:
            raise MeasureError(f"no decision left in the step of code {code} after skipping {skip}")
        found[(code, run)] = float(np.mean(np.sign(decisions[inside])))
    return found


def code_levels(t, wave, start: float, step: float, codes) -> dict[tuple[int, int], float]:
    """Mean of wave over the second half of each (code, pass) step."""
    t = finite_vector("time", t)
    wave = finite_vector("wave", wave)
    found = {}
    for code, run, begin in _steps(codes, start, step):
        inside = (t >= begin + step / 2) & (t < begin + step)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"fewer than two time points in the step of code {code}")
        found[(code, run)] = float(np.mean(wave[inside]))
    return found


def switching_codes(sweep: dict[tuple[int, int], float], codes) -> tuple[int, int]:
    """Lowest code deciding one on the way up and on the way down of a sweep that rises and then falls.

    Each pass must decide zero below its code and one from it on, so a slicer stuck at one value
    or one that changes its mind twice raises.
    """
    steps = [(code, run) for code, run, _ in _steps(codes, 0.0, 1.0)]
    top = max(code for code, _ in steps)
    first = min(index for index, (code, _) in enumerate(steps) if code == top)
    last = max(index for index, (code, _) in enumerate(steps) if code == top)
    found = []
    for direction, passes in (("up", steps[:first + 1]), ("down", steps[last:][::-1])):
        order = [code for code, _ in passes]
        if len(order) < 2 or any(b <= a for a, b in zip(order, order[1:])):
            raise MeasureError("the sweep must rise and then fall")
        try:
            signs = [sweep[key] > 0 for key in passes]
        except KeyError as missing:
            raise MeasureError(f"no decision at code and pass {missing}") from None
        changes = [index for index in range(1, len(signs)) if signs[index] != signs[index - 1]]
        if len(changes) != 1 or signs[0]:
            raise MeasureError(f"the {direction} pass does not go once from zero to one over the codes: "
                               + "".join("1" if sign else "0" for sign in signs))
        found.append(order[changes[0]])
    return found[0], found[1]


def resolved(values, swing: float, fraction: float) -> np.ndarray:
    """Whether each master output (times its bit) has gone the right way by fraction of the full swing."""
    values = finite_vector("master values", values)
    if not swing > 0 or not 0 < fraction < 1:
        raise MeasureError("the swing must be positive and the fraction between 0 and 1")
    return values >= fraction * swing


class Bisection:
    """Search for the smallest level that passes, between a failing low end and a passing high end.

    The high end is taken as passing; the caller checks it first. Each step halves the bracket.
    """

    def __init__(self, low: float, high: float):
        if not high > low:
            raise MeasureError("the search needs a bracket with high above low")
        self.low, self.high = float(low), float(high)
        self.failing: float | None = None

    def next_level(self) -> float:
        return (self.low + self.high) / 2

    def record(self, level: float, passed: bool):
        if not self.low < level < self.high:
            raise MeasureError(f"level {level:.4e} lies outside the bracket {self.low:.4e} to {self.high:.4e}")
        if passed:
            self.high = level
        else:
            self.low = self.failing = level

    @property
    def passing(self) -> float:
        return self.high


def rise_time(t, wave, start: float, low: float, high: float) -> float:
    """10-90% time of the first transition from low toward high after start."""
    t = finite_vector("time", t)
    wave = finite_vector("wave", wave)
    if low == high:
        raise MeasureError("the step's two levels are equal")
    times = []
    for fraction in (0.1, 0.9):
        found = crossings(t, wave, low + fraction * (high - low))
        found = found[found > start]
        if found.size == 0:
            raise MeasureError(f"the wave never crosses {100 * fraction:.0f}% of its step after {start:.4e} s")
        times.append(found[0])
    if not times[1] > times[0]:
        raise MeasureError("the 90% crossing comes before the 10% crossing")
    return float(times[1] - times[0])


def worst_sample(samples) -> float:
    """The larger of the lowest passing summer samples (times their bits); every one must be of the right sign."""
    samples = finite_vector("samples", samples)
    if np.any(samples <= 0):
        raise MeasureError(f"a lowest passing summer sample has the wrong sign ({samples})")
    return float(np.max(samples))


def settled_at(t, wave, start: float, final: float, after: float, fraction: float = 0.9) -> float:
    """First time after after at which wave has covered fraction of its step from start toward final."""
    t = finite_vector("time", t)
    wave = finite_vector("wave", wave)
    if start == final:
        raise MeasureError("the step's two levels are equal")
    level = start + fraction * (final - start)
    if (float(np.interp(after, t, wave)) - level) * (final - start) >= 0:
        return float(after)
    found = crossings(t, wave, level)
    found = found[found > after]
    if found.size == 0:
        raise MeasureError(f"the wave never covers {100 * fraction:.0f}% of its step after {after:.4e} s")
    return float(found[0])
