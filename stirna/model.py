"""Link model of the receiver slice, bit by bit from the front end's pulse responses."""

from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from stirna import prbs

CTLE_CODES = 16
CODE_TOP = 63
TRIM_ZERO = 32
SHORT_UI = 60
LONG_UI = 300
WORD_BITS = 64
LINES = 8

# Bit i of a word goes to line lane_offset(L) = i mod 8, and data[8 L + k] is bit 8 k + lane_offset(L)
LANE_OFFSETS = (0, 2, 4, 6, 1, 3, 5, 7)
DATA_ORDER = np.array([8 * k + LANE_OFFSETS[line] for line in range(LINES) for k in range(8)])
MONITOR_BITS = 8 * np.arange(8)


class ModelError(ValueError):
    """A missing, garbled or out-of-range input to the link model."""


def lane_offset(line: int) -> int:
    """Bit position within each group of eight that line 0..7 carries."""
    if isinstance(line, bool) or not isinstance(line, (int, np.integer)) or not 0 <= line < LINES:
        raise ModelError(f"line {line!r} is outside 0 to 7")
    return LANE_OFFSETS[line]


# Input checks

def _number(label: str, value, low: float | None = None, high: float | None = None,
            positive: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{label} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{label} is not finite")
    if positive and not value > 0:
        raise ModelError(f"{label} must be positive, got {value:g}")
    if low is not None and value < low:
        raise ModelError(f"{label} {value:g} is under {low:g}")
    if high is not None and value > high:
        raise ModelError(f"{label} {value:g} is over {high:g}")
    return value


def _code(label: str, value, top: int) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ModelError(f"{label} must be an integer code, got {value!r}")
    if not 0 <= value <= top:
        raise ModelError(f"{label} {value} is outside 0 to {top}")
    return int(value)


def _samples(label: str, values) -> np.ndarray:
    if isinstance(values, np.ndarray):
        if values.dtype.kind not in "fiu":
            raise ModelError(f"{label} holds non-numeric samples")
        array = values.astype(float)
    else:
        if not isinstance(values, (list, tuple)):
            raise ModelError(f"{label} must be a list of samples")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"{label} holds a non-numeric sample {value!r}")
        array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ModelError(f"{label} must be a list of at least two samples")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{label} holds a NaN or infinite sample")
    return array


def _by_code(label: str, table) -> dict:
    if not isinstance(table, dict):
        raise ModelError(f"{label} must be a table keyed by CTLE code")
    found = {}
    for key, value in table.items():
        try:
            code = int(key)
        except (TypeError, ValueError):
            raise ModelError(f"{label} has a key {key!r} that is no CTLE code") from None
        if str(code) != str(key).strip() or not 0 <= code < CTLE_CODES:
            raise ModelError(f"{label} has a key {key!r} that is no CTLE code")
        found[code] = value
    missing = sorted(set(range(CTLE_CODES)) - set(found))
    if missing:
        raise ModelError(f"{label} lacks code(s) {', '.join(map(str, missing))}")
    return found


# Pulse responses

