"""Link model of the receiver slice, bit by bit from the front end's pulse responses."""

from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from stirna import measure, prbs

CTLE_CODES = 16
CODE_TOP = 63
TRIM_ZERO = 32
SHORT_UI = 60
LONG_UI = 300
WORD_BITS = 64
LINES = 8

# Line L carries the bits i of a word with i mod 8 = lane_offset(L), and data[8 L + k] is bit 8 k + lane_offset(L)
LANE_OFFSETS = (0, 2, 4, 6, 1, 3, 5, 7)
DATA_ORDER = np.array([8 * k + LANE_OFFSETS[line] for line in range(LINES) for k in range(8)])
MONITOR_BITS = 8 * np.arange(8)
DECISION_ORDER = DATA_ORDER + 1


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


def _json_table(path: Path, what: str) -> dict:
    if not path.is_file():
        raise ModelError(f"no {what} {path}")
    try:
        table = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: not a JSON {what} ({error})") from None
    if not isinstance(table, dict):
        raise ModelError(f"{path}: not a JSON object")
    return table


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
    noise_band_hz: dict[int, float] | float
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
        # A single band stands for every code, as in pulse sets written before the band was measured
        if isinstance(self.noise_band_hz, dict):
            bands = _by_code("noise_band_hz", self.noise_band_hz)
        else:
            bands = dict.fromkeys(range(CTLE_CODES), self.noise_band_hz)
        self.noise_band_hz = {code: _number(f"noise_band_hz[{code}]", bands[code], positive=True)
                              for code in range(CTLE_CODES)}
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
        table = _json_table(path, "pulse set")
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
            "noise_band_hz": {str(code): value for code, value in self.noise_band_hz.items()},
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


# Slicer offsets of the model

# The even, odd and monitor slicers carry fixed-seed draws of 8 mV rms before trim. That is above
# the 4.6 mV rms that the main pair's area mismatch alone gives at the summer, so calibration on
# the model has several trim steps to remove, and stays well inside the trims' +-37 mV.
SLICER_OFFSET_RMS = 8e-3
SLICER_OFFSET_SEED = 4


def slicer_offsets(rms_v: float = SLICER_OFFSET_RMS, seed: int = SLICER_OFFSET_SEED) -> tuple[float, float, float]:
    """Offsets of the even, odd and monitor slicers before trim (V), the same for a given seed."""
    draws = np.random.default_rng(seed).normal(0.0, _number("offset rms", rms_v, low=0.0), 3)
    return tuple(float(value) for value in draws)


def response_from_waveform(t, summer_v, launch_s: float, dt_s: float, duration_s: float) -> np.ndarray:
    """h every dt_s from launch_s for duration_s, from a summer waveform of a lone 1 among 0s.

    The all-zeros level is the mean before launch, and h is half the rise above it (V).
    """
    t = measure.finite_vector("time", t)
    summer_v = measure.finite_vector("summer waveform", summer_v)
    launch_s = _number("launch", launch_s)
    if not np.any(t < launch_s):
        raise ModelError("the waveform holds nothing before launch to give the all-zeros level")
    baseline = float(np.mean(summer_v[t < launch_s]))
    times = launch_s + _number("dt_s", dt_s, positive=True) * np.arange(
        int(round(_number("duration", duration_s, positive=True) / dt_s)) + 1)
    try:
        return (measure.sample(t, summer_v, times) - baseline) / 2
    except measure.MeasureError as error:
        raise ModelError(f"pulse response: {error}") from None


def summer_noise(frequency_hz, gain, band_hz: float, input_rms_v: float = 1e-3) -> float:
    """rms noise at the summer (V) for input_rms_v of white noise at the input over 0 to band_hz.

    gain is the magnitude of the differential transfer from the input to the summer at each
    frequency (an AC or .noise sweep). Below the sweep's first point it is taken as flat.
    """
    frequency_hz = measure.finite_vector("frequency", frequency_hz)
    gain = np.abs(measure.finite_vector("gain", gain))
    band_hz = _number("noise band", band_hz, positive=True)
    if frequency_hz.size != gain.size:
        raise ModelError(f"{frequency_hz.size} frequencies for {gain.size} gains")
    if frequency_hz[0] < 0 or np.any(np.diff(frequency_hz) <= 0):
        raise ModelError("frequencies must rise from zero or above")
    if frequency_hz[-1] < band_hz * (1 - 1e-9):
        raise ModelError(f"the sweep ends at {frequency_hz[-1]:g} Hz, short of the {band_hz:g} Hz band")
    inside = frequency_hz < band_hz
    f = np.concatenate(([0.0], frequency_hz[inside], [band_hz]))
    g = np.concatenate(([gain[0]], gain[inside], np.interp([band_hz], frequency_hz, gain)))
    power = np.sum(np.diff(f) * (g[1:] ** 2 + g[:-1] ** 2) / 2)
    return _number("input noise", input_rms_v, low=0.0) * math.sqrt(power / band_hz)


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


