"""Latch sampling window, summer samples at the decision instant, and the DFE loop delay."""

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


def threshold_runs(passes, fails, least_slope: float):
    """Lowest passing run above the highest failing one, that failing run, and the local slope.

    Runs are (cursor, smallest summer sample) pairs. The slope is that of the smallest sample
    between the two lowest passing runs above the failing one, and never below least_slope.
    """
    if not passes or not fails:
        raise MeasureError("need a passing and a failing run")
    failing = max(fails)
    above = sorted(run for run in passes if run[0] > failing[0])
    if not above:
        raise MeasureError(f"no run passes above the failing cursor {failing[0]:.4e}")
    slope = least_slope
    if len(above) > 1:
        slope = max(slope, (above[1][1] - above[0][1]) / (above[1][0] - above[0][0]))
    return above[0], failing, slope


@dataclass(frozen=True)
class H1Fit:
    """Summer samples split into the present bit and what the last bit leaves (V a unit of each)."""

    cursor: float
    residual: float
    right: float


def h1_fit(samples, bits, previous, decisions) -> H1Fit:
    """Least-squares fit of summer samples to the present bit, the last bit and the last decision.

    bits, previous and decisions are +-1. The input's h1 follows the last bit and the tap the
    last decision, so residual is their sum, the h1 that a loop with every decision right leaves
    at the summer. Where every decision was right the two can't be told apart and only that sum
    is fitted; where decisions went wrong they can, so a loop that misses bits still gives the
    residual that the training needs.
    """
    samples = finite_vector("samples", samples)
    columns = {}
    for name, values in (("bits", bits), ("previous bits", previous), ("decisions", decisions)):
        values = finite_vector(name, values)
        if values.size != samples.size:
            raise MeasureError(f"{name} and samples differ in length")
        if not np.all(np.abs(values) == 1):
            raise MeasureError(f"{name} must be +-1")
        columns[name] = values
    if samples.size < 8:
        raise MeasureError("need eight or more samples")
    ones = np.ones(samples.size)
    base = np.column_stack([columns["bits"], columns["previous bits"], ones])
    if np.linalg.matrix_rank(base) < 3:
        raise MeasureError("the bits need both values and both transitions")
    right = float(np.mean(columns["decisions"] == columns["previous bits"]))
    if right == 1.0:
        coefficients = np.linalg.lstsq(base, samples, rcond=None)[0]
        return H1Fit(float(coefficients[0]), float(coefficients[1]), right)
    full = np.column_stack([base, columns["decisions"]])
    if np.linalg.matrix_rank(full) < 4:
        raise MeasureError(f"the decisions ({100 * right:.0f}% right) can't be told from the bits")
    coefficients = np.linalg.lstsq(full, samples, rcond=None)[0]
    return H1Fit(float(coefficients[0]), float(coefficients[1] + coefficients[3]), right)


def next_post_cursor(history, gain: float, largest_step: float) -> float:
    """The next post-cursor of a training from (post-cursor, residual) pairs, the residual rising with it.

    Runs on both sides of zero bracket it, and the next value interpolates between the closest
    pair. Otherwise it steps from the last run along the slope of the last two, or along gain
    after one run. The slope is never taken flatter than a quarter of gain nor the step longer
    than largest_step, so a compressed summer can't throw the training far off. gain is the
    expected slope of the residual, which the caller may set below the cursor gain.
    """
    if not history:
        raise MeasureError("no training run yet")
    if not (gain > 0 and largest_step > 0):
        raise MeasureError("gain and step limit must be positive")
    points = [(float(value), float(residual)) for value, residual in history]
    if not all(np.isfinite(value) and np.isfinite(residual) for value, residual in points):
        raise MeasureError("a training run is not finite")
    below = [point for point in points if point[1] < 0]
    above = [point for point in points if point[1] > 0]
    if below and above:
        low, high = max(below), min(above)
        if low[0] < high[0]:
            return low[0] + (high[0] - low[0]) * (-low[1]) / (high[1] - low[1])
    last = points[-1]
    slope = gain
    if len(points) > 1 and points[-2][0] != last[0]:
        slope = max(gain / 4, (last[1] - points[-2][1]) / (last[0] - points[-2][0]))
    return last[0] + float(np.clip(-last[1] / slope, -largest_step, largest_step))


def smallest_resolved(samples, right) -> tuple[float, int]:
    """Smallest summer sample (times its bit) among the bits decided right from a sample of the right sign.

    A bit that the latch decides right from a sample of the wrong sign was carried by what the
    master had already tracked before its window, not resolved from the summer output, so it is
    left out and counted. Leaving it out can only raise the figure.
    """
    samples = finite_vector("samples", samples)
    right = np.asarray(right)
    if right.shape != samples.shape or right.dtype != bool:
        raise MeasureError("need one right-or-wrong flag for each sample")
    resolved = right & (samples > 0)
    if not np.any(resolved):
        raise MeasureError("no bit was decided right from a sample of the right sign")
    return float(np.min(samples[resolved])), int(np.sum(right & (samples <= 0)))
