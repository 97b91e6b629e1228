"""Slicer decisions, the trim search of the calibration logic, the split search and the step clock."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from stirna.measure import MeasureError, finite_vector

CODE_BITS = 6
LAST_CODE = (1 << CODE_BITS) - 1


def decisions(t, difference, strobes, least: float, tolerate: int = 0) -> np.ndarray:
    """Decisions of a latch output at each strobe time: 1 where the difference is positive, else 0.

    A strobe where the output is within least of zero is undecided and reads 0.5, half a vote
    either way. More than tolerate of them raise, as does a strobe outside the waveform.
    """
    t = finite_vector("time", t)
    difference = finite_vector("latch output", difference)
    strobes = finite_vector("strobes", strobes)
    if t.size != difference.size:
        raise MeasureError("time and latch output differ in length")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase")
    if strobes[0] < t[0] or strobes[-1] > t[-1]:
        raise MeasureError("a strobe lies outside the simulated time")
    values = np.interp(strobes, t, difference)
    undecided = np.abs(values) < least
    if np.count_nonzero(undecided) > tolerate:
        where = np.flatnonzero(undecided)[tolerate]
        raise MeasureError(f"latch output undecided ({values[where]:.4f} V) at {strobes[where]:.4e} s, "
                           f"{np.count_nonzero(undecided)} of {values.size} reads")
    return np.where(undecided, 0.5, (values > 0).astype(float))


def majority(bits) -> int:
    """1 when more than half of the decisions are 1, as the calibration logic counts them.

    An undecided decision (0.5) counts as half a one.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError("no decisions to count")
    if not np.all((bits == 0) | (bits == 0.5) | (bits == 1)):
        raise MeasureError("decisions must be 0, 1 or 0.5 for undecided")
    return int(2 * np.sum(bits) > bits.size)


@dataclass
class TrimSearch:
    """Six-step binary search on a trim code, most significant bit first.

    Each step tries the code with the next bit set. A majority of ones means the summer sample
    sits above zero, so the trim is too high and the bit is cleared. At an end code (0 or 63)
    one more decision at the neighbouring code tells whether the slicer is out of range.
    """

    code: int = 0
    bit: int = CODE_BITS - 1
    tried: dict[int, int] = field(default_factory=dict)
    out_of_range: bool | None = None

    @property
    def done(self) -> bool:
        return self.out_of_range is not None

    def next_code(self) -> int:
        """The code to count decisions at next."""
        if self.done:
            raise MeasureError("the search has ended")
        if self.bit >= 0:
            return self.code | (1 << self.bit)
        for code in self.ends():
            if code not in self.tried:
                return code
        raise MeasureError("nothing left to try")

    def record(self, ones: int) -> None:
        """Take the majority decision at the code that next_code gave."""
        if ones not in (0, 1):
            raise MeasureError(f"a majority is 0 or 1, not {ones!r}")
        code = self.next_code()
        self.tried[code] = ones
        if self.bit >= 0:
            if not ones:
                self.code = code
            self.bit -= 1
        if self.bit < 0:
            ends = self.ends()
            if not ends:
                self.out_of_range = False
            elif all(code in self.tried for code in ends):
                self.out_of_range = self.tried[ends[0]] == self.tried[ends[1]]

    def ends(self) -> tuple[int, ...]:
        """The codes whose decisions decide out of range: the end code and its neighbour."""
        if self.code == 0:
            return (0, 1)
        if self.code == LAST_CODE:
            return (LAST_CODE, LAST_CODE - 1)
        return ()