@dataclass
class PulseSet:
    """The even summer's pulse responses and the slicer's parameters at one corner.

    For symbols b_k of -1 and +1 the summer voltage is sum_k b_k h(t - k UI), with t from
    the sender's launch of bit 0. A short response continues past its end with the long
    response's tail, scaled by their least-squares ratio over the short one's last UI.
    """

    generator: str
    corner: str
    ui_s: float
    dt_s: float
    codes: dict[int, np.ndarray]
    long_code: int
    long: np.ndarray
    tap_lsb_v: float
    trim_lsb_v: float
    threshold_lsb_v: float
    summer_noise_v: dict[int, float]
    noise_band_hz: float
    sensitivity_v: float
    window_ui: float
    offsets_v: tuple[float, float, float] = (0.0, 0.0, 0.0)
    _responses: dict = field(default_factory=dict, init=False, repr=False, compare=False)

    def __post_init__(self):
        if not isinstance(self.generator, str) or not self.generator.strip():
            raise ModelError("generator must name the script that wrote the pulse set")
        if not isinstance(self.corner, str) or not self.corner.strip():
            raise ModelError("corner must be a name")
        self.ui_s = _number("ui_s", self.ui_s, positive=True)
        self.dt_s = _number("dt_s", self.dt_s, positive=True)
        if self.dt_s > self.ui_s / 4:
            raise ModelError(f"dt_s {self.dt_s:g} s is coarser than a quarter of the UI")
        per_ui = self.ui_s / self.dt_s

        codes = _by_code("codes", self.codes)
        self.codes = {code: _samples(f"codes[{code}]", codes[code]) for code in range(CTLE_CODES)}
        for code, h in self.codes.items():
            if h.size < SHORT_UI * per_ui - 1e-6:
                raise ModelError(f"codes[{code}] holds {h.size * self.dt_s / self.ui_s:.1f} UI, "
                                 f"shorter than {SHORT_UI} UI")
        self.long_code = _code("long_code", self.long_code, CTLE_CODES - 1)
        self.long = _samples("long", self.long)
        if self.long.size < LONG_UI * per_ui - 1e-6:
            raise ModelError(f"long holds {self.long.size * self.dt_s / self.ui_s:.1f} UI, "
                             f"shorter than {LONG_UI} UI")

        self.tap_lsb_v = _number("tap_lsb_v", self.tap_lsb_v, positive=True)
        self.trim_lsb_v = _number("trim_lsb_v", self.trim_lsb_v, positive=True)
        self.threshold_lsb_v = _number("threshold_lsb_v", self.threshold_lsb_v, positive=True)
        noise = _by_code("summer_noise_v", self.summer_noise_v)
        self.summer_noise_v = {code: _number(f"summer_noise_v[{code}]", noise[code], low=0.0)
                               for code in range(CTLE_CODES)}
        self.noise_band_hz = _number("noise_band_hz", self.noise_band_hz, positive=True)
        self.sensitivity_v = _number("sensitivity_v", self.sensitivity_v, low=0.0)
        self.window_ui = _number("window_ui", self.window_ui, low=0.0, high=1.0)
        if self.offsets_v is None or isinstance(self.offsets_v, (str, bytes)) or len(self.offsets_v) != 3:
            raise ModelError("offsets_v must hold three offsets (even, odd, monitor)")
        self.offsets_v = tuple(_number(f"offsets_v[{index}]", value)
                               for index, value in enumerate(self.offsets_v))
        self._responses = {}

    @classmethod
    def load(cls, path) -> "PulseSet":
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"no pulse set {path}")
        try:
            table = json.loads(path.read_text())
        except (UnicodeDecodeError, json.JSONDecodeError) as error:
            raise ModelError(f"{path}: not a JSON pulse set ({error})") from None
        if not isinstance(table, dict):
            raise ModelError(f"{path}: not a JSON object")
        names = ("generator", "corner", "ui_s", "dt_s", "codes", "long_code", "long", "tap_lsb_v",
                 "trim_lsb_v", "threshold_lsb_v", "summer_noise_v", "noise_band_hz", "sensitivity_v",
                 "window_ui")
        missing = [name for name in names if name not in table]
        if missing:
            raise ModelError(f"{path}: no field {', '.join(missing)}")
        fields = {name: table[name] for name in names}
        if "offsets_v" in table:
            fields["offsets_v"] = table["offsets_v"]
        try:
            return cls(**fields)
        except ModelError as error:
            raise ModelError(f"{path}: {error}") from None

    def save(self, path) -> None:
        table = {
            "generator": self.generator,
            "corner": self.corner,
            "ui_s": self.ui_s,
            "dt_s": self.dt_s,
            "codes": {str(code): h.tolist() for code, h in self.codes.items()},
            "long_code": self.long_code,
            "long": self.long.tolist(),
            "tap_lsb_v": self.tap_lsb_v,
            "trim_lsb_v": self.trim_lsb_v,
            "threshold_lsb_v": self.threshold_lsb_v,
            "summer_noise_v": {str(code): value for code, value in self.summer_noise_v.items()},
            "noise_band_hz": self.noise_band_hz,
            "sensitivity_v": self.sensitivity_v,
            "window_ui": self.window_ui,
            "offsets_v": list(self.offsets_v),
        }
        Path(path).write_text(json.dumps(table, separators=(",", ":")) + "\n")

    def response(self, code: int) -> np.ndarray:
        """h(t) at code, every dt_s from launch, its short part joined to the long tail (V)."""
        code = _code("CTLE code", code, CTLE_CODES - 1)
        if code not in self._responses:
            short = self.codes[code]
            if short.size >= self.long.size:
                whole = short
            else:
                last = slice(short.size - max(1, round(self.ui_s / self.dt_s)), short.size)
                power = float(np.dot(self.long[last], self.long[last]))
                ratio = float(np.dot(short[last], self.long[last])) / power if power > 0 else 0.0
                whole = np.concatenate((short, ratio * self.long[short.size:]))
            self._responses[code] = whole
        return self._responses[code]

    def duration(self, code: int) -> float:
        return (self.response(code).size - 1) * self.dt_s

    def at(self, code: int, times) -> np.ndarray:
        """h at the given times from launch (V), zero past the end of the response."""
        h = self.response(code)
        times = np.asarray(times, dtype=float)
        if np.any(times < 0):
            raise ModelError("a cursor falls before the launch of its bit")
        return np.interp(times / self.dt_s, np.arange(h.size), h, right=0.0)

    def slope_at(self, code: int, times) -> np.ndarray:
        """dh/dt at the given times (V/s), from the response's central differences."""
        key = ("slope", code)
        if key not in self._responses:
            self._responses[key] = np.gradient(self.response(code), self.dt_s)
        times = np.asarray(times, dtype=float)
        if np.any(times < 0):
            raise ModelError("a cursor falls before the launch of its bit")
        return np.interp(times / self.dt_s, np.arange(self._responses[key].size), self._responses[key],
                         right=0.0)

    def cursors(self, code: int, phase: float, count: int = 40) -> np.ndarray:
        """h(phase + k UI) for k = 0..count-1; k = 0 is the main cursor (V)."""
        phase = _number("phase", phase, low=0.0)
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
            raise ModelError(f"cursor count must be a positive integer, got {count!r}")
        return self.at(code, phase + self.ui_s * np.arange(count))

    def precursors(self, code: int, phase: float) -> np.ndarray:
        """h(phase - j UI) for j = 1, 2, ... while phase - j UI is at or after launch (V)."""
        phase = _number("phase", phase, low=0.0)
        count = int(math.floor(phase / self.ui_s + 1e-9))
        return self.at(code, np.maximum(phase - self.ui_s * np.arange(1, count + 1), 0.0))

    def all_cursors(self, code: int, phase: float) -> np.ndarray:
        """Every post-cursor to the end of the response, main cursor first (V)."""
        phase = _number("phase", phase, low=0.0)
        count = max(1, int(math.ceil((self.duration(code) - phase) / self.ui_s)) + 1)
        return self.cursors(code, phase, count)

    def noise_sigma(self, code: int, noise_input_v: float = 1e-3) -> float:
        """Noise at the summer (V rms) for noise_input_v rms white noise at the input."""
        code = _code("CTLE code", code, CTLE_CODES - 1)
        return self.summer_noise_v[code] * _number("input noise", noise_input_v, low=0.0) / 1e-3


