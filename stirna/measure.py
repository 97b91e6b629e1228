"""Figures of the lane taken from ngspice waveforms and sweeps: eye, errors, noise, DAC steps, supply power and VCE."""

from __future__ import annotations

from collections.abc import Iterable, Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or bit stream that can't give a trustworthy figure."""


@dataclass(frozen=True)
class Eye:
    """Eye opening at the best sampling offset."""

    height: float
    width_ui: float
    offset_ui: float


def finite_vector(label: str, values) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{label} must be a non-empty 1-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{label} holds a non-finite value")
    return array


def bit_vector(label: str, values) -> np.ndarray:
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{label} must be a non-empty 1-D array, got shape {array.shape}")
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{label} holds values other than 0 and 1")
    return array.astype(np.uint8)


def read_wrdata(path: str | Path, names: Iterable[str], scale: str = "time") -> dict[str, np.ndarray]:
    """Columns of an ngspice wrdata file, keyed by the scale ('time' or 'frequency') and the requested names.

    The file must be written with `set wr_singlescale` and `set wr_vecnames`,
    so its first line names the columns, the scale first. Names match as ngspice
    writes them (`v(xrx.sump)`, `i(vcc)`), ignoring case. Time is in s.
    Where ngspice repeats a time point at a breakpoint, we keep the first row
    of the pair and drop the later one, because interpolation needs strictly
    increasing time. A decreasing time is an error.
    """
    if isinstance(names, str):
        names = (names,)
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no wrdata file {path}")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = [name.lower() for name in lines[0]]
    if header[0] != scale:
        raise MeasureError(f"{path}: first column is {lines[0][0]!r}, not {scale}")
    if header.count(scale) > 1:
        raise MeasureError(f"{path}: several time columns, write it with wr_singlescale set")

    # Column lookup
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name!r} among {' '.join(lines[0])}")
        columns[name] = header.index(name.lower())

    # Numeric table
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header without data")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}: data row {number} has {len(row)} fields, the header {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: non-numeric field ({error})") from None
    if not np.all(np.isfinite(table)):
        row = int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0]) + 2
        raise MeasureError(f"{path}: non-finite value in data row {row}")

    # Repeated time points
    time = table[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError(f"{path}: {scale} decreases after {time[:-1][step < 0][0]:g}")
    keep = np.concatenate(([True], step > 0))
    table = table[keep]

    result = {scale: table[:, 0]}
    for name, index in columns.items():
        result[name] = table[:, index]
    return result


def sample(t, v, times) -> np.ndarray:
    """Waveform v(t) at the given times, by linear interpolation (same units as v)."""
    t = finite_vector("time", t)
    v = finite_vector("waveform", v)
    times = np.asarray(times, dtype=float)
    if t.shape != v.shape:
        raise MeasureError(f"time has {t.size} points, waveform {v.size}")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    if not np.all(np.isfinite(times)):
        raise MeasureError("a sampling time is not finite")
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise MeasureError(f"a sampling time lies outside the waveform's {t[0]:g} to {t[-1]:g} s")
    return np.interp(times, t, v)


def eye(t, v, centres, bits, ui: float, steps: int = 65) -> Eye:
    """Eye of v(t) around the bit centres (s), over one UI (s) of sampling offsets.

    At each offset the opening is the lowest sample of the ones less the highest
    sample of the zeros. The height is the largest opening, in the units of v.
    The width counts the open offsets around the best one, with both ends placed
    where the opening crosses zero between grid points.
    """
    centres = finite_vector("bit centres", centres)
    bits = bit_vector("bits", bits)
    if centres.size != bits.size:
        raise MeasureError(f"{centres.size} bit centres for {bits.size} bits")
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise MeasureError("the eye needs both ones and zeros")
    if not ui > 0:
        raise MeasureError(f"unit interval {ui} s must be positive")
    if steps < 2:
        raise MeasureError(f"{steps} offsets can't span the unit interval")

    offsets = np.linspace(-ui / 2, ui / 2, steps)
    samples = sample(t, v, centres[np.newaxis, :] + offsets[:, np.newaxis])
    opening = samples[:, bits == 1].min(axis=1) - samples[:, bits == 0].max(axis=1)

    best = int(np.argmax(opening))
    height = float(opening[best])
    if height <= 0:
        return Eye(height=height, width_ui=0.0, offset_ui=float(offsets[best] / ui))

    # Open run and its crossings
    closed = np.flatnonzero(opening <= 0)
    left_closed = closed[closed < best]
    right_closed = closed[closed > best]
    left = offsets[0]
    right = offsets[-1]
    if left_closed.size:
        i = left_closed[-1]
        left = offsets[i] + (offsets[i + 1] - offsets[i]) * opening[i] / (opening[i] - opening[i + 1])
    if right_closed.size:
        i = right_closed[0]
        right = offsets[i] - (offsets[i] - offsets[i - 1]) * opening[i] / (opening[i] - opening[i - 1])
    return Eye(height=height, width_ui=float((right - left) / ui), offset_ui=float(offsets[best] / ui))


def sampling_margin(clock_edges, data_edges) -> tuple[float, float]:
    """Smallest setup-side and hold-side distance (s) between sampling edges and data transitions.

    Setup side: from a data transition to the next clock edge. Hold side: from a clock edge to
    the next data transition. Only clock edges with a transition on both sides count.
    """
    clock_edges = np.sort(finite_vector("clock edges", clock_edges))
    data_edges = np.sort(finite_vector("data transitions", data_edges))
    inside = (clock_edges > data_edges[0]) & (clock_edges < data_edges[-1])
    if not np.any(inside):
        raise MeasureError("no clock edge lies between two data transitions")
    clock_edges = clock_edges[inside]
    after = np.searchsorted(data_edges, clock_edges, side="right")
    setup = clock_edges - data_edges[after - 1]
    hold = data_edges[after] - clock_edges
    return float(setup.min()), float(hold.min())


def duty_error(t, v, start: float, stop: float) -> float:
    """High time less half the period (s), averaged over the whole periods of v(t) within start to stop.

    A period runs from one rising zero crossing to the next, and the crossings are placed by
    linear interpolation.
    """
    t = finite_vector("time", t)
    v = finite_vector("waveform", v)
    if t.shape != v.shape:
        raise MeasureError(f"time has {t.size} points, waveform {v.size}")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    if not (start < stop and start >= t[0] and stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s is empty or reaches outside {t[0]:g} to {t[-1]:g} s")
    change = np.flatnonzero((v[:-1] < 0) != (v[1:] < 0))
    times = t[change] - v[change] * (t[change + 1] - t[change]) / (v[change + 1] - v[change])
    rising = v[change + 1] >= 0
    inside = (times >= start) & (times <= stop)
    times, rising = times[inside], rising[inside]
    rises = times[rising]
    errors = []
    for first, second in zip(rises[:-1], rises[1:]):
        falls = times[~rising & (times > first) & (times < second)]
        if falls.size != 1:
            raise MeasureError(f"{falls.size} falling crossings between rising ones at {first:g} and {second:g} s")
        errors.append(falls[0] - first - (second - first) / 2)
    if len(errors) < 2:
        raise MeasureError(f"fewer than two whole periods between {start:g} and {stop:g} s")
    return float(np.mean(errors))


def count_errors(received, expected) -> int:
    """Number of bits where the received stream differs from the expected one."""
    received = bit_vector("received bits", received)
    expected = bit_vector("expected bits", expected)
    if received.size != expected.size:
        raise MeasureError(f"{received.size} received bits against {expected.size} expected")
    return int(np.count_nonzero(received != expected))


def align(received, reference, shifts) -> tuple[int, int]:
    """Shift of a periodic reference that best matches the received bits, and its errors.

    Received bit k is compared with reference[(k + shift) % len(reference)].
    Among equal error counts the smallest shift wins.
    """
    received = bit_vector("received bits", received)
    reference = bit_vector("reference bits", reference)
    shifts = np.asarray(shifts)
    if shifts.ndim != 1 or shifts.size == 0:
        raise MeasureError("no candidate shifts")
    if not np.issubdtype(shifts.dtype, np.integer):
        raise MeasureError("shifts must be integers")

    index = (np.arange(received.size)[np.newaxis, :] + shifts[:, np.newaxis]) % reference.size
    errors = np.count_nonzero(reference[index] != received[np.newaxis, :], axis=1)
    fewest = errors.min()
    return int(shifts[errors == fewest].min()), int(fewest)


def supply_power(t, current, volts, start: float, stop: float) -> float:
    """Mean power in W that a supply delivers over [start, stop] (s).

    `current` is ngspice's i(Vsource) in A, which is negative while the source
    delivers, so the power is -volts * current. `volts` is the supply voltage
    in V, a constant or one value per time point.
    """
    t = finite_vector("time", t)
    current = finite_vector("supply current", current)
    volts = np.asarray(volts, dtype=float)
    if current.shape != t.shape:
        raise MeasureError(f"time has {t.size} points, supply current {current.size}")
    if volts.ndim and volts.shape != t.shape:
        raise MeasureError(f"time has {t.size} points, supply voltage {volts.size}")
    if not np.all(np.isfinite(volts)):
        raise MeasureError("supply voltage holds a non-finite value")
    if not stop > start:
        raise MeasureError(f"power window {start:g} to {stop:g} s is empty or reversed")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"power window {start:g} to {stop:g} s reaches outside the data ({t[0]:g} to {t[-1]:g} s)"
        )

    power = -volts * current
    inside = (t > start) & (t < stop)
    window = np.concatenate(([start], t[inside], [stop]))
    delivered = np.concatenate((sample(t, power, [start]), power[inside], sample(t, power, [stop])))
    energy = np.sum(np.diff(window) * (delivered[1:] + delivered[:-1]) / 2)
    return float(energy / (stop - start))


def energy_pj_per_bit(powers_w: Mapping[str, float], bit_rate: float) -> float:
    """Energy per bit in pJ from the supplies' powers (W) and the bit rate (bit/s)."""
    if not powers_w:
        raise MeasureError("no supply powers")
    for name, power in powers_w.items():
        if not (np.isfinite(power) and power > 0):
            raise MeasureError(f"supply {name} power {power} W is not positive")
    if not (np.isfinite(bit_rate) and bit_rate > 0):
        raise MeasureError(f"bit rate {bit_rate} bit/s is not positive")
    return float(sum(powers_w.values()) / bit_rate * 1e12)


def vce_control(device: str, collector: str, emitter: str, settle: float,
                current: float = 10e-6) -> list[str]:
    """ngspice control lines that echo a transistor's VCE over the run.

    The line reads 'vce NAME HIGHEST LOWEST SHARE': the highest VCE over the whole run, the
    lowest at the time points after settle where the emitter current is over `current` either
    way, and the share of the run's time points that count. LOWEST is 9 V where none counts.

    The emitter current is taken instead of the collector's because a device with its base tied
    to its emitter (dfe_half's neutralizing pair) carries more than 10 uA of displacement current
    through its base-collector capacitance at its collector, with no junction current.
    """
    def node(name):
        return f"v({name})" if name != "0" else "0"

    return [f"let vce = {node(collector)} - {node(emitter)}",
            f"let on = (abs({current_probe(device)}) gt {current:.3e}) and (time gt {settle:.4e})",
            "let most = vecmax(vce)", "let least = vecmin(vce * on + 9 * (1 - on))", "let share = mean(on)",
            f'echo "vce {device} $&most $&least $&share"']


def current_probe(device: str) -> str:
    """Emitter current of an npn13G2 instance, as ngspice names it (into the emitter, so
    negative in forward operation)."""
    return f"@q.{device}.qnpn13g2[ie]"


def conducting_vce(found: Mapping[str, tuple[float, float, float]]) -> tuple[str, float, str, float]:
    """Highest VCE of any transistor, and lowest VCE of any while it conducts.

    found holds (highest, lowest while conducting, share of counted points) by device, as the
    lines of vce_control give them. Returns the device and value of each.
    """
    if not found:
        raise MeasureError("no collector-emitter voltages")
    for name, values in found.items():
        if len(values) != 3 or not all(np.isfinite(value) for value in values):
            raise MeasureError(f"VCE of {name}: {values!r} is not three numbers")
        if not 0 <= values[2] <= 1:
            raise MeasureError(f"VCE of {name}: share {values[2]} is outside 0 to 1")
    highest = max(found, key=lambda device: found[device][0])
    conducting = {name: values for name, values in found.items() if values[2] > 0}
    if not conducting:
        raise MeasureError("no transistor conducts in the settled run")
    lowest = min(conducting, key=lambda device: conducting[device][1])
    return highest, found[highest][0], lowest, conducting[lowest][1]


# Noise over the front end's band

def rising_sweep(frequency, values, label: str) -> tuple[np.ndarray, np.ndarray]:
    frequency = finite_vector("frequency", frequency)
    values = np.abs(finite_vector(label, values))
    if frequency.size != values.size:
        raise MeasureError(f"{frequency.size} frequencies for {values.size} values of the {label}")
    if frequency[0] < 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise from zero or above")
    return frequency, values


HALF_POWER_DB = 10 * np.log10(2)


def band_edge(frequency, gain, drop_db: float = HALF_POWER_DB) -> float:
    """Frequency (Hz) above the gain's peak where it has first fallen drop_db (3 dB) below the peak.

    The crossing is placed by linear interpolation between the sweep's points.
    """
    frequency, gain = rising_sweep(frequency, gain, "gain")
    if not drop_db > 0:
        raise MeasureError(f"a band edge {drop_db} dB down must be below the peak")
    peak = int(np.argmax(gain))
    if not gain[peak] > 0:
        raise MeasureError("the gain is zero over the whole sweep")
    level = gain[peak] * 10 ** (-drop_db / 20)
    below = np.flatnonzero(gain[peak:] <= level)
    if not below.size:
        raise MeasureError(f"the gain stays within {drop_db:g} dB of its peak up to the sweep's end "
                           f"at {frequency[-1]:g} Hz")
    i = peak + int(below[0])
    return float(frequency[i - 1] + (frequency[i] - frequency[i - 1]) * (gain[i - 1] - level) / (gain[i - 1] - gain[i]))


def band_rms(frequency, density, band_hz: float) -> float:
    """rms over 0 to band_hz of a spectral density given at each frequency (units of density times sqrt(Hz)).

    The density is taken as flat below the sweep's first point, and its square is integrated by
    trapezoids.
    """
    frequency, density = rising_sweep(frequency, density, "density")
    if not (np.isfinite(band_hz) and band_hz > 0):
        raise MeasureError(f"noise band {band_hz} Hz is not positive")
    if frequency[-1] < band_hz * (1 - 1e-9):
        raise MeasureError(f"the sweep ends at {frequency[-1]:g} Hz, short of the {band_hz:g} Hz band")
    inside = frequency < band_hz
    f = np.concatenate(([0.0], frequency[inside], [band_hz]))
    d = np.concatenate(([density[0]], density[inside], np.interp([band_hz], frequency, density)))
    return float(np.sqrt(np.sum(np.diff(f) * (d[1:] ** 2 + d[:-1] ** 2) / 2)))


def noise_gain(frequency, gain, band_hz: float) -> float:
    """rms of the gain over 0 to band_hz: the output's rms noise per rms of white input noise over that band."""
    return band_rms(frequency, gain, band_hz) / float(np.sqrt(band_hz))


def input_noise(frequency, output_density, gain, band_hz: float) -> float:
    """White noise (V rms) over 0 to band_hz at the input that gives the output as much noise as its own.

    output_density is the output's own noise (V/sqrt(Hz)) and gain the transfer from the input,
    both at the same frequencies.
    """
    gain_rms = noise_gain(frequency, gain, band_hz)
    if not gain_rms > 0:
        raise MeasureError("the gain is zero over the noise band")
    return band_rms(frequency, output_density, band_hz) / gain_rms


# DAC steps at the summer

@dataclass(frozen=True)
class Steps:
    """Summer step (V differential) per code of the tap, trim and threshold DACs."""

    tap_lsb: float
    trim_lsb: float
    threshold_lsb: float


TAP_TOP = 63
TRIM_MIDDLE = 32


def code_steps(zero: float, tap: float, trim: float, threshold: float) -> Steps:
    """Step per code from the summer (V, sum_p - sum_n) at four settings.

    zero is the summer with the tap at code 0 and the trim and threshold at their middle code 32.
    Each other figure is the summer with that one DAC at code 63. The odd half holds a 1, so a
    larger tap lowers the summer. A higher trim code raises it (calibration clears a trim bit
    when the summer sits above zero), and a higher threshold code lowers it.
    """
    for label, value in (("zero", zero), ("tap", tap), ("trim", trim), ("threshold", threshold)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not np.isfinite(value):
            raise MeasureError(f"summer at the {label} setting is not a number: {value!r}")
    steps = Steps(tap_lsb=(zero - tap) / TAP_TOP, trim_lsb=(trim - zero) / (TAP_TOP - TRIM_MIDDLE),
                  threshold_lsb=(zero - threshold) / (TAP_TOP - TRIM_MIDDLE))
    for label, value in (("tap", steps.tap_lsb), ("trim", steps.trim_lsb), ("threshold", steps.threshold_lsb)):
        if not value > 0:
            raise MeasureError(f"the {label} DAC moves the summer by {value * 1e3:+.4f} mV a code, "
                               "the wrong way or not at all")
    return steps