def trims_for_transistors(pulses: PulseSet, codes: Codes) -> Codes:
    """The codes with each trim moved back by the steps that removed the pulse set's own offsets.

    The model's slicer offsets are not on the transistors, so the lane takes the trims that the
    logic found on the model less the part that cancelled them.
    """
    steps = [int(round(offset / pulses.trim_lsb_v)) for offset in pulses.offsets_v]
    trims = [int(np.clip(trim + step, 0, CODE_TOP))
             for trim, step in zip((codes.trim_even, codes.trim_odd, codes.trim_monitor), steps)]
    return Codes(codes.ctle, codes.tap, *trims, codes.threshold, codes.cal_mode, codes.tap_enable)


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
    samples holds the even and odd slicers' samples (drive, noise, offset and trim) in bit
    order, before the tap.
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
        self._kernels = {}
        self._settings_key = None

    def _kernel(self, code: int):
        """Cursors and slopes at the sampling phase, earliest precursor first, for one CTLE code."""
        if code not in self._kernels:
            pulses = self.pulses
            post = pulses.all_cursors(code, self.phase)
            pre = pulses.precursors(code, self.phase)
            post_times = self.phase + pulses.ui_s * np.arange(post.size)
            pre_times = np.maximum(self.phase - pulses.ui_s * np.arange(1, pre.size + 1), 0.0)
            cursors = np.concatenate((pre[::-1], post))
            slopes = np.concatenate((pulses.slope_at(code, pre_times)[::-1],
                                     pulses.slope_at(code, post_times[:SLOPE_UI])))
            self._kernels[code] = (cursors, slopes, pre.size, post.size)
        return self._kernels[code]

    def _settings(self, codes: Codes):
        """Kernel, noise and slicer levels for a set of codes, kept while the codes hold."""
        key = (codes.ctle, codes.tap, codes.trim_even, codes.trim_odd, codes.trim_monitor,
               codes.threshold, codes.cal_mode, codes.tap_enable)
        if key != self._settings_key:
            pulses = self.pulses
            offsets = [a + b for a, b in zip(pulses.offsets_v, self.extra_offsets_v)]
            even = offsets[0] + (codes.trim_even - TRIM_ZERO) * pulses.trim_lsb_v
            odd = offsets[1] + (codes.trim_odd - TRIM_ZERO) * pulses.trim_lsb_v
            levels = np.where(np.arange(WORD_BITS) % 2 == 0, even, odd)
            monitor = (offsets[2] + (codes.trim_monitor - TRIM_ZERO) * pulses.trim_lsb_v
                       - (codes.threshold - TRIM_ZERO) * pulses.threshold_lsb_v)
            tap = 0.0 if codes.cal_mode else codes.tap_enable * codes.tap * pulses.tap_lsb_v
            sigma = pulses.noise_sigma(codes.ctle, self.noise_input_v)
            scales = np.repeat([sigma, self.jitter_s], WORD_BITS)
            self._settings_value = self._kernel(codes.ctle) + (scales, levels, monitor, tap, codes.cal_mode)
            self._settings_key = key
        return self._settings_value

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
        cursors, slopes, before, after, scales, levels, monitor_level, tap, cal = self._settings(codes)
        first = self._next
        self._next += WORD_BITS
        window = self._symbols(first - after + 1, first + WORD_BITS + before)
        draws = self.random.standard_normal(2 * WORD_BITS) * scales

        # Front end at each sampling instant
        front = draws[:WORD_BITS]
        if not cal:
            front += np.convolve(window, cursors, mode="valid") + self.frontend_offset_v
            if self.jitter_s > 0:
                near = window[after - min(after, SLOPE_UI):]
                front += draws[WORD_BITS:] * np.convolve(near, slopes, mode="valid")

        # Even and odd slicers, with the tap from the other half's previous decision
        sample = front + levels
        self.samples = sample
        sensitivity = self.pulses.sensitivity_v
        # decisions[0] is the previous word's last bit, so decisions[i] precedes bit i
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
        monitor_sample = front[MONITOR_BITS] + monitor_level
        if tap:
            monitor_sample -= tap * (2.0 * decisions[MONITOR_BITS] - 1.0)
        if np.abs(monitor_sample).min() < sensitivity:
            monitor = self._decide(monitor_sample, self.random.random(LINES) < 0.5)
        else:
            monitor = (monitor_sample > 0).view(np.uint8)

        self._sent = self._bits[first - self._first + DATA_ORDER]
        return decisions[DECISION_ORDER], monitor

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


# Peak distortion

@dataclass(frozen=True)
class PeakDistortion:
    """Worst-case one-tap DFE eye at one phase (V).

    The residual is the sum of |precursors|, |h1 - tap| and |h_k| for k >= 2, and the eye is
    the lowest 1 less the highest 0, twice the main cursor less the residual.
    """

    main_v: float
    h1_v: float
    residual_v: float
    eye_v: float


@dataclass(frozen=True)
class Setting:
    """CTLE code, tap code and sampling phase (s from launch) with their worst-case eye (V)."""

    ctle: int
    tap: int
    phase_s: float
    eye_v: float


def cursor_matrix(pulses: PulseSet, code: int, phases) -> tuple[np.ndarray, np.ndarray]:
    """Cursor index k and h(phase + k UI) for every phase (rows) and k (columns).

    k runs from the earliest precursor of the earliest phase to the last post-cursor of any
    phase; a cursor whose time falls before launch is zero.
    """
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)) or np.any(phases < 0):
        raise ModelError("phases must be times at or after launch")
    before = int(math.floor(phases.max() / pulses.ui_s + 1e-9))
    after = int(math.ceil((pulses.duration(code) - phases.min()) / pulses.ui_s)) + 1
    k = np.arange(-before, after)
    times = phases[:, np.newaxis] + pulses.ui_s * k[np.newaxis, :]
    values = np.where(times >= 0, pulses.at(code, np.maximum(times, 0.0)), 0.0)
    return k, values


def peak_distortion_eyes(pulses: PulseSet, code: int, tap: int, phases) -> np.ndarray:
    """Worst-case eye (V) at each phase for one CTLE code and tap code."""
    tap = _code("tap", tap, CODE_TOP)
    k, values = cursor_matrix(pulses, code, phases)
    main = values[:, k == 0][:, 0]
    h1 = values[:, k == 1][:, 0]
    others = np.abs(values[:, (k != 0) & (k != 1)]).sum(axis=1)
    return 2 * (main - others - np.abs(h1 - tap * pulses.tap_lsb_v))


def peak_distortion(pulses: PulseSet, code: int, tap: int, phase: float) -> PeakDistortion:
    tap = _code("tap", tap, CODE_TOP)
    k, values = cursor_matrix(pulses, code, [_number("phase", phase, low=0.0)])
    row = values[0]
    main, h1 = float(row[k == 0][0]), float(row[k == 1][0])
    residual = float(np.abs(row[(k != 0) & (k != 1)]).sum()) + abs(h1 - tap * pulses.tap_lsb_v)
    return PeakDistortion(main, h1, residual, 2 * (main - residual))


