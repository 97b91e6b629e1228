"""Bench sender: PRBS-7 or an isolated pulse behind 50 ohm a side, written as ngspice sources of time."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from stirna.prbs import PatternError, prbs7

# Launch (s, Vppd on a matched load, V, ohm)
UNIT_INTERVAL = 62.5e-12
SWING = 0.7
EDGE = 25e-12
COMMON_MODE = 0.95
COMMON_MODE_RANGE = (0.95, 1.45)
SOURCE_RESISTANCE = 50.0

# Common-mode tones (harmonic of 1/NOISE_PERIOD, relative amplitude, phase in degrees)
NOISE_PEAK_TO_PEAK = 0.25
NOISE_PERIOD = 16e-9
NOISE_TONES = ((1, 1.0, 0.0), (3, 0.6, 40.0), (7, 0.4, 110.0))

PATTERNS = ("prbs7", "pulse")

# A raised-cosine edge spends 0.4097 of its length between 20% and 80%
RAISED_COSINE_20_80 = (math.acos(-0.6) - math.acos(0.6)) / math.pi


class SenderError(ValueError):
    """A sender request that can't be met."""


def require_start(start):
    if isinstance(start, bool) or not isinstance(start, (int, float, np.floating, np.integer)) or not math.isfinite(start) or start < 0:
        raise SenderError(f"start must be a non-negative time, got {start!r}")


def require_positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value) or value <= 0:
        raise SenderError(f"{name} must be a positive number, got {value!r}")


