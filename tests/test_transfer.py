import numpy as np
import pytest

from stirna import sender
from stirna.measure import MeasureError
from stirna.model import ModelError, PulseSet
from stirna.transfer import lone_pulse, uniform_transfer

UI = 62.5e-12
DT = UI / 16
SWEEP = np.concatenate((np.logspace(4, 8, 161)[:-1], np.linspace(1e8, 64e9, 3200)))


def low_pass(frequency, corner=2e9, delay=200e-12, gain=0.5):
    return gain / (1 + 1j * frequency / corner) * np.exp(-2j * np.pi * frequency * delay)


def pulse(transfer, length=60, **options):
    return lone_pulse(SWEEP, transfer.real, transfer.imag, UI, DT, length, **options)


def time_domain(corner, delay, gain, length=60, launch=4):
    """The same low-pass driven by the sender's lone 1, stepped in time at a twentieth of DT."""
    fine = DT / 20
    t = np.arange(0, (launch + length + 8) * UI, fine)
    change = sender.data_wave(t, sender.isolated_pulse(launch + length + 8, launch), UI) + sender.SWING / 2
    decay = np.exp(-2 * np.pi * corner * fine)
    output = np.zeros_like(change)
    for i in range(1, t.size):
        output[i] = decay * output[i - 1] + (1 - decay) * gain * (change[i] + change[i - 1]) / 2
    return np.interp(launch * UI + DT * np.arange(length * 16) - delay, t, output)


def test_a_flat_transfer_passes_the_sender_bit():
    h = pulse(np.full(SWEEP.size, 0.5) + 0j, period_ui=256)
    assert h[8] == pytest.approx(0.5 * sender.SWING, abs=1e-3)
    assert np.max(np.abs(h[40:])) < 1e-3
    assert h.size == 60 * 16


def test_a_low_pass_matches_the_time_domain():
    h = pulse(low_pass(SWEEP))
    reference = time_domain(2e9, 200e-12, 0.5)
    assert np.max(np.abs(h - reference)) < 3e-4 * np.max(reference)
    assert np.argmax(h) == np.argmax(reference)


def test_the_delay_comes_after_launch():
    h = pulse(low_pass(SWEEP, corner=20e9, delay=3 * UI))
    assert np.argmax(h) / 16 == pytest.approx(3.5, abs=0.2)
    early = pulse(np.conj(low_pass(SWEEP, corner=20e9, delay=3 * UI)))
    assert np.max(early) < 0.1 * np.max(h)


def test_a_slow_tail_sums_to_the_step():
    slow = 30e-9
    transfer = 0.5 * (0.8 + 0.2 / (1 + 2j * np.pi * SWEEP * slow)) / (1 + 1j * SWEEP / 10e9)
    h = pulse(transfer, length=300)
    centre = 8
    reached = np.sum(h[centre::16])
    expected = 0.5 * sender.SWING * (0.8 + 0.2 * (1 - np.exp(-300 * UI / slow)))
    assert reached == pytest.approx(expected, rel=5e-3)
    assert h[centre + 16 * 200] == pytest.approx(0.5 * sender.SWING * 0.2 * UI / slow * np.exp(-200 * UI / slow),
                                                 rel=0.05)


def test_a_sweep_that_ends_on_a_null_of_the_bit_fails():
    frequency = np.linspace(0, 16e9, 801)
    with pytest.raises(MeasureError, match="still"):
        lone_pulse(frequency, np.full(frequency.size, 0.5), np.zeros(frequency.size), UI, DT, 60)


def test_uniform_transfer_holds_the_first_point_and_ends_at_the_last():
    found = uniform_transfer([1e6, 2e6], [1.0, 3.0], [0.0, -1.0], 0.5e6, 6)
    assert found.tolist() == [1, 1, 1, 2 - 0.5j, 3 - 1j, 0]


@pytest.mark.parametrize("change", ["short sweep", "nan", "falling", "coarse dt", "long response", "early bit"])
def test_a_sweep_or_request_that_cannot_give_a_pulse_fails(change):
    frequency, transfer = SWEEP, low_pass(SWEEP)
    options = {}
    length = 60
    if change == "short sweep":
        frequency, transfer = SWEEP[SWEEP < 10e9], transfer[SWEEP < 10e9]
    elif change == "nan":
        transfer = transfer.copy()
        transfer[100] = np.nan
    elif change == "falling":
        frequency, transfer = frequency[::-1], transfer[::-1]
    elif change == "coarse dt":
        options["dt"] = UI / 2.5
    elif change == "long response":
        length = 3000
    elif change == "early bit":
        options["launch_ui"] = 1
    with pytest.raises(MeasureError):
        lone_pulse(frequency, transfer.real, transfer.imag, UI, options.pop("dt", DT), length, **options)


# Noise band in the pulse set

def pulse_set(bands):
    return PulseSet(generator="tests/test_transfer.py", corner="tt", ui_s=UI, dt_s=DT,
                    codes={code: np.zeros(60 * 16) for code in range(16)}, long_code=8, long=np.zeros(300 * 16),
                    tap_lsb_v=1e-3, trim_lsb_v=1e-3, threshold_lsb_v=5e-3,
                    summer_noise_v={code: 1e-3 for code in range(16)}, noise_band_hz=bands,
                    sensitivity_v=5e-3, window_ui=0.08)


def test_pulse_set_keeps_a_band_for_each_code(tmp_path):
    bands = {code: 20e9 + code * 1e9 for code in range(16)}
    pulse_set(bands).save(tmp_path / "pulses.json")
    assert PulseSet.load(tmp_path / "pulses.json").noise_band_hz == bands
    assert pulse_set(16e9).noise_band_hz == {code: 16e9 for code in range(16)}


@pytest.mark.parametrize("bands", [{code: 20e9 for code in range(15)}, {**{code: 20e9 for code in range(15)}, 15: -1.0},
                                   "16e9", None])
def test_pulse_set_rejects_a_garbled_band(bands):
    with pytest.raises(ModelError):
        pulse_set(bands)
