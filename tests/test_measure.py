import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from stirna.measure import (
    Eye,
    MeasureError,
    align,
    band_edge,
    band_rms,
    code_steps,
    conducting_vce,
    count_errors,
    current_probe,
    duty_error,
    energy_pj_per_bit,
    eye,
    input_noise,
    noise_gain,
    read_wrdata,
    sample,
    sampling_margin,
    supply_power,
    vce_control,
)
from stirna.prbs import prbs7

CASES = Path(__file__).parent / "cases"
UI = 62.5e-12
PATTERN = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0], dtype=np.uint8)


def jittered_nrz(bits, ui, amplitude, delay):
    """Piecewise-linear NRZ (V) whose edges are half a UI long and alternate early and late.

    Pairs of edges (one rising, one falling) start at the bit centre, the next pair ends
    at the following centre, so the crossings sit a quarter UI either side of the boundary.
    The eye is then a triangle of height 2 * amplitude and width 0.5 UI, centred at delay.
    """
    levels = np.where(bits == 1, amplitude, -amplitude)
    times = [-ui]
    values = [levels[0]]
    for n, k in enumerate(np.flatnonzero(np.diff(bits))):
        boundary = (k + 0.5) * ui + delay
        begin = boundary - ui / 2 if (n // 2) % 2 == 0 else boundary
        times += [begin, begin + ui / 2]
        values += [levels[k], levels[k + 1]]
    times.append((bits.size + 1) * ui)
    values.append(levels[-1])

    # Adjacent ramps share a corner at a bit centre with the same level there.
    times, first = np.unique(np.array(times), return_index=True)
    return times, np.array(values)[first]


# wrdata reading

def test_read_wrdata_drops_repeated_time_and_ignores_case():
    data = read_wrdata(CASES / "measure_repeated_time.txt", ["V(XRX.SUMP)", "i(vcc)"])
    assert set(data) == {"time", "V(XRX.SUMP)", "i(vcc)"}
    assert np.array_equal(data["time"], [0.0, 1e-10, 3e-10])
    assert np.array_equal(data["V(XRX.SUMP)"], [0.1, 0.2, 0.4])
    assert np.array_equal(data["i(vcc)"], [-2e-3, -2e-3, -4e-3])


@pytest.mark.parametrize(
    "case, message",
    [
        ("measure_short_row.txt", "row 3 has 2 fields"),
        ("measure_text_field.txt", "non-numeric"),
        ("measure_nan.txt", "non-finite value in data row 3"),
        ("measure_time_reversed.txt", "time decreases"),
        ("measure_header_only.txt", "header without data"),
        ("measure_two_scales.txt", "wr_singlescale"),
    ],
)
def test_read_wrdata_rejects_garbled_files(case, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / case, ["v(xrx.sump)"])


def test_read_wrdata_rejects_missing_column_and_file():
    with pytest.raises(MeasureError, match="no column 'v\\(xrx.sumn\\)'"):
        read_wrdata(CASES / "measure_repeated_time.txt", ["v(xrx.sump)", "v(xrx.sumn)"])
    with pytest.raises(MeasureError, match="no wrdata file"):
        read_wrdata(CASES / "measure_absent.txt", ["v(xrx.sump)"])


def test_read_wrdata_from_ngspice(tmp_path):
    # A 1 V PWL pulse into two 1 kohm resistors: v(out) is half of v(in), and the source
    # delivers v(in)^2 / 2 kohm, 0.5 mW on the flat top.
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check a real wrdata file"
    (tmp_path / "divider.sp").write_text(
        "wrdata divider check\n"
        "vin in 0 pwl(0 0 1n 1 2n 1 3n 0)\n"
        "r1 in out 1k\n"
        "r2 out 0 1k\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "tran 10p 3n\n"
        "wrdata divider.txt v(out) i(vin) v(in)\n"
        ".endc\n"
        ".end\n"
    )
    subprocess.run([ngspice, "-b", "divider.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)

    data = read_wrdata(tmp_path / "divider.txt", ["V(OUT)", "i(vin)", "v(in)"])
    time = data["time"]
    assert time[0] == 0.0 and time[-1] == pytest.approx(3e-9)
    assert np.all(np.diff(time) > 0)
    assert np.allclose(data["V(OUT)"], data["v(in)"] / 2, atol=1e-9)
    probes = sample(time, data["V(OUT)"], [0.5e-9, 1.5e-9, 2.75e-9])
    assert probes == pytest.approx([0.25, 0.5, 0.125], abs=1e-9)
    assert sample(time, data["i(vin)"], 1.5e-9) == pytest.approx(-0.5e-3, rel=1e-6)
    top = supply_power(time, data["i(vin)"], data["v(in)"], 1.2e-9, 1.8e-9)
    assert top == pytest.approx(0.5e-3, rel=1e-6)


# Sampling

def test_sample_interpolates_linearly():
    t = np.array([0.0, 1e-9, 3e-9])
    v = np.array([0.0, 1.0, -1.0])
    assert np.allclose(sample(t, v, [0.0, 0.25e-9, 2e-9, 3e-9]), [0.0, 0.25, 0.0, -1.0])


@pytest.mark.parametrize(
    "t, v, times",
    [
        ([0.0, 1.0], [0.0, 1.0], [1.5]),
        ([0.0, 1.0], [0.0, 1.0], [-0.1]),
        ([0.0, 1.0, 2.0], [0.0, 1.0], [0.5]),
        ([0.0, 1.0], [0.0, np.nan], [0.5]),
        ([0.0, 1.0], [0.0, 1.0], [np.nan]),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], [0.5]),
    ],
)
def test_sample_rejects_bad_requests(t, v, times):
    with pytest.raises(MeasureError):
        sample(t, v, times)


# Eye

@pytest.mark.parametrize("delay_ui, steps", [(0.0, 63), (0.125, 65), (-0.125, 65)])
def test_eye_of_known_triangle(delay_ui, steps):
    t, v = jittered_nrz(PATTERN, UI, 0.040, delay_ui * UI)
    centres = np.arange(PATTERN.size) * UI
    result = eye(t, v, centres, PATTERN, UI, steps=steps)
    assert result.height == pytest.approx(0.080, abs=1e-9)
    assert result.width_ui == pytest.approx(0.5, abs=1e-9)
    assert result.offset_ui == pytest.approx(delay_ui, abs=1e-12)


def test_eye_with_swapped_bits_is_closed():
    t, v = jittered_nrz(PATTERN, UI, 0.040, 0.0)
    centres = np.arange(PATTERN.size) * UI
    result = eye(t, v, centres, 1 - PATTERN, UI)
    assert result.height < 0
    assert result.width_ui == 0.0


def test_eye_open_across_the_window():
    # Centres in the middle of long runs see flat levels over the whole UI.
    t = np.array([0.0, 3.0, 3.5, 8.0]) * UI
    v = np.array([0.03, 0.03, -0.05, -0.05])
    result = eye(t, v, np.array([1.0, 5.0]) * UI, [1, 0], UI)
    assert result == Eye(height=pytest.approx(0.08), width_ui=1.0, offset_ui=-0.5)


@pytest.mark.parametrize(
    "centres, bits, ui",
    [
        ([UI, 2 * UI], [1, 1], UI),
        ([UI, 2 * UI], [0, 0], UI),
        ([UI, 2 * UI], [1, 0, 1], UI),
        ([UI, 2 * UI], [1, 2], UI),
        ([UI, 2 * UI], [1, 0], 0.0),
        ([UI, 2 * UI], [1, 0], -UI),
        ([0.0, 2 * UI], [1, 0], UI),
        ([UI, PATTERN.size * UI + UI], [1, 0], UI),
    ],
)
def test_eye_rejects_bad_requests(centres, bits, ui):
    t, v = jittered_nrz(PATTERN, UI, 0.040, 0.0)
    t = t[t >= -0.25 * UI]
    v = v[-t.size:]
    with pytest.raises(MeasureError):
        eye(t, v, np.array(centres), np.array(bits), ui)


# Errors and alignment

def test_count_errors():
    assert count_errors([1, 0, 1, 1, 0], [1, 0, 1, 1, 0]) == 0
    assert count_errors([1, 0, 1, 1, 0], [0, 0, 1, 0, 0]) == 2
    assert count_errors(np.ones(127, dtype=np.uint8), prbs7(127)) == 63


@pytest.mark.parametrize("received, expected", [([1, 0], [1, 0, 1]), ([1, 2], [1, 0]), ([], [])])
def test_count_errors_rejects_bad_streams(received, expected):
    with pytest.raises(MeasureError):
        count_errors(received, expected)


@pytest.mark.parametrize("shift", [3, 120])
def test_align_finds_shift_early_and_late(shift):
    reference = prbs7(127)
    received = reference[(np.arange(200) + shift) % 127].copy()
    received[[10, 77]] ^= 1
    assert align(received, reference, range(127)) == (shift, 2)
    assert align(received, reference, range(126, -1, -1)) == (shift, 2)


def test_align_breaks_ties_towards_smallest_shift():
    reference = np.array([0, 1, 0, 1, 0, 1, 0, 1])
    assert align([0, 1, 0, 1], reference, [7, 6, 4, 2, 0]) == (0, 0)
    assert align([1, 0, 1, 0], reference, [7, 5, 3, 1]) == (1, 0)
    assert align([1, 0, 1, 0], reference, [-1, 3]) == (-1, 0)


@pytest.mark.parametrize(
    "received, reference, shifts",
    [([1, 0], [1, 0], []), ([], [1, 0], [0]), ([1, 3], [1, 0], [0]), ([1, 0], [1, 0], [0.5])],
)
def test_align_rejects_bad_requests(received, reference, shifts):
    with pytest.raises(MeasureError):
        align(received, reference, shifts)


# Supply power and energy

def test_supply_power_sign_convention():
    t = np.array([0.0, 1e-9, 2e-9])
    assert supply_power(t, np.full(3, -2e-3), 2.5, 0.0, 2e-9) == pytest.approx(5e-3, rel=1e-12)
    assert supply_power(t, np.full(3, 2e-3), 2.5, 0.0, 2e-9) == pytest.approx(-5e-3, rel=1e-12)


def test_supply_power_interpolates_window_ends():
    t = np.array([0.0, 1e-9, 2e-9])
    current = np.array([-1e-3, -2e-3, -3e-3])
    assert supply_power(t, current, 2.5, 0.5e-9, 1.5e-9) == pytest.approx(5e-3, rel=1e-12)
    assert supply_power(t, current, 2.5, 0.25e-9, 0.5e-9) == pytest.approx(2.5 * 1.375e-3, rel=1e-12)


def test_supply_power_of_current_pulse_and_varying_supply():
    # 4 pC drawn over 4 ns is 1 mA on average.
    t = np.arange(5) * 1e-9
    current = np.array([0.0, 0.0, -4e-3, 0.0, 0.0])
    assert supply_power(t, current, 2.5, 0.0, 4e-9) == pytest.approx(2.5e-3, rel=1e-12)
    volts = np.array([2.5, 2.5, 2.0, 2.5, 2.5])
    assert supply_power(t, current, volts, 1e-9, 3e-9) == pytest.approx(4e-3, rel=1e-12)


@pytest.mark.parametrize(
    "current, start, stop",
    [
        ([-1e-3, -1e-3, -1e-3], 1e-9, 1e-9),
        ([-1e-3, -1e-3, -1e-3], 1.5e-9, 0.5e-9),
        ([-1e-3, -1e-3, -1e-3], -0.5e-9, 1e-9),
        ([-1e-3, -1e-3, -1e-3], 0.5e-9, 2.5e-9),
        ([-1e-3, np.nan, -1e-3], 0.0, 2e-9),
        ([-1e-3, -1e-3], 0.0, 1e-9),
    ],
)
def test_supply_power_rejects_bad_windows_and_data(current, start, stop):
    with pytest.raises(MeasureError):
        supply_power(np.array([0.0, 1e-9, 2e-9]), np.array(current), 2.5, start, stop)


def test_supply_power_rejects_voltage_of_wrong_length():
    with pytest.raises(MeasureError, match="supply voltage"):
        supply_power(np.array([0.0, 1e-9, 2e-9]), np.full(3, -1e-3), np.full(2, 2.5), 0.0, 2e-9)


def test_energy_per_bit():
    powers = {"vcc": 2.5 * 76.5e-3, "vdd": 1.2 * 15e-3}
    assert energy_pj_per_bit(powers, 16e9) == pytest.approx(13.078125, rel=1e-12)
    assert energy_pj_per_bit({"vcc": 8e-3}, 16e9) == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize(
    "powers, rate",
    [
        ({}, 16e9),
        ({"vcc": 0.0}, 16e9),
        ({"vcc": 0.1, "vdd": -0.01}, 16e9),
        ({"vcc": 0.1}, 0.0),
        ({"vcc": 0.1}, np.nan),
    ],
)
def test_energy_per_bit_rejects_bad_input(powers, rate):
    with pytest.raises(MeasureError):
        energy_pj_per_bit(powers, rate)


# Collector-emitter voltage

def test_highest_vce_and_lowest_while_conducting_in_either_order():
    found = {"xq1": (1.52, 0.61, 0.5), "xq2": (1.10, 0.48, 0.2)}
    for order in (found, dict(reversed(list(found.items())))):
        assert conducting_vce(order) == ("xq1", pytest.approx(1.52), "xq2", pytest.approx(0.48))


def test_a_transistor_that_never_conducts_is_left_out_of_the_lowest():
    found = {"xtap": (0.9, 9.0, 0.0), "xq1": (1.2, 0.55, 0.4)}
    assert conducting_vce(found)[2:] == ("xq1", pytest.approx(0.55))


@pytest.mark.parametrize("found", [{}, {"xq1": (1.0, 0.5)}, {"xq1": (1.0, np.nan, 0.5)},
                                   {"xq1": (1.0, 0.5, 1.5)}, {"xq1": (1.0, 9.0, 0.0)}])
def test_vce_rejects_bad_input(found):
    with pytest.raises(MeasureError):
        conducting_vce(found)


def vce_run(tmp_path, devices: list[str], settle: float, stop: str, extra=()) -> tuple[list[float], str]:
    """Run one npn13G2 xq (collector c, emitter 0) under vce_control; return HIGHEST, LOWEST,
    SHARE and ngspice's output. extra holds more control lines, run after the transient."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    ngspice = shutil.which("ngspice")
    if ngspice is None or not kit.is_dir():
        pytest.fail("ngspice or the IHP SG13G2 kit is missing")
    deck = ["* vce filter", f".lib {kit}/cornerHBT.lib hbt_typ", ".temp 27"] + devices
    deck += [".control", f"save all {current_probe('xq')} @q.xq.qnpn13g2[ic]", f"tran 1p {stop}"]
    deck += vce_control("xq", "c", "0", settle=settle) + list(extra) + [".endc", ".end"]
    (tmp_path / "vce.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    done = subprocess.run([ngspice, "-b", "vce.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    words = [line.split() for line in done.stdout.splitlines() if line.startswith("vce ")]
    assert done.returncode == 0 and len(words) == 1, output[-4000:]
    return [float(word) for word in words[0][2:]], output


def echoed(output: str, name: str) -> float:
    values = [line.split()[1] for line in output.splitlines() if line.startswith(f"{name} ")]
    assert len(values) == 1, output[-2000:]
    return float(values[0])


def test_vce_counts_only_conducting_points_after_settling(tmp_path):
    """0.1 V while on before settling, 0.25 V while off, then 0.6 V while on.

    The collector moves slowly while the transistor is off, because the current that counts is
    the terminal current, charge included.
    """
    (highest, lowest, share), _ = vce_run(
        tmp_path, ["vc c 0 pwl(0 0.1 1.2n 0.1 1.6n 0.25 2n 0.25 2.5n 0.6 3.5n 0.6)",
                   "vb b 0 pwl(0 0.9 1n 0.9 1.01n 0.5 2.6n 0.5 2.61n 0.85 3.5n 0.85)",
                   "xq c b 0 0 npn13G2"], settle=1.05e-9, stop="3.5n")
    assert highest == pytest.approx(0.6, abs=1e-6)
    assert lowest == pytest.approx(0.6, abs=1e-3)
    assert 0 < share < 0.5


def test_vce_leaves_out_displacement_current_at_the_collector(tmp_path):
    """A neutralizing device, base tied to emitter, whose collector swings 0.4 V in 20 ps.

    Its collector reads 15 uA, all of it displacement current (the internal VBE stays within
    3 mV), and its emitter 9 uA, so it never counts. Note that ngspice's emitter current is not
    free of the edge either: with 10 ps edges it read 17 uA against 30 uA at the collector.
    """
    swing = "pwl(0 0.45 0.5n 0.45 0.52n 0.05 0.7n 0.05 0.72n 0.45 0.9n 0.45 0.92n 0.05 1.1n 0.05 1.12n 0.45)"
    (highest, lowest, share), output = vce_run(
        tmp_path, [f"vc c 0 {swing}", "xq c 0 0 0 npn13G2 Nx=2"], settle=0.2e-9, stop="1.2n",
        extra=["let collector = vecmax(abs(@q.xq.qnpn13g2[ic]))", 'echo "collector $&collector"'])
    assert echoed(output, "collector") > 13e-6
    assert highest == pytest.approx(0.45, abs=1e-6)
    assert lowest == 9.0 and share == 0.0


def test_vce_counts_a_saturated_device_by_its_emitter_current(tmp_path):
    """About 80 uA into the base from 1.05 V through 2 kohm and 1 Mohm to 1 V at the collector:
    the device saturates near 15 mV with under 1 uA at its collector terminal, and the current
    leaving its emitter (negative in ngspice's sign) makes it count.

    The supplies ramp up from zero. With fixed sources at the saturated point, the transient
    stopped on a NaN in the temperature limiting function.
    """
    (highest, lowest, share), output = vce_run(
        tmp_path, ["vbb drive 0 pwl(0 0 0.2n 1.05)", "rb drive b 2k", "vcc top 0 pwl(0 0 0.2n 1)",
                   "rc top c 1meg", "xq c b 0 0 npn13G2"], settle=0.5e-9, stop="1.5n",
        extra=["let after = time gt 0.5n", "let terminal = vecmax(abs(i(vcc)) * after)",
               "let last = v(c)[length(time) - 1]", 'echo "terminal $&terminal"', 'echo "last $&last"'])
    assert echoed(output, "terminal") < 1e-6
    assert 0.005 < lowest < 0.03 and lowest == pytest.approx(echoed(output, "last"), abs=2e-3)
    assert share == pytest.approx(2 / 3, abs=0.03)


# Sampling margin

def test_margin_of_a_clock_a_third_into_each_bit():
    data = 500e-12 * np.arange(10)
    clock = 500e-12 * np.arange(10) + 160e-12
    setup, hold = sampling_margin(clock, data)
    assert setup == pytest.approx(160e-12)
    assert hold == pytest.approx(340e-12)


def test_margin_takes_the_worst_edge_whichever_comes_first():
    data = 500e-12 * np.arange(10)
    clock = 500e-12 * np.arange(10) + 250e-12
    for late in (2, 7):
        shifted = clock.copy()
        shifted[late] += 200e-12
        setup, hold = sampling_margin(shifted, data)
        assert setup == pytest.approx(250e-12)
        assert hold == pytest.approx(50e-12)
        early = clock.copy()
        early[late] -= 220e-12
        setup, hold = sampling_margin(early, data)
        assert setup == pytest.approx(30e-12)
        assert hold == pytest.approx(250e-12)


def test_margin_ignores_edges_outside_the_data():
    data = 500e-12 * np.arange(2, 6)
    clock = 500e-12 * np.arange(8) + 100e-12
    setup, hold = sampling_margin(clock, data)
    assert setup == pytest.approx(100e-12)
    assert hold == pytest.approx(400e-12)


@pytest.mark.parametrize("clock, data", [
    ([], [0.0, 1e-9]),
    ([0.5e-9], []),
    ([2e-9], [0.0, 1e-9]),
    ([0.5e-9, np.nan], [0.0, 1e-9]),
])
def test_margin_without_a_framed_edge_fails(clock, data):
    with pytest.raises(MeasureError):
        sampling_margin(clock, data)


def test_read_wrdata_of_a_frequency_sweep(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency gain\n 1e6 2.0\n 2e6 1.5\n")
    found = read_wrdata(path, ["gain"], scale="frequency")
    assert found["frequency"].tolist() == [1e6, 2e6]
    assert found["gain"].tolist() == [2.0, 1.5]
    with pytest.raises(MeasureError, match="not time"):
        read_wrdata(path, ["gain"])


# Noise band

FREQUENCY = np.linspace(0, 60e9, 6001)


def peaking(frequency, peak=2.5, corner=20e9):
    """A gain of 1 at DC that rises to peak near corner and falls past it as two poles."""
    s = 1j * frequency / corner
    return np.abs((1 + (peak * 1.6) * s) / (1 + 0.5 * s) / (1 + s) ** 2)


def test_band_edge_of_a_single_pole():
    gain = 2 / np.sqrt(1 + (FREQUENCY / 7e9) ** 2)
    assert band_edge(FREQUENCY, gain) == pytest.approx(7e9, rel=1e-4)
    assert band_edge(FREQUENCY, 2 * gain) == pytest.approx(7e9, rel=1e-4)
    assert band_edge(FREQUENCY, gain, drop_db=6.0206) == pytest.approx(7e9 * np.sqrt(3), rel=1e-4)


def test_band_edge_is_taken_above_the_peak():
    gain = peaking(FREQUENCY)
    edge = band_edge(FREQUENCY, gain)
    peak = FREQUENCY[np.argmax(gain)]
    fine = np.linspace(peak, 60e9, 2_000_001)
    exact = fine[np.argmax(peaking(fine) <= peaking(fine).max() / np.sqrt(2))]
    assert gain[0] < gain.max() / np.sqrt(2)
    assert edge > peak > 5e9
    assert edge == pytest.approx(exact, abs=2e6)


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY, np.ones(FREQUENCY.size)),
    (FREQUENCY, np.zeros(FREQUENCY.size)),
    (FREQUENCY[::-1], 1 / (1 + FREQUENCY / 7e9)),
    (FREQUENCY, np.append(1 / (1 + FREQUENCY[:-1] / 7e9), np.nan)),
    (FREQUENCY[:-1], 1 / (1 + FREQUENCY / 7e9)),
])
def test_band_edge_fails_without_a_fall(frequency, gain):
    with pytest.raises(MeasureError):
        band_edge(frequency, gain)


def test_noise_gain_is_the_rms_of_the_gain_over_the_band():
    assert noise_gain(FREQUENCY, np.full(FREQUENCY.size, 1.66), 16e9) == pytest.approx(1.66, rel=1e-9)
    pole = 5e9
    gain = 1 / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    expected = np.sqrt(pole * np.arctan(20e9 / pole) / 20e9)
    assert noise_gain(FREQUENCY, gain, 20e9) == pytest.approx(expected, rel=1e-4)
    assert noise_gain(FREQUENCY, 2 * gain, 20e9) == pytest.approx(2 * expected, rel=1e-4)
    assert noise_gain(FREQUENCY, -gain, 20e9) == pytest.approx(expected, rel=1e-4)


def test_band_rms_integrates_the_square_of_the_density():
    density = np.full(FREQUENCY.size, 10e-9)
    assert band_rms(FREQUENCY, density, 25e9) == pytest.approx(10e-9 * np.sqrt(25e9), rel=1e-9)
    rising = 1e-9 * np.sqrt(FREQUENCY / 1e9)
    assert band_rms(FREQUENCY, rising, 40e9) == pytest.approx(1e-9 * np.sqrt(40e9 ** 2 / 2e9), rel=1e-4)
    assert band_rms(FREQUENCY[10:], density[10:], 25e9) == pytest.approx(10e-9 * np.sqrt(25e9), rel=1e-9)


def test_input_noise_refers_the_output_through_the_gain():
    gain = np.full(FREQUENCY.size, 2.0)
    own = np.full(FREQUENCY.size, 2 * 6e-9)
    assert input_noise(FREQUENCY, own, gain, 20e9) == pytest.approx(6e-9 * np.sqrt(20e9), rel=1e-9)
    pole = 8e9
    gain = 2 / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    own = 6e-9 * gain
    assert input_noise(FREQUENCY, own, gain, 20e9) == pytest.approx(6e-9 * np.sqrt(20e9), rel=1e-6)
    assert input_noise(FREQUENCY, own, 2 * gain, 20e9) == pytest.approx(3e-9 * np.sqrt(20e9), rel=1e-6)


@pytest.mark.parametrize("frequency, density, band", [
    (FREQUENCY, np.ones(FREQUENCY.size), 70e9),
    (FREQUENCY, np.ones(FREQUENCY.size), 0.0),
    (FREQUENCY, np.ones(FREQUENCY.size - 1), 20e9),
    (FREQUENCY[::-1], np.ones(FREQUENCY.size), 20e9),
    (FREQUENCY, np.full(FREQUENCY.size, np.inf), 20e9),
])
def test_band_rms_rejects_a_short_or_garbled_sweep(frequency, density, band):
    with pytest.raises(MeasureError):
        band_rms(frequency, density, band)


def test_input_noise_without_gain_fails():
    with pytest.raises(MeasureError):
        input_noise(FREQUENCY, np.ones(FREQUENCY.size), np.zeros(FREQUENCY.size), 20e9)


# DAC steps

def test_code_steps_per_code():
    steps = code_steps(zero=-0.004, tap=-0.004 - 63 * 2.25e-3, trim=-0.004 + 31 * 1.2e-3, threshold=-0.004 - 31 * 6e-3)
    assert steps.tap_lsb == pytest.approx(2.25e-3, rel=1e-9)
    assert steps.trim_lsb == pytest.approx(1.2e-3, rel=1e-9)
    assert steps.threshold_lsb == pytest.approx(6e-3, rel=1e-9)


@pytest.mark.parametrize("swapped", ["tap", "trim", "threshold"])
def test_code_steps_the_wrong_way_fail(swapped):
    summer = {"zero": 0.01, "tap": 0.01 - 0.14, "trim": 0.01 + 0.037, "threshold": 0.01 - 0.19}
    summer[swapped] = 0.02 - summer[swapped]
    with pytest.raises(MeasureError, match=swapped):
        code_steps(**summer)


@pytest.mark.parametrize("value", [float("nan"), None, "0.1", True])
def test_code_steps_of_a_garbled_summer_fail(value):
    with pytest.raises(MeasureError):
        code_steps(zero=0.0, tap=-0.1, trim=value, threshold=-0.2)


# Clock duty cycle

def clock_wave(high, period=125e-12, stop=3e-9, step=0.25e-12, delay=10e-12):
    t = np.arange(0, stop, step)
    phase = np.mod(t - delay, period)
    return t, np.where(phase < high, 1.0, -1.0) + 0.01 * np.sin(2 * np.pi * t / period)


def test_duty_error_of_a_long_high_time():
    t, v = clock_wave(high=66.5e-12)
    assert duty_error(t, v, 0.5e-9, 2.5e-9) == pytest.approx(4e-12, abs=0.3e-12)
    t, v = clock_wave(high=58.5e-12)
    assert duty_error(t, v, 0.5e-9, 2.5e-9) == pytest.approx(-4e-12, abs=0.3e-12)
    assert duty_error(t, -v, 0.5e-9, 2.5e-9) == pytest.approx(4e-12, abs=0.3e-12)


@pytest.mark.parametrize("start, stop", [(0.5e-9, 0.6e-9), (2e-9, 1e-9), (0.0, 4e-9)])
def test_duty_error_needs_whole_periods_inside_the_run(start, stop):
    t, v = clock_wave(high=62.5e-12)
    with pytest.raises(MeasureError):
        duty_error(t, v, start, stop)


def test_duty_error_of_a_stopped_clock_fails():
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(MeasureError):
        duty_error(t, np.ones(t.size), 0.5e-9, 2.5e-9)

