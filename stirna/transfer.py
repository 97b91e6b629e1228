"""Pulse responses of the linear path from the sender to the summer, taken from its AC transfer."""

from __future__ import annotations

import numpy as np

from stirna import sender
from stirna.measure import MeasureError, finite_vector

# Share of the output spectrum's peak that may remain over the top tenth of the sweep, above which
# the transfer is taken as zero. The top tenth rather than the last point, because the spectrum of
# a one-UI bit has nulls at every multiple of the bit rate.
SPECTRUM_FLOOR = 1e-3


def uniform_transfer(frequency, real, imaginary, step_hz: float, count: int) -> np.ndarray:
    """Complex transfer at k * step_hz for k = 0 .. count - 1, from a sweep at any frequencies.

    The real and imaginary parts are interpolated linearly, so the sweep must be fine enough for
    the path's delay (20 MHz turns 150 ps by about a degree). The first point's value holds down
    to DC, and above the last point the transfer is zero.
    """
    frequency = finite_vector("frequency", frequency)
    real = finite_vector("real part", real)
    imaginary = finite_vector("imaginary part", imaginary)
    if not frequency.size == real.size == imaginary.size:
        raise MeasureError(f"{frequency.size} frequencies for {real.size} real and {imaginary.size} imaginary parts")
    if frequency[0] < 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise from zero or above")
    if not (np.isfinite(step_hz) and step_hz > 0) or count < 2:
        raise MeasureError(f"no uniform grid of {count} points {step_hz} Hz apart")
    grid = step_hz * np.arange(count)
    inside = grid <= frequency[-1]
    found = np.zeros(count, dtype=complex)
    found[inside] = np.interp(grid[inside], frequency, real) + 1j * np.interp(grid[inside], frequency, imaginary)
    return found


def lone_pulse(frequency, real, imaginary, ui: float, dt: float, length_ui: int, launch_ui: int = 4,
               period_ui: int = 4096, swing: float = sender.SWING, edge: float = sender.EDGE) -> np.ndarray:
    """h(t) of a lone 1 every dt from its launch for length_ui (V).

    The transfer is from the sender's open-circuit differential voltage to the output. As in the
    pulse transients, h is half the output's change from its all-zeros level, and the bit fills
    launch to launch + ui with the sender's raised-cosine edges centred on its boundaries.

    The lone 1 repeats every period_ui, so a tail longer than the period would fold back onto the
    response. What folds back of a slow tail is nearly constant, and we take it off with the
    all-zeros level, read over the UIs before launch less one.
    """
    per_ui = ui / dt
    if not (np.isfinite(per_ui) and per_ui >= 4 and abs(per_ui - round(per_ui)) < 1e-9):
        raise MeasureError(f"dt {dt:g} s must divide the UI {ui:g} s into four or more steps")
    per_ui = int(round(per_ui))
    if launch_ui < 2 or length_ui < 1:
        raise MeasureError(f"a lone 1 at bit {launch_ui} for {length_ui} UI leaves no all-zeros level before it")
    if 2 * (launch_ui + length_ui) > period_ui:
        raise MeasureError(f"{length_ui} UI from bit {launch_ui} need a period of twice that, not {period_ui} UI")
    count = period_ui * per_ui
    t = dt * np.arange(count)
    bits = sender.isolated_pulse(period_ui, launch_ui)
    change = sender.data_wave(t, bits, ui, swing, edge) + swing / 2
    spectrum = np.fft.rfft(change)
    step_hz = 1 / (count * dt)
    output = uniform_transfer(frequency, real, imaginary, step_hz, spectrum.size) * spectrum

    # The sweep must reach past the output spectrum
    grid = step_hz * np.arange(spectrum.size)
    top = float(np.asarray(frequency, dtype=float)[-1])
    peak = np.max(np.abs(output))
    if not peak > 0:
        raise MeasureError("the transfer passes nothing of the pulse")
    highest = np.max(np.abs(output[(grid >= 0.9 * top) & (grid <= top)]), initial=0.0)
    if highest > SPECTRUM_FLOOR * peak:
        raise MeasureError(f"the sweep stops at {top:.4g} Hz, where the output spectrum is still "
                           f"{highest / peak:.2g} of its peak")

    response = np.fft.irfft(output, count)
    level = float(np.mean(response[:(launch_ui - 1) * per_ui]))
    start = launch_ui * per_ui
    return response[start:start + length_ui * per_ui] - level
