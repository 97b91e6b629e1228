"""Latch sampling window, sensitivity search and the DFE loop delay."""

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



def resolved(values, swing: float, fraction: float) -> np.ndarray:
    """Whether each master output (times its bit) has gone the right way by fraction of the full swing."""
    values = finite_vector("master values", values)
    if not swing > 0 or not 0 < fraction < 1:
        raise MeasureError("the swing must be positive and the fraction between 0 and 1")
    return values >= fraction * swing


class Bisection:
    """Search for the smallest level that passes, between a failing low end and a passing high end.

    The high end is taken as passing, so the caller must check that a search has passed below it.
    Each step halves the bracket.
    """

    def __init__(self, low: float, high: float):
        if not high > low:
            raise MeasureError("the search needs a bracket with high above low")
        self.low, self.high = float(low), float(high)
        self.top = self.high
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
    """The larger of the lowest passing summer samples (times their bits), which must be of the right sign.

    A smaller sample of the wrong sign is the latch's offset toward that bit, and the larger one
    carries it.
    """
    samples = finite_vector("samples", samples)
    worst = float(np.max(samples))
    if not worst > 0:
        raise MeasureError(f"every lowest passing summer sample has the wrong sign ({samples})")
    return worst


def settled_at(t, wave, start: float, final: float, after: float, fraction: float = 0.9) -> float:
    """First time from after at which wave has covered fraction of its step from start toward final."""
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