@dataclass
class SplitSearch:
    """Bisection for the level at which a slicer's decisions split 50/50.

    Each trial holds one level. A majority of ones puts the split below it. The search ends once
    the bracket is narrower than resolution, and a bracket that never saw both decisions has the
    split outside the range and raises.
    """

    low: float
    high: float
    resolution: float
    ones: bool = False
    zeros: bool = False

    def __post_init__(self):
        if not (np.isfinite(self.low) and np.isfinite(self.high) and self.high > self.low):
            raise MeasureError("the search range must rise")
        if not self.resolution > 0:
            raise MeasureError("the resolution must be positive")

    @property
    def done(self) -> bool:
        return self.high - self.low <= self.resolution

    def next_level(self) -> float:
        if self.done:
            raise MeasureError("the search has ended")
        return (self.low + self.high) / 2

    def record(self, ones: int) -> None:
        if ones not in (0, 1):
            raise MeasureError(f"a majority is 0 or 1, not {ones!r}")
        level = self.next_level()
        if ones:
            self.high, self.ones = level, True
        else:
            self.low, self.zeros = level, True

    @property
    def split(self) -> float:
        if not self.done:
            raise MeasureError("the search has not ended")
        if not (self.ones and self.zeros):
            edge = "above" if self.zeros else "below"
            raise MeasureError(f"every decision was {int(self.ones)}: the split lies {edge} the search range")
        return (self.low + self.high) / 2


@dataclass(frozen=True)
class Steps:
    """Clock cycles of a search that runs its steps one after another in a single transient.

    A lead of cycles comes first. Each step then has skipped plus counted cycles, and its codes
    change settle after the rising edge that opens it. The first skipped decisions of a step are
    left out, and a decision is read delay after its rising edge.
    """

    first_edge: float
    period: float
    lead: int
    skipped: int
    counted: int
    settle: float

    def __post_init__(self):
        if not (np.isfinite(self.first_edge) and self.period > 0):
            raise MeasureError("the clock needs a first edge and a positive period")
        if self.lead < 0 or self.skipped < 0 or self.counted < 1:
            raise MeasureError("a step counts at least one decision and skips none or more")
        if not 0 <= self.settle < self.period:
            raise MeasureError("the codes must change within the cycle that opens a step")

    @property
    def cycles(self) -> int:
        return self.skipped + self.counted

    def edge(self, cycle) -> np.ndarray | float:
        return self.first_edge + np.asarray(cycle) * self.period

    def opening(self, step: int) -> int:
        if step < 0:
            raise MeasureError(f"no step {step}")
        return self.lead + step * self.cycles

    def change(self, step: int) -> float:
        """When the codes of a step are applied, which is also when the step before it is read."""
        return float(self.edge(self.opening(step))) + self.settle

    def strobes(self, step: int, delay: float) -> np.ndarray:
        """Read times of the counted decisions of a step."""
        if not 0 < delay < self.period + self.settle:
            raise MeasureError(f"a read {delay:.3e} s after the edge falls outside its step")
        first = self.opening(step) + self.skipped
        return self.edge(np.arange(first, first + self.counted)) + delay

    def window(self, step: int) -> tuple[float, float]:
        """The counted cycles of a step, from their first rising edge to the edge after them."""
        first = self.opening(step) + self.skipped
        return float(self.edge(first)), float(self.edge(first + self.counted))


def window_mean(t, v, start: float, stop: float) -> float:
    """Time average of a waveform from start to stop, by the trapezoid rule."""
    t = finite_vector("time", t)
    v = finite_vector("waveform", v)
    if t.size != v.size:
        raise MeasureError("time and waveform differ in length")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase")
    if not stop > start:
        raise MeasureError("the window must have a positive length")
    if start < t[0] or stop > t[-1]:
        raise MeasureError("the window lies outside the simulated time")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))


def summer_gain(low: float, high: float, step: float) -> float:
    """Summer output change per volt at the input, which must be a plausible positive gain."""
    for name, value in (("low", low), ("high", high), ("step", step)):
        if not np.isfinite(value):
            raise MeasureError(f"{name} summer reading is not finite")
    if step <= 0:
        raise MeasureError("the input step must be positive")
    gain = (high - low) / step
    if not 0.5 < gain < 10:
        raise MeasureError(f"summer gain {gain:.3f} is outside 0.5 to 10")
    return gain


def worst(values: dict[str, float]) -> tuple[str, float]:
    """The entry of largest magnitude, as (name, magnitude)."""
    if not values:
        raise MeasureError("no value to take the worst of")
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    name = max(values, key=lambda key: abs(values[key]))
    return name, abs(values[name])