# Codes from the logic

@dataclass
class Codes:
    ctle: int
    tap: int
    trim_even: int
    trim_odd: int
    trim_monitor: int
    threshold: int
    cal_mode: bool = False
    tap_enable: bool = True

    def __post_init__(self):
        self.ctle = _code("ctle", self.ctle, CTLE_CODES - 1)
        for name in ("tap", "trim_even", "trim_odd", "trim_monitor", "threshold"):
            setattr(self, name, _code(name, getattr(self, name), CODE_TOP))
        for name in ("cal_mode", "tap_enable"):
            value = getattr(self, name)
            if not isinstance(value, (bool, np.bool_)) and value not in (0, 1):
                raise ModelError(f"{name} must be a flag, got {value!r}")
            setattr(self, name, bool(value))


# Bit-by-bit link

PATTERNS = {"prbs7": (7, 6, 0x7F), "prbs31": (31, 28, 0x7FFFFFFF)}
HISTORY = 4096

# Jitter moves the sample through the slope of the first cursors only; the slow tail's slope
# times a picosecond is far under a microvolt.
SLOPE_UI = 64
CHUNK = 8192


class Link:
    """The sender's PRBS through the pulse responses into the even, odd and monitor slicers.

    Each call to word() is one 250 MHz word of 64 bits. Symbols after the present bit enter
    as precursors wherever their launch lies before the sampling instant. The even and odd
    slicers share the front end's noise and the clock's jitter with the monitor, which sits
    on the even phase. Offsets given here add to those of the pulse set. After each word,
    samples holds the even and odd summer samples in bit order, before the tap.
    """

    def __init__(self, pulses: PulseSet, phase: float, pattern: str = "prbs7", seed: int = 1,
                 offsets_v=(0.0, 0.0, 0.0), frontend_offset_v: float = 0.0,
                 noise_input_v: float = 1e-3, jitter_s: float = 0.5e-12):
        if pattern not in PATTERNS:
            raise ModelError(f"unknown pattern {pattern!r}, expected prbs7 or prbs31")
        if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
            raise ModelError(f"seed must be an integer, got {seed!r}")
        if offsets_v is None or len(offsets_v) != 3:
            raise ModelError("offsets_v must hold three offsets (even, odd, monitor)")
        self.phase = _number("phase", phase, low=0.0)
        self.pattern = pattern
        self.extra_offsets_v = tuple(_number("offset", value) for value in offsets_v)
        self.frontend_offset_v = _number("front-end offset", frontend_offset_v)
        self.noise_input_v = _number("input noise", noise_input_v, low=0.0)
        self.jitter_s = _number("jitter", jitter_s, low=0.0)
        self.random = np.random.default_rng(seed)

        # Pattern source, with its history filled backwards from the seed
        self._degree, self._tap, state = PATTERNS[pattern]
        ahead = prbs.lfsr_bits(CHUNK, state, self._degree, self._tap)
        behind = np.zeros(HISTORY + self._degree, dtype=np.uint8)
        behind[HISTORY:] = ahead[:self._degree]
        lag = self._degree - self._tap
        for k in range(HISTORY - 1, -1, -1):
            behind[k] = behind[k + self._degree] ^ behind[k + lag]
        self._bits = np.concatenate((behind[:HISTORY], ahead))
        self._levels = 2.0 * self._bits - 1.0
        self._first = -HISTORY
        self._next = 0
        self._last_decision = int(self._bits[-1 - self._first])
        self._sent = np.zeros(WORD_BITS, dtype=np.uint8)
        self.samples = np.zeros(WORD_BITS)
        self.set_pulses(pulses)

    def set_pulses(self, pulses: PulseSet) -> None:
        if not isinstance(pulses, PulseSet):
            raise ModelError("set_pulses needs a PulseSet")
        longest = max(pulses.duration(code) for code in range(CTLE_CODES))
        if (longest - self.phase) / pulses.ui_s + 2 > HISTORY:
            raise ModelError(f"pulse responses longer than the link's {HISTORY} UI of history")
        if self.phase >= longest:
            raise ModelError(f"phase {self.phase:g} s lies past the end of the pulse responses")
        self.pulses = pulses
        self._cache = {}

    def _settings(self, codes: Codes):
        """Cursors, slopes, noise and slicer levels for a set of codes, kept until they change."""
        key = (codes.ctle, codes.tap, codes.trim_even, codes.trim_odd, codes.trim_monitor,
               codes.threshold, codes.cal_mode, codes.tap_enable)
        if key not in self._cache:
            pulses = self.pulses
            post = pulses.all_cursors(codes.ctle, self.phase)
            pre = pulses.precursors(codes.ctle, self.phase)
            post_times = self.phase + pulses.ui_s * np.arange(post.size)
            pre_times = np.maximum(self.phase - pulses.ui_s * np.arange(1, pre.size + 1), 0.0)
            cursors = np.concatenate((pre[::-1], post))
            slopes = np.concatenate((pulses.slope_at(codes.ctle, pre_times)[::-1],
                                     pulses.slope_at(codes.ctle, post_times[:SLOPE_UI])))
            offsets = [a + b for a, b in zip(pulses.offsets_v, self.extra_offsets_v)]
            even = offsets[0] + (codes.trim_even - TRIM_ZERO) * pulses.trim_lsb_v
            odd = offsets[1] + (codes.trim_odd - TRIM_ZERO) * pulses.trim_lsb_v
            levels = np.where(np.arange(WORD_BITS) % 2 == 0, even, odd)
            monitor = (offsets[2] + (codes.trim_monitor - TRIM_ZERO) * pulses.trim_lsb_v
                       - (codes.threshold - TRIM_ZERO) * pulses.threshold_lsb_v)
            tap = 0.0 if codes.cal_mode else codes.tap_enable * codes.tap * pulses.tap_lsb_v
            sigma = pulses.noise_sigma(codes.ctle, self.noise_input_v)
            self._cache[key] = (cursors, slopes, pre.size, post.size, sigma, levels, monitor, tap,
                                codes.cal_mode)
        return self._cache[key]

    def _symbols(self, start: int, stop: int) -> np.ndarray:
        """Symbols -1/+1 of bits start..stop-1, drawing more of the pattern as needed."""
        while stop - self._first > self._bits.size:
            state = int("".join(map(str, self._bits[-self._degree:])), 2)
            more = prbs.lfsr_bits(CHUNK + self._degree, state, self._degree, self._tap)[self._degree:]
            self._bits = np.concatenate((self._bits, more))
            self._levels = 2.0 * self._bits - 1.0
        if start - self._first > 4 * HISTORY:
            drop = start - self._first - HISTORY
            self._bits = self._bits[drop:]
            self._levels = self._levels[drop:]
            self._first += drop
        return self._levels[start - self._first:stop - self._first]

    def word(self, codes: Codes) -> tuple[np.ndarray, np.ndarray]:
        """Advance one word; returns data (64 bits in line order) and monitor (8 bits).

        The codes hold for the whole word, so a code change applies from the next word.
        """
        if not isinstance(codes, Codes):
            raise ModelError("word needs a Codes")
        cursors, slopes, before, after, sigma, levels, monitor_level, tap, cal = self._settings(codes)
        first = self._next
        self._next += WORD_BITS
        window = self._symbols(first - after + 1, first + WORD_BITS + before)
        draws = self.random.standard_normal(2 * WORD_BITS)

        # Front end at each sampling instant
        front = sigma * draws[:WORD_BITS]
        if not cal:
            front += np.convolve(window, cursors, mode="valid") + self.frontend_offset_v
            if self.jitter_s > 0:
                near = window[after - min(after, SLOPE_UI):]
                front += self.jitter_s * draws[WORD_BITS:] * np.convolve(near, slopes, mode="valid")

        # Even and odd slicers, with the tap from the other half's previous decision
        sample = front + levels
        self.samples = sample
        sensitivity = self.pulses.sensitivity_v
        decisions = np.empty(WORD_BITS + 1, dtype=np.uint8)
        decisions[0] = self._last_decision
        if np.abs(sample).min() >= tap + sensitivity:
            decisions[1:] = sample > 0
        else:
            coins = self.random.random(WORD_BITS) < 0.5
            after_one = self._decide(sample - tap, coins)
            after_zero = self._decide(sample + tap, coins)
            decisions[1:] = self._chain(after_one, after_zero, self._last_decision)
        self._last_decision = int(decisions[-1])

        # Monitor on even line 0
        monitor_sample = front[MONITOR_BITS] + monitor_level - tap * (2.0 * decisions[MONITOR_BITS] - 1.0)
        monitor = (monitor_sample > 0).astype(np.uint8)
        if np.abs(monitor_sample).min() < sensitivity:
            monitor = self._decide(monitor_sample, self.random.random(LINES) < 0.5)

        self._sent = self._bits[first - self._first + DATA_ORDER]
        return decisions[1 + DATA_ORDER], monitor

    def _decide(self, sample: np.ndarray, coin: np.ndarray) -> np.ndarray:
        """1 above zero; under the latch's sensitivity the decision is the coin's."""
        return np.where(np.abs(sample) < self.pulses.sensitivity_v, coin, sample > 0).astype(np.uint8)

    @staticmethod
    def _chain(after_one: np.ndarray, after_zero: np.ndarray, last: int) -> np.ndarray:
        """Decisions of a one-tap loop from each bit's decision for either previous decision.

        A bit whose two candidates agree fixes the chain there. Between fixed bits, a bit with
        candidates (0, 1) inverts the previous decision and one with (1, 0) copies it, so a
        decision is the last fixed one, or the previous word's, XOR the parity of the inversions.
        """
        index = np.arange(after_one.size)
        fixed = after_one == after_zero
        inverts = np.cumsum(~fixed & (after_one == 0))
        anchor = np.maximum.accumulate(np.where(fixed, index, -1))
        anchored = anchor >= 0
        value = np.where(anchored, after_one[np.maximum(anchor, 0)], last)
        before = np.where(anchored, inverts[np.maximum(anchor, 0)], 0)
        return (value ^ ((inverts - before) & 1)).astype(np.uint8)

    def sent(self) -> np.ndarray:
        """Bits sent in the last word, in the data order of word()."""
        return self._sent.copy()
