#!/usr/bin/env python3
"""Synthetic pulse set for the model's tests: an analytic lossy line and a CTLE-like shelf.

python3 tests/cases/make_pulses.py [PATH] writes tests/cases/pulses_synthetic.json, or PATH.
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from stirna.model import PulseSet  # noqa: E402

UI = 62.5e-12
DT = UI / 16
GRID_UI = 1024
SHORT_UI = 64
LONG_UI = 320
LONG_CODE = 8
NOISE_BAND = 20e9

# Sender (V per symbol on a matched load, 20-80 edge)
AMPLITUDE = 0.35
EDGE = 25e-12

# Line: loss in dB at 8 GHz from a skin term in sqrt(jf) and a dielectric-like term in (jf)^0.9
SKIN_DB = 10.0
DIELECTRIC_DB = 6.0
DIELECTRIC_ORDER = 0.9

# Level shift: R-C doublet whose high-frequency gain is 2.4% under its DC gain
DOUBLET_TAU = 3e-9
DOUBLET_RATIO = 0.976

# CTLE shelf: zero at PEAK_POLE over the boost, a second pole for the bandwidth
HIGH_GAIN = 1.6
PEAK_POLE = 4e9
BANDWIDTH_POLE = 20e9
BOOST_DB = (2.0, 20.0)


def launch(t: np.ndarray) -> np.ndarray:
    """Half the difference of a lone 1 and all zeros: one UI with raised-cosine edges (V)."""
    length = EDGE / 0.4097

    def step(x):
        return np.where(x <= 0, 0.0, np.where(x >= length, 1.0, 0.5 - 0.5 * np.cos(np.pi * x / length)))

    return AMPLITUDE * (step(t) - step(t - UI))


def line(f: np.ndarray) -> np.ndarray:
    x = f / 8e9
    neper = np.log(10) / 20
    skin = np.exp(-SKIN_DB * neper / np.cos(np.pi / 4) * np.sqrt(1j * x))
    dielectric = np.exp(-DIELECTRIC_DB * neper / np.cos(DIELECTRIC_ORDER * np.pi / 2) * (1j * x) ** DIELECTRIC_ORDER)
    return skin * dielectric * np.exp(-2j * np.pi * f * UI)


def doublet(f: np.ndarray) -> np.ndarray:
    s = 2j * np.pi * f
    return (1 + s * DOUBLET_TAU * DOUBLET_RATIO) / (1 + s * DOUBLET_TAU)


def shelf(f: np.ndarray, code: int) -> np.ndarray:
    """CTLE with its boost at 8 GHz over DC rising evenly in dB from code 0 to 15."""
    boost = BOOST_DB[0] + (BOOST_DB[1] - BOOST_DB[0]) * code / 15

    def response(zero, at):
        return HIGH_GAIN * (1j * at + zero) / (1j * at + PEAK_POLE) / (1 + 1j * at / BANDWIDTH_POLE)

    # Zero found by bisection on the boost, which falls as the zero rises
    low, high = 1e6, PEAK_POLE
    for _ in range(80):
        zero = np.sqrt(low * high)
        gain = 20 * np.log10(abs(response(zero, 8e9)) / abs(response(zero, 0.0)))
        low, high = (zero, high) if gain > boost else (low, zero)
    return response(zero, f)


def main(path: Path = Path(__file__).with_name("pulses_synthetic.json")) -> None:
    count = 16 * GRID_UI
    t = np.arange(count) * DT
    f = np.fft.rfftfreq(count, DT)
    sent = np.fft.rfft(launch(t))

    responses = {}
    noise = {}
    for code in range(16):
        frontend = doublet(f) * shelf(f, code)
        responses[code] = np.fft.irfft(sent * line(f) * frontend, count)
        inside = f <= NOISE_BAND
        noise[code] = 1e-3 * float(np.sqrt(np.mean(np.abs(frontend[inside]) ** 2)))

    pulses = PulseSet(
        generator="tests/cases/make_pulses.py",
        corner="synthetic",
        ui_s=UI,
        dt_s=DT,
        codes={code: np.round(h[:16 * SHORT_UI], 9) for code, h in responses.items()},
        long_code=LONG_CODE,
        long=np.round(responses[LONG_CODE][:16 * LONG_UI], 9),
        tap_lsb_v=1.0e-3,
        trim_lsb_v=1.0e-3,
        threshold_lsb_v=5.0e-3,
        summer_noise_v=noise,
        noise_band_hz=NOISE_BAND,
        sensitivity_v=5.0e-3,
        window_ui=0.08,
    )
    pulses.save(path)


if __name__ == "__main__":
    main(*map(Path, sys.argv[1:2]))