def phase_grid(pulses: PulseSet, code: int, step_s: float = 0.25e-12) -> np.ndarray:
    """Phases one UI either side of the response's peak, step_s apart."""
    step_s = _number("phase step", step_s, positive=True)
    peak = float(np.argmax(pulses.response(code))) * pulses.dt_s
    count = int(round(pulses.ui_s / step_s))
    phases = peak + step_s * np.arange(-count, count + 1)
    return phases[phases >= 0]


def best_setting(pulses: PulseSet, ctles=None, taps=None, phases=None,
                 step_s: float = 0.25e-12) -> Setting:
    """Code, tap and phase with the largest worst-case eye.

    Each of ctles, taps and phases limits the search when given. Among equal eyes the lowest
    code, then the lowest tap, then the earliest phase is kept.
    """
    ctles = range(CTLE_CODES) if ctles is None else [_code("ctle", code, CTLE_CODES - 1) for code in ctles]
    taps = np.arange(CODE_TOP + 1) if taps is None else np.array([_code("tap", tap, CODE_TOP) for tap in taps])
    best = None
    for code in ctles:
        grid = phase_grid(pulses, code, step_s) if phases is None else np.atleast_1d(np.asarray(phases, float))
        k, values = cursor_matrix(pulses, code, grid)
        main = values[:, k == 0][:, 0]
        h1 = values[:, k == 1][:, 0]
        others = np.abs(values[:, (k != 0) & (k != 1)]).sum(axis=1)
        eyes = 2 * (main[:, np.newaxis] - others[:, np.newaxis]
                    - np.abs(h1[:, np.newaxis] - taps[np.newaxis, :] * pulses.tap_lsb_v))
        order = np.lexsort((grid[:, np.newaxis].repeat(taps.size, 1).ravel(),
                            np.tile(taps, grid.size), -eyes.ravel()))
        row, column = divmod(int(order[0]), taps.size)
        if best is None or eyes[row, column] > best.eye_v:
            best = Setting(code, int(taps[column]), float(grid[row]), float(eyes[row, column]))
    if best is None:
        raise ModelError("nothing to search")
    return best


# Statistical eye

ESTIMATE_RATE = 1e-12
CURSOR_FLOOR = 5e-4
GRID_STEPS = 4000


@dataclass(frozen=True)
class SampleDistribution:
    """Summer sample of a sent 1 and a sent 0 at one phase, with no jitter.

    A 1 gives main_v + offset_v + ISI + noise and a 0 gives -main_v + offset_v + ISI + noise.
    The ISI takes the values isi_v with their probabilities, and the noise is Gaussian with
    sigma_v, which holds the front end's noise and the cursors under the floor.
    """

    main_v: float
    offset_v: float
    isi_v: np.ndarray
    probability: np.ndarray
    sigma_v: float

    def _centres(self, symbol: int) -> np.ndarray:
        return symbol * self.main_v + self.offset_v + self.isi_v

    def below(self, level, symbol: int) -> np.ndarray:
        """P(sample <= level) for a sent symbol (+1 or -1), at each level."""
        level = np.atleast_1d(np.asarray(level, dtype=float))[:, np.newaxis]
        centres = self._centres(symbol)[np.newaxis, :]
        if self.sigma_v > 0:
            inside = ndtr((level - centres) / self.sigma_v)
        else:
            inside = (centres <= level).astype(float)
        return inside @ self.probability

    def above(self, level, symbol: int) -> np.ndarray:
        """P(sample > level) for a sent symbol, at each level, exact in the upper tail."""
        level = np.atleast_1d(np.asarray(level, dtype=float))[:, np.newaxis]
        centres = self._centres(symbol)[np.newaxis, :]
        if self.sigma_v > 0:
            inside = ndtr((centres - level) / self.sigma_v)
        else:
            inside = (centres > level).astype(float)
        return inside @ self.probability

    def error_rate(self, threshold_v=0.0, band_v: float = 0.0) -> np.ndarray:
        """Bit error rate at each decision threshold, ones and zeros equally likely.

        A sample within band_v of the threshold counts as an error whichever symbol was sent.
        """
        threshold_v = np.asarray(threshold_v, dtype=float)
        band_v = _number("decision band", band_v, low=0.0)
        return 0.5 * (self.below(threshold_v + band_v, 1) + self.above(threshold_v - band_v, -1))

    def between(self, lower, upper, symbol: int) -> np.ndarray:
        """P(lower < sample <= upper), taken from whichever tail keeps its precision."""
        lower = np.atleast_1d(np.asarray(lower, dtype=float))
        upper = np.atleast_1d(np.asarray(upper, dtype=float))
        under_lower = self.below(lower, symbol)
        low_tail = self.below(upper, symbol) - under_lower
        high_tail = self.above(lower, symbol) - self.above(upper, symbol)
        return np.clip(np.where(under_lower < 0.5, low_tail, high_tail), 0.0, 1.0)

    def eye_height(self, rate: float = ESTIMATE_RATE) -> float:
        """Lowest level of a 1 less the highest of a 0, each reached with probability rate (V)."""
        rate = _number("error rate", rate, positive=True, high=0.5)
        if self.sigma_v == 0:
            order = np.argsort(self.isi_v)
            cumulative = np.cumsum(self.probability[order])
            lowest = self.isi_v[order][np.searchsorted(cumulative, rate, side="right")]
            order = order[::-1]
            cumulative = np.cumsum(self.probability[order])
            highest = self.isi_v[order][np.searchsorted(cumulative, rate, side="right")]
            return float((self.main_v + lowest) - (-self.main_v + highest))
        reach = abs(self.main_v) + np.abs(self.isi_v).max() + 20 * self.sigma_v + abs(self.offset_v)
        one = _solve(lambda level: self.below(level, 1)[0] - rate, -reach, reach)
        zero = _solve(lambda level: rate - self.above(level, -1)[0], -reach, reach)
        return float(one - zero)