def isolated_pulse(count, position=4):
    """`count` bits of 0 with a single 1 at index `position`."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise SenderError(f"bit count must be a positive integer, got {count!r}")
    if isinstance(position, bool) or not isinstance(position, (int, np.integer)) or not 0 <= position < count:
        raise SenderError(f"pulse position {position!r} is outside 0 to {count - 1}")
    bits = np.zeros(count, dtype=np.uint8)
    bits[position] = 1
    return bits


def pattern_bits(pattern, count, position=4):
    """Bits of a named pattern: 'prbs7' from the all-ones seed, or 'pulse' (see isolated_pulse)."""
    if pattern == "prbs7":
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
            raise SenderError(f"bit count must be a positive integer, got {count!r}")
        try:
            return prbs7(count)
        except PatternError as error:
            raise SenderError(str(error)) from None
    if pattern == "pulse":
        return isolated_pulse(count, position)
    raise SenderError(f"unknown pattern {pattern!r}, expected one of {', '.join(PATTERNS)}")


def checked_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise SenderError("bits must be a non-empty 1-D sequence of 0 and 1")
    return bits.astype(np.int8)


def edge_length(edge):
    """Full length (s) of a raised-cosine edge whose 20-80 time is `edge` (s)."""
    return edge / RAISED_COSINE_20_80


def raised_cosine_step(time, length):
    """Unit step rising as (1 - cos(pi t / length)) / 2 over -length/2 < t < length/2."""
    phase = np.clip(time / length + 0.5, 0.0, 1.0)
    return (1 - np.cos(np.pi * phase)) / 2


def data_wave(time, bits, ui=UNIT_INTERVAL, swing=SWING, edge=EDGE, start=0.0):
    """Differential voltage (V) the sender puts on a matched 100 ohm load: +swing/2 for 1, -swing/2 for 0.

    Bit k fills start + k*ui to start + (k+1)*ui (s), each edge is centred on
    a bit boundary, and the first bit's level holds from time 0.
    """
    bits = checked_bits(bits)
    require_positive("unit interval", ui)
    require_positive("swing", swing)
    require_positive("edge time", edge)
    require_start(start)
    level = swing * (bits - 0.5)
    steps = np.diff(level)
    boundaries = start + ui * np.arange(1, bits.size)
    time = np.asarray(time, dtype=float)
    wave = np.full(time.shape, level[0])
    for k in np.flatnonzero(steps):
        wave += steps[k] * raised_cosine_step(time - boundaries[k], edge_length(edge))
    return wave


def noise_amplitudes(peak_to_peak=NOISE_PEAK_TO_PEAK, tones=NOISE_TONES):
    """Tone amplitudes (V) whose sum spans peak_to_peak over one NOISE_PERIOD."""
    time = np.linspace(0, NOISE_PERIOD, 1 << 16, endpoint=False)
    relative = np.array([amplitude for _, amplitude, _ in tones])
    wave = common_mode_noise(time, relative, tones)
    return relative * peak_to_peak / np.ptp(wave)


def common_mode_noise(time, amplitudes=None, tones=NOISE_TONES):
    """Deterministic common-mode noise (V): sines at harmonics of 1/NOISE_PERIOD, phases in degrees."""
    if amplitudes is None:
        amplitudes = noise_amplitudes(NOISE_PEAK_TO_PEAK, tones)
    time = np.asarray(time, dtype=float)
    harmonic = np.array([h for h, _, _ in tones])
    phase = np.radians([p for _, _, p in tones])
    angle = 2 * np.pi * harmonic[:, None] * time[None, :] / NOISE_PERIOD + phase[:, None]
    return np.sum(np.asarray(amplitudes)[:, None] * np.sin(angle), axis=0)


def breakpoints(bits, ui=UNIT_INTERVAL, edge=EDGE, start=0.0, points_per_edge=12):
    """PWL times (s): every edge sampled at points_per_edge intervals, and a grid of about ui/4 for the noise."""
    bits = checked_bits(bits)
    require_positive("unit interval", ui)
    require_positive("edge time", edge)
    require_start(start)
    end = start + bits.size * ui
    length = edge_length(edge)
    edges = start + ui * (1 + np.flatnonzero(np.diff(bits)))
    samples = (edges[:, None] + length * np.linspace(-0.5, 0.5, points_per_edge + 1)[None, :]).ravel()
    grid = np.linspace(0, end, int(np.ceil(4 * end / ui)) + 1)
    time = np.union1d(grid, samples[(samples > 0) & (samples < end)])
    return time[np.concatenate([[True], np.diff(time) > 1e-16])]


def source_voltages(bits, ui=UNIT_INTERVAL, swing=SWING, edge=EDGE, common_mode=COMMON_MODE, noise=True, start=0.0):
    """Open-circuit voltages (V) of the two sources behind their 50 ohm, at the PWL times (s).

    Each source swings by swing/2 about its common mode, so a matched load
    sees swing peak-to-peak differential. The receiver draws no common-mode
    current, so the pads see the open-circuit common mode and its noise.
    Returns (time, positive, negative).
    """
    low, high = COMMON_MODE_RANGE
    if isinstance(common_mode, bool) or not isinstance(common_mode, (int, float, np.floating)) or not low - 1e-9 <= common_mode <= high + 1e-9:
        raise SenderError(f"common mode {common_mode!r} V is outside {low} to {high} V")
    time = breakpoints(bits, ui, edge, start)
    data = data_wave(time, bits, ui, swing, edge, start)
    middle = common_mode + (common_mode_noise(time) if noise else 0.0)
    return time, middle + data, middle - data


def launched_wave(bits, ui=UNIT_INTERVAL, swing=SWING, edge=EDGE, start=0.0):
    """Differential voltage (V) on a matched load at the PWL times (s), as (time, voltage)."""
    time = breakpoints(bits, ui, edge, start)
    return time, data_wave(time, bits, ui, swing, edge, start)


def pwl_lines(name, plus, minus, time, voltage, per_line=4):
    """A voltage source that follows (time, voltage) piecewise linearly, broken into continuation lines.

    We write a B source of pwl(time, ...) rather than a PWL V source. ngspice puts a breakpoint
    at every corner of a PWL V source and restarts with a tiny step after each, which at 4 to 5
    corners a UI kept the lane near 1 ps steps for no gain in accuracy.
    """
    pairs = [f"{t:.9g}, {v:.6g}" for t, v in zip(time, voltage)]

    # pwl() in a B source extrapolates past its last point, so the last level is held for a second
    pairs.append(f"{time[-1] + 1.0:.9g}, {voltage[-1]:.6g}")
    lines = [f"{name} {plus} {minus} V = pwl(time,"]
    lines += ["+ " + ", ".join(pairs[i:i + per_line]) + ("," if i + per_line < len(pairs) else "")
              for i in range(0, len(pairs), per_line)]
    lines.append("+ )")
    return lines


def write_sources(path, bits, nodes=("txp", "txn"), ui=UNIT_INTERVAL, swing=SWING, edge=EDGE,
                  common_mode=COMMON_MODE, noise=True, start=0.0, prefix="sender"):
    """Write both sides' sources and their 50 ohm series resistors for `.include`; returns the path."""
    time, positive, negative = source_voltages(bits, ui, swing, edge, common_mode, noise, start)
    lines = [
        f"* Generated by stirna/sender.py: {len(checked_bits(bits))} bits at {ui * 1e12:g} ps, "
        f"{swing * 1e3:g} mVppd into 50 ohm a side, {edge * 1e12:g} ps 20-80 raised-cosine edges, "
        f"common mode {common_mode:g} V" + (f" with {NOISE_PEAK_TO_PEAK * 1e3:g} mV p-p tones" if noise else ""),
    ]
    for side, node, voltage in (("p", nodes[0], positive), ("n", nodes[1], negative)):
        lines += pwl_lines(f"b{prefix}{side}", f"{prefix}{side}", "0", time, voltage)
        lines.append(f"r{prefix}{side} {prefix}{side} {node} {SOURCE_RESISTANCE:g}")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path
