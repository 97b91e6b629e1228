"""Slicer decisions, the trim search of the calibration logic, and offsets from a ramp."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from stirna.measure import MeasureError, finite_vector

CODE_BITS = 6
LAST_CODE = (1 << CODE_BITS) - 1
UNDECIDED = -1


def decisions(t, difference, strobes, least: float) -> np.ndarray:
    """Bits of a latch output at each strobe time: 1 at least this far above zero, 0 as far below.

    A strobe where the output lies within least of zero gives UNDECIDED, and one that falls
    outside the waveform raises.
    """
    t = finite_vector("time", t)
    difference = finite_vector("latch output", difference)
    strobes = finite_vector("strobes", strobes)
    if not least > 0:
        raise MeasureError("the decision level must be positive")
    if t.size != difference.size:
        raise MeasureError("time and latch output differ in length")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase")
    if strobes[0] < t[0] or strobes[-1] > t[-1]:
        raise MeasureError("a strobe lies outside the simulated time")
    values = np.interp(strobes, t, difference)
    bits = np.full(values.size, UNDECIDED, dtype=np.int8)
    bits[values >= least] = 1
    bits[values <= -least] = 0
    return bits


def majority(bits) -> int | None:
    """1 when more than half of the decisions are 1, as the calibration logic counts them.

    None when the undecided ones could tip the count either way.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError("no decisions to count")
    if not np.all((bits == 0) | (bits == 1) | (bits == UNDECIDED)):
        raise MeasureError("decisions must be 0, 1 or undecided")
    ones = int(np.sum(bits == 1))
    undecided = int(np.sum(bits == UNDECIDED))
    if 2 * ones > bits.size:
        return 1
    if 2 * (ones + undecided) <= bits.size:
        return 0
    return None


@dataclass
class TrimSearch:
    """Six-step binary search on a trim code, most significant bit first.

    Each step tries the code with the next bit set. A majority of ones means the summer sample
    sits above zero, so the trim is too high and the bit is cleared. At an end code (0 or 63)
    one more decision at the neighbouring code tells whether the slicer is out of range.

    A step whose majority rests on undecided strobes (None) has the sample at the split, within
    the latch's metastable band, where the logic's count goes either way. The bit is kept, and the
    offset left over is for the split search to measure.
    """

    code: int = 0
    bit: int = CODE_BITS - 1
    tried: dict[int, int | None] = field(default_factory=dict)
    out_of_range: bool | None = None

    @property
    def done(self) -> bool:
        return self.out_of_range is not None

    @property
    def undecided(self) -> list[int]:
        return [code for code, ones in self.tried.items() if ones is None]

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

    def record(self, ones: int | None) -> None:
        """Take the majority decision at the code that next_code gave."""
        if ones not in (0, 1, None):
            raise MeasureError(f"a majority is 0, 1 or None, not {ones!r}")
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
                first, second = (self.tried[code] for code in ends)
                self.out_of_range = first is not None and first == second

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

    An undecided trial (None) tells nothing about the split, so the bracket stays, and the next
    trial steps a quarter or a half of the resolution to one side of it. Only decided trials close
    the bracket. After most_undecided undecided trials or most_trials in all, or with no level
    left to try, the search ends on a wider bracket.
    """

    low: float
    high: float
    resolution: float
    most_undecided: int = 6
    most_trials: int = 20
    ones: bool = False
    zeros: bool = False
    undecided: list[float] = field(default_factory=list)
    trials: int = 0

    def __post_init__(self):
        if not (np.isfinite(self.low) and np.isfinite(self.high) and self.high > self.low):
            raise MeasureError("the search range must rise")
        if not self.resolution > 0:
            raise MeasureError("the resolution must be positive")

    @property
    def done(self) -> bool:
        return (self.narrow or len(self.undecided) >= self.most_undecided or self.trials >= self.most_trials
                or self.untried() is None)

    @property
    def narrow(self) -> bool:
        return self.high - self.low <= self.resolution

    def untried(self) -> float | None:
        """The middle of the bracket, or the nearest level beside it clear of undecided trials."""
        middle = (self.low + self.high) / 2
        for step in (0.0, -0.25, 0.25, -0.5, 0.5):
            level = middle + step * self.resolution
            clear = all(abs(level - tried) > self.resolution / 8 for tried in self.undecided)
            if self.low < level < self.high and clear:
                return level
        return None

    def next_level(self) -> float:
        if self.done:
            raise MeasureError("the search has ended")
        return self.untried()

    def record(self, ones: int | None) -> None:
        if ones not in (0, 1, None):
            raise MeasureError(f"a majority is 0, 1 or None, not {ones!r}")
        level = self.next_level()
        self.trials += 1
        if ones is None:
            self.undecided.append(level)
        elif ones:
            self.high, self.ones = level, True
        else:
            self.low, self.zeros = level, True

    def listed(self) -> str:
        return ", ".join(f"{1e3 * level:.3f}" for level in self.undecided)

    @property
    def split(self) -> float:
        if not self.done:
            raise MeasureError("the search has not ended")
        if not (self.ones and self.zeros):
            edge = "above" if self.zeros else "below"
            raise MeasureError(f"every decision was {int(self.ones)}: the split lies {edge} the search range")
        return (self.low + self.high) / 2

    @property
    def bound(self) -> float:
        """Largest magnitude the split can have.

        That is the middle's without undecided trials. With them, the latch could split 50/50
        anywhere from the bracket's far edge to the farthest undecided level.
        """
        split = self.split
        if self.narrow and not self.undecided:
            return abs(split)
        return max(abs(level) for level in [self.low, self.high] + self.undecided)


def worst(values: dict[str, float]) -> tuple[str, float]:
    """The entry of largest magnitude, as (name, magnitude)."""
    if not values:
        raise MeasureError("no value to take the worst of")
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    name = max(values, key=lambda key: abs(values[key]))
    return name, abs(values[name])