def _solve(function, low: float, high: float, steps: int = 100) -> float:
    """Root of an increasing function by bisection."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def isi_distribution(values, step_v: float) -> tuple[np.ndarray, np.ndarray]:
    """Values and probabilities of sum_k b_k c_k for independent b_k of -1 and +1.

    Each cursor is rounded to the grid step, and the distribution is built by exact
    convolution, one cursor at a time.
    """
    step_v = _number("grid step", step_v, positive=True)
    shifts = np.sort(np.rint(np.abs(np.asarray(values, dtype=float)) / step_v).astype(int))
    probability = np.ones(1)
    for shift in shifts[shifts > 0]:
        wider = np.zeros(probability.size + 2 * shift)
        wider[:probability.size] = probability
        wider[2 * shift:] += probability
        probability = 0.5 * wider
    span = (probability.size - 1) // 2
    keep = probability > 0
    return step_v * (np.flatnonzero(keep) - span), probability[keep]


def sample_distribution(pulses: PulseSet, code: int, tap: int, phase: float,
                        noise_input_v: float = 1e-3, offset_v: float = 0.0,
                        floor: float = CURSOR_FLOOR) -> SampleDistribution:
    """Summer sample at one phase with the tap cancelling h1 from correct past decisions.

    Cursors under floor times the main cursor go into the Gaussian with the noise.
    """
    tap = _code("tap", tap, CODE_TOP)
    k, values = cursor_matrix(pulses, code, [_number("phase", phase, low=0.0)])
    row = values[0]
    main = float(row[k == 0][0])
    rest = np.concatenate(([row[k == 1][0] - tap * pulses.tap_lsb_v], row[(k != 0) & (k != 1)]))
    large = np.abs(rest) > floor * abs(main)
    scale = max(abs(main), float(np.abs(rest).max()), 1e-9)
    isi, probability = isi_distribution(rest[large], scale / GRID_STEPS)
    sigma = math.sqrt(pulses.noise_sigma(code, noise_input_v) ** 2 + float(np.sum(rest[~large] ** 2)))
    return SampleDistribution(main, _number("offset", offset_v), isi, probability, sigma)


def jitter_weights(jitter_s: float, step_s: float, reach: float = 8.0) -> tuple[np.ndarray, np.ndarray]:
    """Sampling-instant offsets (s) and their probabilities for Gaussian jitter of jitter_s rms."""
    jitter_s = _number("jitter", jitter_s, low=0.0)
    step_s = _number("phase step", step_s, positive=True)
    if jitter_s == 0:
        return np.zeros(1), np.ones(1)
    count = int(math.ceil(reach * jitter_s / step_s))
    offsets = step_s * np.arange(-count, count + 1)
    weights = np.exp(-0.5 * (offsets / jitter_s) ** 2)
    return offsets, weights / weights.sum()


def error_map(pulses: PulseSet, code: int, tap: int, phases, thresholds_v=0.0,
              noise_input_v: float = 1e-3, jitter_s: float = 0.5e-12, offset_v: float = 0.0,
              band_v: float = 0.0) -> np.ndarray:
    """Estimated error rate at each phase (rows) and decision threshold (columns).

    Jitter moves the sampling instant, so the rate at a phase is the jitter-free rate averaged
    over the Gaussian of instants around it. phases must be evenly spaced when there is jitter.
    A sample within band_v of the threshold is an error.
    """
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    thresholds_v = np.atleast_1d(np.asarray(thresholds_v, dtype=float))

    def rates_at(instants):
        return np.array([sample_distribution(pulses, code, tap, instant, noise_input_v, offset_v)
                         .error_rate(thresholds_v, band_v) for instant in instants])

    if phases.size == 1:
        offsets, weights = jitter_weights(jitter_s, max(jitter_s / 8, 1e-15))
        return (weights @ rates_at(phases[0] + offsets))[np.newaxis, :]

    step = float(np.diff(phases).mean())
    if step <= 0 or not np.allclose(np.diff(phases), step, rtol=1e-6, atol=1e-18):
        raise ModelError("phases must rise evenly")
    offsets, weights = jitter_weights(jitter_s, step)
    reach = offsets.size // 2
    rates = rates_at(phases[0] + step * np.arange(-reach, phases.size + reach))
    return np.array([weights @ rates[index:index + offsets.size] for index in range(phases.size)])


def error_rate(pulses: PulseSet, code: int, tap: int, phase: float, threshold_v: float = 0.0,
               noise_input_v: float = 1e-3, jitter_s: float = 0.5e-12, offset_v: float = 0.0,
               band_v: float = 0.0) -> float:
    """Estimated bit error rate at one phase and decision threshold."""
    return float(error_map(pulses, code, tap, [phase], [threshold_v], noise_input_v, jitter_s, offset_v,
                           band_v)[0, 0])


def open_run(values: np.ndarray, axis: np.ndarray, start: int, limit: float,
             logarithmic: bool = False, strict: bool = False) -> tuple[float, float]:
    """Ends of the run of values under limit that holds index start, placed between grid points.

    A value equal to limit belongs to the run unless strict is set.
    """
    scale = (lambda x: np.log10(np.maximum(x, 1e-300))) if logarithmic else (lambda x: x)
    inside = values < limit if strict else values <= limit
    if not inside[start]:
        raise ModelError("the run does not hold its start")
    closed = np.flatnonzero(~inside)
    left_closed = closed[closed < start]
    right_closed = closed[closed > start]
    if not left_closed.size or not right_closed.size:
        raise ModelError("the eye stays open to the end of the scan, so its width is undecided")

    def crossing(outside, within):
        a, b = scale(values[outside]), scale(values[within])
        fraction = (a - scale(limit)) / (a - b)
        return axis[outside] + (axis[within] - axis[outside]) * fraction

    i, j = left_closed[-1], right_closed[0]
    return float(crossing(i, i + 1)), float(crossing(j, j - 1))


# The slicer's decision band

OFFSET_AFTER_TRIM = 12e-3


def decision_band(pulses: PulseSet, offset_v: float = OFFSET_AFTER_TRIM) -> float:
    """Half-width of the band around the threshold where a decision is not trusted (V).

    A slicer trimmed to within offset_v still needs the latch's sensitivity beyond its own
    level, so either symbol landing within offset + sensitivity of the threshold is an error.
    """
    return _number("offset after trim", offset_v, low=0.0) + pulses.sensitivity_v


def open_runs(rates: np.ndarray, limit: float) -> list[tuple[int, int]]:
    """First and last index of each run of rates at or under limit."""
    inside = np.concatenate(([False], rates <= limit, [False])).astype(int)
    steps = np.diff(inside)
    return list(zip(np.flatnonzero(steps == 1), np.flatnonzero(steps == -1) - 1))


def sampling_phase(pulses: PulseSet, code: int, tap: int, rate: float = ESTIMATE_RATE,
                   noise_input_v: float = 1e-3, jitter_s: float = 0.5e-12, band_v: float | None = None,
                   step_s: float = 0.5e-12) -> float:
    """Centre of the widest opening at rate within one UI of the response's peak (s from launch).

    Where no phase reaches rate, the phase of the lowest rate is returned, so that the timing
    margin there shows the closed eye instead of a phase picked from another setting.
    """
    rate = _number("error rate", rate, positive=True, high=0.5)
    band_v = decision_band(pulses) if band_v is None else _number("decision band", band_v, low=0.0)
    phases = phase_grid(pulses, code, step_s)
    rates = error_map(pulses, code, tap, phases, 0.0, noise_input_v, jitter_s, 0.0, band_v)[:, 0]
    runs = open_runs(rates, rate)
    if not runs:
        return float(phases[int(np.argmin(rates))])
    first, last = max(runs, key=lambda run: (run[1] - run[0], -run[0]))
    left, right = open_run(rates, phases, (first + last) // 2, rate, logarithmic=True)
    return 0.5 * (left + right)


@dataclass(frozen=True)
class TimingMargin:
    """Statistical eye around the sampling phase, less the latch window and duty-cycle error.

    The margin is twice the phase's distance to the nearer edge of the opening, so a phase off
    centre loses what it gives away on its short side. Where the rate at the phase is above
    target the eye counts as closed there and the margin is negative.
    """

    ctle: int
    tap: int
    rate: float
    noise_input_v: float
    jitter_s: float
    band_v: float
    centre_s: float
    centre_rate: float
    left_s: float
    right_s: float
    width_ui: float
    nearer_ui: float
    window_ui: float
    duty_cycle_ui: float
    margin_ui: float

    @property
    def closed(self) -> bool:
        return self.centre_rate > self.rate

    def describe(self) -> str:
        assumed = (f"an estimate at {self.rate:.0e} error rate assuming {self.noise_input_v * 1e3:g} mV rms "
                   f"input noise and {self.jitter_s * 1e12:g} ps rms clock jitter, with samples within "
                   f"{self.band_v * 1e3:.1f} mV of the threshold counted as errors")
        if self.closed:
            return (f"timing margin {self.margin_ui:.3f} UI, {assumed}: the eye is closed at the sampling phase "
                    f"{self.centre_s * 1e12:.2f} ps, where the estimated rate is {self.centre_rate:.1e}")
        return (f"timing margin {self.margin_ui:.3f} UI, {assumed}: the sampling phase {self.centre_s * 1e12:.2f} ps "
                f"lies {(self.centre_s - self.left_s) * 1e12:.1f} ps from the early edge and "
                f"{(self.right_s - self.centre_s) * 1e12:.1f} ps from the late one (eye width "
                f"{self.width_ui:.3f} UI), and twice the nearer side, {2 * self.nearer_ui:.3f} UI, less sampling "
                f"window {self.window_ui:.3f} UI and duty-cycle error {self.duty_cycle_ui:.3f} UI")


def timing_margin(pulses: PulseSet, code: int, tap: int, centre_s: float, rate: float = ESTIMATE_RATE,
                  noise_input_v: float = 1e-3, jitter_s: float = 0.5e-12, duty_cycle_s: float = 1e-12,
                  offset_v: float = 0.0, step_s: float = 0.5e-12, band_v: float | None = None) -> TimingMargin:
    """Timing margin in UI around the sampling phase centre_s, at an estimated error rate.

    The decision band is the offset after trim and the latch's sensitivity unless band_v is
    given, and offset_v shifts the samples themselves. The scan runs one UI either side of
    centre_s.
    """
    rate = _number("error rate", rate, positive=True, high=0.5)
    duty_cycle_s = _number("duty-cycle error", duty_cycle_s, low=0.0)
    band_v = decision_band(pulses) if band_v is None else _number("decision band", band_v, low=0.0)
    count = int(round(pulses.ui_s / _number("phase step", step_s, positive=True)))
    centre_s = _number("centre", centre_s, low=0.0)
    phases = centre_s + step_s * np.arange(-count, count + 1)
    if phases[0] < 0:
        raise ModelError("the scan reaches before launch; the centre is too early")
    rates = error_map(pulses, code, tap, phases, 0.0, noise_input_v, jitter_s, offset_v, band_v)[:, 0]
    centre_rate = float(rates[count])

    # Closed at the sampling phase
    if centre_rate > rate:
        left = right = centre_s
    else:
        left, right = open_run(rates, phases, count, rate, logarithmic=True)
    width = (right - left) / pulses.ui_s
    nearer = min(centre_s - left, right - centre_s) / pulses.ui_s
    duty = duty_cycle_s / pulses.ui_s
    return TimingMargin(code, tap, rate, noise_input_v, jitter_s, band_v, centre_s, centre_rate, left, right,
                        width, nearer, pulses.window_ui, duty, 2 * nearer - pulses.window_ui - duty)


# Vertical and horizontal budget

NOISE_SIGMAS = 7.0
JITTER_SIGMAS = 14.1
DUTY_CYCLE = 1e-12


@dataclass(frozen=True)
class Budget:
    """Peak-distortion budget at one setting, with the statistical timing margin beside it."""

    corner: str
    setting: Setting
    main_v: float
    offset_v: float
    sensitivity_v: float
    noise_v: float
    spare_v: float
    isi_ui: float
    jitter_ui: float
    vertical_ui: float
    window_ui: float
    duty_cycle_ui: float
    left_ui: float
    margin: TimingMargin


def worst_eye_width(pulses: PulseSet, setting: Setting, level_v: float, step_s: float) -> float:
    """Width (UI) of the phases around the setting's where the worst-case eye exceeds level_v."""
    count = int(round(pulses.ui_s / step_s))
    phases = setting.phase_s + step_s * np.arange(-count, count + 1)
    phases = phases[phases >= 0]
    eyes = peak_distortion_eyes(pulses, setting.ctle, setting.tap, phases)
    start = int(np.argmin(np.abs(phases - setting.phase_s)))
    if eyes[start] <= level_v:
        return 0.0
    left, right = open_run(-eyes, phases, start, -level_v, strict=True)
    return (right - left) / pulses.ui_s


def budget(pulses: PulseSet, ctle: int, tap: int, phase_s: float, offset_v: float = OFFSET_AFTER_TRIM,
           noise_input_v: float = 1e-3, jitter_s: float = 0.5e-12, duty_cycle_s: float = DUTY_CYCLE,
           step_s: float = 0.5e-12) -> Budget:
    """Vertical budget and UI split at the trained codes and sampling phase.

    Vertically the worst eye must hold twice the offset after trim, the latch's sensitivity and
    NOISE_SIGMAS of the summer noise. In time the peak-distortion eye gives the ISI, and the
    phases where it still holds that vertical budget give the width that the slicer and the
    noise cost. Random jitter is JITTER_SIGMAS rms, peak to peak at 1e-12.
    """
    ctle = _code("ctle", ctle, CTLE_CODES - 1)
    tap = _code("tap", tap, CODE_TOP)
    phase_s = _number("phase", phase_s, low=0.0)
    cursor = peak_distortion(pulses, ctle, tap, phase_s)
    setting = Setting(ctle, tap, phase_s, cursor.eye_v)
    noise = NOISE_SIGMAS * pulses.noise_sigma(ctle, noise_input_v)
    offset_v = _number("offset after trim", offset_v, low=0.0)
    needed = 2 * (offset_v + pulses.sensitivity_v + noise)

    open_width = worst_eye_width(pulses, setting, 0.0, step_s / 4)
    budget_width = worst_eye_width(pulses, setting, needed, step_s / 4)
    jitter = JITTER_SIGMAS * _number("jitter", jitter_s, low=0.0) / pulses.ui_s
    duty = _number("duty-cycle error", duty_cycle_s, low=0.0) / pulses.ui_s
    left = budget_width - jitter - pulses.window_ui - duty
    margin = timing_margin(pulses, ctle, tap, phase_s, noise_input_v=noise_input_v, jitter_s=jitter_s,
                           duty_cycle_s=duty_cycle_s, step_s=step_s, band_v=decision_band(pulses, offset_v))
    return Budget(pulses.corner, setting, cursor.main_v, offset_v, pulses.sensitivity_v, noise,
                  cursor.eye_v - needed, 1 - open_width, jitter, open_width - budget_width, pulses.window_ui,
                  duty, left, margin)


def format_budget(result: Budget, pulses: PulseSet) -> str:
    setting = result.setting
    ui_ps = pulses.ui_s * 1e12
    sigma = result.noise_v / NOISE_SIGMAS
    rows = [
        f"Vertical budget at corner {result.corner}: CTLE code {setting.ctle}, tap code {setting.tap}, "
        f"phase {setting.phase_s * 1e12:.2f} ps from launch (peak distortion, pulses from {pulses.generator})",
        f"  {'main cursor':<40}{result.main_v * 1e3:9.2f} mV",
        f"  {'worst eye':<40}{setting.eye_v * 1e3:9.2f} mV",
        f"  {'slicer offset after trim':<40}{-2 * result.offset_v * 1e3:9.2f} mV  (2 x {result.offset_v * 1e3:.2f})",
        f"  {'latch sensitivity':<40}{-2 * result.sensitivity_v * 1e3:9.2f} mV  (2 x {result.sensitivity_v * 1e3:.2f})",
        f"  {f'noise, {NOISE_SIGMAS:.1f} sigma':<40}{-2 * result.noise_v * 1e3:9.2f} mV  "
        f"(2 x {NOISE_SIGMAS:.1f} x {sigma * 1e3:.3f} mV rms at the summer for "
        f"{result.margin.noise_input_v * 1e3:g} mV rms at the input)",
        f"  {'spare':<40}{result.spare_v * 1e3:9.2f} mV",
        f"UI split ({ui_ps:g} ps)",
        f"  {'ISI (peak distortion)':<40}{result.isi_ui:9.3f} UI",
        f"  {f'random jitter, {JITTER_SIGMAS:g} x {result.margin.jitter_s * 1e12:g} ps':<40}{result.jitter_ui:9.3f} UI",
        f"  {'offset, sensitivity and noise':<40}{result.vertical_ui:9.3f} UI",
        f"  {'sampling window':<40}{result.window_ui:9.3f} UI",
        f"  {'duty-cycle error':<40}{result.duty_cycle_ui:9.3f} UI",
        f"  {'left':<40}{result.left_ui:9.3f} UI",
        result.margin.describe(),
        f"ctle_code = {setting.ctle}",
        f"tap_code = {setting.tap}",
        f"phase_ps = {setting.phase_s * 1e12:.2f}",
        f"eye_mv = {setting.eye_v * 1e3:.2f}",
        f"spare_mv = {result.spare_v * 1e3:.2f}",
        f"left_ui = {result.left_ui:.3f}",
        f"timing_margin_ui = {result.margin.margin_ui:.3f}",
        f"assumed_noise_uv = {result.margin.noise_input_v * 1e6:.0f}",
        f"assumed_jitter_ps = {result.margin.jitter_s * 1e12:g}",
    ]
    return "\n".join(rows)


# Trained setting of a model run

def save_setting(path, corner: str, ctle: int, tap: int, phase_s: float) -> None:
    table = {"corner": corner, "ctle": _code("ctle", ctle, CTLE_CODES - 1), "tap": _code("tap", tap, CODE_TOP),
             "phase_s": _number("phase", phase_s, low=0.0)}
    Path(path).write_text(json.dumps(table, indent=1) + "\n")


def load_setting(path, corner: str) -> tuple[int, int, float]:
    """CTLE code, tap code and sampling phase that a model run at corner left in path."""
    path = Path(path)
    table = _json_table(path, "trained setting")
    missing = [name for name in ("corner", "ctle", "tap", "phase_s") if name not in table]
    if missing:
        raise ModelError(f"{path}: no field {', '.join(missing)}")
    if table["corner"] != corner:
        raise ModelError(f"{path}: trained at corner {table['corner']!r}, the pulse set is {corner!r}")
    try:
        return (_code("ctle", table["ctle"], CTLE_CODES - 1), _code("tap", table["tap"], CODE_TOP),
                _number("phase_s", table["phase_s"], low=0.0))
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


# Monitor bathtub

@dataclass(frozen=True)
class Bathtub:
    """Estimated rate of monitor decisions that differ from the data, at each threshold code."""

    setting: Setting
    codes: np.ndarray
    threshold_v: np.ndarray
    rate: np.ndarray
    noise_input_v: float
    jitter_s: float


def monitor_bathtub(pulses: PulseSet, setting: Setting, noise_input_v: float = 1e-3,
                    jitter_s: float = 0.5e-12, data_offset_v: float = 0.0,
                    monitor_offset_v: float = 0.0, sensitivity_v: float | None = None) -> Bathtub:
    """Monitor against data over the 64 threshold codes, from the statistical model.

    Both slicers see the same summer sample, noise and jitter, so they differ where the sample
    lies between their two decision levels. Within the latch's sensitivity (the pulse set's,
    unless given) of either level each latch decides at random, as in the Link, so there
    they differ half the time.
    """
    codes = np.arange(CODE_TOP + 1)
    threshold = (codes - TRIM_ZERO) * pulses.threshold_lsb_v
    sensitivity = pulses.sensitivity_v if sensitivity_v is None else _number("sensitivity", sensitivity_v, low=0.0)
    data_level = -_number("data offset", data_offset_v) + np.zeros(codes.size)
    monitor_level = threshold - _number("monitor offset", monitor_offset_v)
    lower = np.minimum(data_level, monitor_level)
    upper = np.maximum(data_level, monitor_level)
    apart = upper - lower >= 2 * sensitivity
    offsets, weights = jitter_weights(jitter_s, max(jitter_s / 2, 1e-15))
    rate = np.zeros(codes.size)
    for offset, weight in zip(offsets, weights):
        distribution = sample_distribution(pulses, setting.ctle, setting.tap, setting.phase_s + offset,
                                           noise_input_v)
        for symbol in (1, -1):
            def inside(low, high):
                return distribution.between(low, high, symbol)

            separate = (0.5 * (inside(lower - sensitivity, lower + sensitivity)
                               + inside(upper - sensitivity, upper + sensitivity))
                        + inside(lower + sensitivity, np.maximum(upper - sensitivity, lower + sensitivity)))
            merged = 0.5 * inside(lower - sensitivity, upper + sensitivity)
            rate += weight * 0.5 * np.where(apart, separate, merged)
    return Bathtub(setting, codes, threshold, rate, noise_input_v, jitter_s)


def format_bathtub(result: Bathtub) -> str:
    setting = result.setting
    rows = [f"Monitor bathtub at CTLE code {setting.ctle}, tap code {setting.tap}, phase "
            f"{setting.phase_s * 1e12:.2f} ps: estimated rate of monitor decisions against data, "
            f"assuming {result.noise_input_v * 1e3:g} mV rms input noise and {result.jitter_s * 1e12:g} ps rms "
            f"clock jitter",
            f"{'code':>4} {'threshold_mv':>12} {'rate':>10}"]
    for code, threshold, rate in zip(result.codes, result.threshold_v, result.rate):
        shown = f"{rate:10.2e}" if rate >= 1e-30 else f"{'<1e-30':>10}"
        rows.append(f"{code:4d} {threshold * 1e3:12.1f} {shown}")
    return "\n".join(rows)


def plot_bathtub(result: Bathtub, path, corner: str) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.semilogy(result.threshold_v * 1e3, np.maximum(result.rate, 1e-30), marker=".", linewidth=0.8)
    axes.axhline(ESTIMATE_RATE, color="grey", linewidth=0.8)
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("monitor threshold at the summer (mV)")
    axes.set_ylabel("monitor against data (estimate)")
    axes.set_title(f"{corner}: {result.noise_input_v * 1e3:g} mV rms noise, {result.jitter_s * 1e12:g} ps rms jitter",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# Noise-free summer waveform and its eye

TAP_DELAY = 20e-12
TAP_SETTLE = 15e-12


def summer_waveform(pulses: PulseSet, bits, codes: Codes, phase: float, parity: int = 0,
                    start_s: float = 0.0, tap_delay_s: float = TAP_DELAY,
                    tap_settle_s: float = TAP_SETTLE) -> tuple[np.ndarray, np.ndarray]:
    """Summer of one half (parity 0 even, 1 odd) for bits launched at start_s + k UI (s, V).

    The first bit's level holds before the sequence, as the bench sender's does. The tap subtracts the other half's decision on its
    bit m, taken as sent, from tap_delay_s after bit m's sampling instant start_s + m UI + phase,
    in a linear ramp over tap_settle_s. Offsets, trims and the master latch's transparent half
    cycle are left out.
    """
    bits = measure.bit_vector("bits", bits)
    parity = _code("parity", parity, 1)
    phase = _number("phase", phase, low=0.0)
    start_s = _number("start", start_s, low=0.0)
    tap_delay_s = _number("tap delay", tap_delay_s, low=0.0)
    tap_settle_s = _number("tap settle time", tap_settle_s, low=0.0)
    ui, code = pulses.ui_s, codes.ctle
    stop = start_s + (bits.size + 2) * ui + phase
    t = np.arange(0.0, stop + pulses.dt_s / 2, pulses.dt_s)

    # Pulses of the bits and of the held first bit before them
    symbols = 2.0 * bits - 1.0
    v = np.zeros(t.size)
    for index, symbol in enumerate(symbols):
        since = t - start_s - index * ui
        inside = since >= 0
        v[inside] += symbol * pulses.at(code, since[inside])
    for index in range(1, int(math.ceil(pulses.duration(code) / ui)) + 1):
        since = t - start_s + index * ui
        inside = since >= 0
        v[inside] += symbols[0] * pulses.at(code, since[inside])

    # Tap from the other half's decisions
    if codes.tap_enable and codes.tap and not codes.cal_mode:
        weight = codes.tap * pulses.tap_lsb_v
        held = symbols[0]
        tap = np.full(t.size, held)
        for index in range(1 - parity, bits.size, 2):
            begin = start_s + index * ui + phase + tap_delay_s
            if tap_settle_s > 0:
                ramp = np.clip((t - begin) / tap_settle_s, 0.0, 1.0)
            else:
                ramp = (t >= begin).astype(float)
            tap += (symbols[index] - held) * ramp
            held = symbols[index]
        v -= weight * tap
    return t, v


def model_eye(pulses: PulseSet, bits, codes: Codes, phase: float, parity: int = 0, start_s: float = 0.0,
              settle_s: float = 0.0, tap_delay_s: float = TAP_DELAY,
              tap_settle_s: float = TAP_SETTLE) -> measure.Eye:
    """Eye of the model's summer on the half's own bits, as the lane measures the transistors'.

    Bit k is sampled at start_s + k UI + phase, and only bits whose instant lies a UI after
    settle_s and a UI before the waveform's end are counted.
    """
    bits = measure.bit_vector("bits", bits)
    t, v = summer_waveform(pulses, bits, codes, phase, parity, start_s, tap_delay_s, tap_settle_s)
    index = np.arange(bits.size)
    centres = start_s + index * pulses.ui_s + phase
    keep = (index % 2 == parity) & (centres - pulses.ui_s > settle_s) & (centres + pulses.ui_s < t[-1])
    try:
        return measure.eye(t, v, centres[keep], bits[keep], pulses.ui_s)
    except measure.MeasureError as error:
        raise ModelError(f"model eye: {error}") from None


def eye_errors(model: measure.Eye, transistors: measure.Eye) -> tuple[float, float]:
    """height_error_pct and width_error_pct of the model's eye against the transistors'."""
    if not transistors.height > 0 or not transistors.width_ui > 0:
        raise ModelError("the transistors' eye is closed, so the model has nothing to match")
    return (100 * (model.height - transistors.height) / transistors.height,
            100 * (model.width_ui - transistors.width_ui) / transistors.width_ui)


# Command line

def _setting_arguments(parser, searched: bool) -> None:
    when_absent = ", searched when absent" if searched else ""
    parser.add_argument("pulses", type=Path, help="pulse set (JSON)")
    parser.add_argument("--ctle", type=int, help=f"CTLE code{when_absent}")
    parser.add_argument("--tap", type=int, help=f"tap code{when_absent}")
    parser.add_argument("--phase", type=float, help=f"sampling phase in ps from launch{when_absent}")
    parser.add_argument("--noise-uv", type=float, default=1000.0, help="rms input noise (uV)")
    parser.add_argument("--jitter-ps", type=float, default=0.5, help="rms clock jitter (ps)")


def main(argv=None) -> int:
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python3 -m stirna.model", description="Stirna link model")
    commands = parser.add_subparsers(dest="command", required=True)
    budget_command = commands.add_parser("budget", help="vertical budget and UI split at the trained setting")
    _setting_arguments(budget_command, searched=False)
    budget_command.add_argument("--setting", type=Path,
                                help="trained codes and phase that the model bench left in its run folder (JSON)")
    budget_command.add_argument("--offset-mv", type=float, default=OFFSET_AFTER_TRIM * 1e3,
                                help="slicer offset after trim (mV)")
    budget_command.add_argument("--duty-cycle-ps", type=float, default=DUTY_CYCLE * 1e12,
                                help="duty-cycle error allowance (ps)")
    scan_command = commands.add_parser("scan", help="vertical bathtub of the monitor")
    _setting_arguments(scan_command, searched=True)
    scan_command.add_argument("--plot", type=Path, help="write the bathtub as a PNG")
    arguments = parser.parse_args(argv)

    try:
        pulses = PulseSet.load(arguments.pulses)
        noise = arguments.noise_uv * 1e-6
        jitter = arguments.jitter_ps * 1e-12
        phase = None if arguments.phase is None else arguments.phase * 1e-12
        if arguments.command == "budget":
            given = (arguments.ctle, arguments.tap, phase)
            if arguments.setting is not None:
                if any(value is not None for value in given):
                    raise ModelError("give either --setting or --ctle, --tap and --phase, not both")
                given = load_setting(arguments.setting, pulses.corner)
            elif any(value is None for value in given):
                raise ModelError("the budget needs the trained setting: --setting, or --ctle, --tap and --phase")
            result = budget(pulses, *given, arguments.offset_mv * 1e-3, noise, jitter,
                            arguments.duty_cycle_ps * 1e-12)
            print(format_budget(result, pulses))
        else:
            setting = best_setting(pulses, None if arguments.ctle is None else [arguments.ctle],
                                   None if arguments.tap is None else [arguments.tap],
                                   None if phase is None else [phase], 0.5e-12)
            result = monitor_bathtub(pulses, setting, noise, jitter)
            print(format_bathtub(result))
            if arguments.plot:
                plot_bathtub(result, arguments.plot, pulses.corner)
                print(f"plot: {arguments.plot}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
