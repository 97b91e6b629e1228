"""Cable model against the distributed line, its fitting routine, and the bench sender."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from stirna import cable, sender, vectorfit

ROOT = Path(__file__).resolve().parents[1]
CABLE = ROOT / "channel" / "cable.sp"
BENCH = ROOT / "benches" / "channel.sp"
CASES = Path(__file__).parent / "cases"
NGSPICE = shutil.which("ngspice")

# FFT grid: 1 ps over 65.536 ns, so the AC run's lines fall on its bins
STEP = 1e-12
POINTS = 1 << 16
AC_LINES = 4097


def run_ngspice(folder, deck_text, name="deck.sp"):
    """Run a deck in `folder` with the project root on sourcepath; returns the log."""
    if NGSPICE is None:
        pytest.fail("ngspice is not on PATH")
    folder = Path(folder)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (folder / name).write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run([NGSPICE, "-b", name], cwd=folder, env=environment, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^\s*(error|fatal)", log), log[-2000:]
    return log


def differential_source_deck(title, stimulus, analysis, delay="62.5p"):
    return f"""{title}
.include {CABLE}
{stimulus}
xcable inp inn outp outn cable delay={delay}
rloadp outp 0 50
rloadn outn 0 50
.control
{analysis}
.endc
.end
"""


AC_SOURCES = """vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180
rsourcep drivep inp 50
rsourcen driven inn 50"""


def read_columns(path):
    return np.loadtxt(path, ndmin=2)


# Cable netlist, loss and return loss

def test_netlist_is_current():
    model = cable.design_model(cable.Cable())
    assert CABLE.read_text() == cable.netlist(model, "python3 -m stirna.cable --output channel/cable.sp")


@pytest.mark.parametrize("figures", [{"length": -2.0}, {"skin": 0.0}, {"loss_tangent": 0.5}, {"z0": float("nan")}])
def test_cable_rejects_bad_figures(figures):
    with pytest.raises(cable.CableError):
        cable.Cable(**figures)


def bench_figures(folder, cable_file=None):
    """loss_db and return_loss_db printed by the channel bench, with its cable swapped for `cable_file`."""
    text = BENCH.read_text()
    if cable_file is not None:
        text = text.replace(".include channel/cable.sp", f".include {cable_file}")
    log = run_ngspice(folder, text, "channel.sp")
    figures = {}
    for name in ("loss_db", "return_loss_db"):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        assert len(found) == 1, log[-2000:]
        figures[name] = float(found[0])
    return figures


def test_bench_loss_and_return_loss(tmp_path):
    figures = bench_figures(tmp_path)
    model = cable.design_model(cable.Cable())
    assert 16.0 <= figures["loss_db"] <= 16.5
    assert figures["loss_db"] == pytest.approx(cable.loss_db(model.s_parameters(8e9)[1])[0], abs=0.01)

    frequency = np.linspace(0.1e9, 16e9, 1591)
    s11, _, s22 = model.s_parameters(frequency)
    worst = max(np.abs(s11).max(), np.abs(s22).max())
    assert figures["return_loss_db"] >= 15
    assert figures["return_loss_db"] == pytest.approx(-20 * np.log10(worst), abs=0.05)


def resistive_s_parameters(shunt_first):
    """S11, S21 and S22 of 20 ohm in series and 200 ohm shunt, 50 ohm ports."""
    series = np.array([[1, 20], [0, 1]])
    shunt = np.array([[1, 0], [1 / 200, 1]])
    (a, b), (c, d) = shunt @ series if shunt_first else series @ shunt
    total = a + b / 50 + c * 50 + d
    return (a + b / 50 - c * 50 - d) / total, 2 / total, (-a + b / 50 - c * 50 + d) / total


@pytest.mark.parametrize("case, shunt_first", [("cable_shunt_at_input.sp", True), ("cable_shunt_at_output.sp", False)])
def test_bench_takes_the_worse_port(tmp_path, case, shunt_first):
    s11, s21, s22 = resistive_s_parameters(shunt_first)
    assert abs(abs(s11) - abs(s22)) > 0.05
    figures = bench_figures(tmp_path, CASES / case)
    assert figures["loss_db"] == pytest.approx(-20 * np.log10(abs(s21)), abs=1e-3)
    assert figures["return_loss_db"] == pytest.approx(-20 * np.log10(max(abs(s11), abs(s22))), abs=1e-3)


def test_bench_without_a_cable_fails(tmp_path):
    with pytest.raises(AssertionError):
        bench_figures(tmp_path, CASES / "cable_empty.sp")


def netlist_s_parameters(folder, frequency_count, lowest, highest, delay=None):
    """Differential S11, S21 and S22 of channel/cable.sp from two AC runs, 50 ohm a side."""
    parameter = "" if delay is None else f" delay={delay}"
    deck = f"""cable S-parameters
.include {CABLE}
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180
rsourcep drivep inp 50
rsourcen driven inn 50
xcable inp inn outp outn cable{parameter}
rloadp outp 0 50
rloadn outn 0 50
vbackp backp 0 dc 0 ac 0.5
vbackn backn 0 dc 0 ac 0.5 180
rbackp backp farp 50
rbackn backn farn 50
xreversed nearp nearn farp farn cable{parameter}
rnearp nearp 0 50
rnearn nearn 0 50
.control
ac lin {frequency_count} {lowest:g} {highest:g}
let s11 = 2 * (v(inp) - v(inn)) - 1
let s21 = 2 * (v(outp) - v(outn))
let s22 = 2 * (v(farp) - v(farn)) - 1
wrdata s.txt s11 s21 s22
.endc
.end
"""
    run_ngspice(folder, deck)
    columns = read_columns(Path(folder) / "s.txt")
    frequency = columns[:, 0]
    waves = [columns[:, 3 * k + 1] + 1j * columns[:, 3 * k + 2] for k in range(3)]
    assert np.allclose(frequency, np.linspace(lowest, highest, frequency_count), rtol=1e-7)
    return frequency, *waves


def test_netlist_against_the_distributed_line(tmp_path):
    line = cable.Cable()
    frequency, s11, s21, s22 = netlist_s_parameters(tmp_path, 1591, 0.1e9, 16e9)
    line_s11, line_s21 = cable.line_s_parameters(line, frequency)
    assert np.max(np.abs(cable.loss_db(s21) - cable.loss_db(line_s21))) < 0.5

    # The fit is of the line with its bulk delay taken out of the propagation, so its S11
    # holds the far-end echo 2 * delay early. The echo is at most |gamma| |S21|^2, with
    # gamma = (Zc - 50) / (Zc + 50), and S11 may differ from the line's by twice that,
    # plus 0.002 for the fit. S22 lies 2 * delay behind the lossless line and is compared
    # in magnitude. Against the delay-free line itself the fit holds S11 to 0.002.
    impedance = np.sqrt(line.series_impedance(frequency) / line.shunt_admittance(frequency))
    echo = np.abs((impedance - 50) / (impedance + 50)) * np.abs(line_s21) ** 2
    assert np.all(np.abs(s11 - line_s11) <= 2 * echo + 0.002)
    assert np.all(np.abs(np.abs(s22) - np.abs(line_s11)) <= 2 * echo + 0.002)
    delay_free_s11 = cable.line_s_parameters(line, frequency, line.delay)[0]
    assert np.max(np.abs(s11 - delay_free_s11)) < 0.002


def test_loss_is_mostly_skin_effect(tmp_path):
    # Least-squares split of the loss into constant, sqrt(f) and f terms, in dB at 8 GHz
    frequency, _, s21, _ = netlist_s_parameters(tmp_path, 400, 0.1e9, 16e9)
    terms = np.stack([np.ones_like(frequency), np.sqrt(frequency / 8e9), frequency / 8e9], axis=1)
    constant, skin, linear = np.linalg.lstsq(terms, cable.loss_db(s21), rcond=None)[0]
    assert 16.0 <= constant + skin + linear <= 16.5
    assert skin >= 0.85 * (constant + skin + linear)
    assert 0 < linear < 2.5


def test_default_delay_is_the_line_delay(tmp_path):
    line = cable.Cable()
    assert 9.5e-9 < line.delay < 10e-9
    frequency, _, s21, _ = netlist_s_parameters(tmp_path, 201, 0.9e9, 1.1e9)
    line_s21 = cable.line_s21(line, frequency)
    omega = 2 * np.pi * frequency
    group_delay = -np.polyfit(omega, np.unwrap(np.angle(s21)), 1)[0]
    line_group_delay = -np.polyfit(omega, np.unwrap(np.angle(line_s21)), 1)[0]
    assert group_delay > line.delay
    assert group_delay == pytest.approx(line_group_delay, abs=2e-12)


# Vector fitting

def known_rational():
    """One real pole and two lightly damped pairs, two responses, in rad/s."""
    poles = 2 * np.pi * np.array([-1e9, -0.5e9 + 5e9j, -2e9 + 12e9j])
    residues = 2 * np.pi * np.array([[0.3e9, 0.2e9 + 0.1e9j, -0.1e9 + 0.4e9j],
                                     [-0.2e9, 0.05e9 - 0.3e9j, 0.2e9 + 0.1e9j]])
    return vectorfit.Rational(poles, residues, np.array([0.1, -0.05]))


def test_fit_recovers_a_known_rational():
    known = known_rational()
    frequency = np.linspace(0, 30e9, 601)
    fit = vectorfit.vector_fit(frequency, known(frequency), 5)
    assert fit.order == 5
    assert np.allclose(np.sort_complex(fit.poles), np.sort_complex(known.poles), rtol=1e-6)
    order = [int(np.argmin(np.abs(known.poles - pole))) for pole in fit.poles]
    assert np.allclose(fit.residues, known.residues[:, order], rtol=1e-6)
    assert np.allclose(fit.constant, known.constant, atol=1e-9)
    between = np.linspace(7.5e6, 40e9, 997)
    assert np.max(np.abs(fit(between) - known(between))) < 1e-8


def test_fit_with_too_few_poles_is_not_exact():
    known = known_rational()
    frequency = np.linspace(0, 30e9, 601)
    fit = vectorfit.vector_fit(frequency, known(frequency), 3)
    assert np.max(np.abs(fit(frequency) - known(frequency))) > 1e-3
    assert np.all(fit.poles.real < 0)


@pytest.mark.parametrize("change", [
    lambda f, d: (f, d[:, :-1]),
    lambda f, d: (f[::-1], d),
    lambda f, d: (f - 1e9, d),
    lambda f, d: (f, np.where(np.arange(d.size).reshape(d.shape) == 7, np.nan, d)),
    lambda f, d: (f[:3], d[:, :3]),
    lambda f, d: (f, None),
])
def test_fit_rejects_garbled_samples(change):
    frequency = np.linspace(0, 30e9, 101)
    frequency, data = change(frequency, known_rational()(frequency))
    with pytest.raises((vectorfit.FitError, ValueError)):
        vectorfit.vector_fit(frequency, data, 5)


@pytest.mark.parametrize("settings", [{"order": 0}, {"order": 8.0}, {"order": 200}, {"iterations": 0},
                                      {"weight": -1.0}, {"weight": np.inf}])
def test_fit_rejects_bad_settings(settings):
    frequency = np.linspace(0, 30e9, 101)
    arguments = {"order": 5, **settings}
    with pytest.raises(vectorfit.FitError):
        vectorfit.vector_fit(frequency, known_rational()(frequency), **arguments)


def test_bound_enforcement():
    frequency = np.linspace(0, 30e9, 601)
    check = np.linspace(0, 100e9, 20001)
    known = known_rational()
    gain = vectorfit.Rational(known.poles, 3 * known.residues[:1], known.constant[:1])
    assert vectorfit.peak_gain(gain, check) > 1.1
    weight = np.ones(frequency.size)
    bounded = vectorfit.enforce_bound(gain, check, frequency, weight, 0.999)
    assert vectorfit.peak_gain(bounded, check) <= 0.999
    assert np.array_equal(bounded.poles, gain.poles)
    with pytest.raises(vectorfit.FitError):
        vectorfit.enforce_bound(gain, check, frequency, weight, 0.999, rounds=0)
    with pytest.raises(vectorfit.FitError):
        vectorfit.enforce_bound(known_rational(), check, frequency, weight, 0.999)


def test_cable_model_is_passive_and_small():
    model = cable.design_model(cable.Cable())
    assert model.order <= 12
    assert model.peak_gain <= cable.PASSIVITY_BOUND
    assert np.all(model.modes.poles.real < 0)
    frequency = cable.check_frequencies()
    s11, s21, s22 = model.s_parameters(frequency)
    matrices = np.stack([np.stack([s11, s21], -1), np.stack([s21, s22], -1)], -2)
    assert np.max(np.linalg.svd(matrices, compute_uv=False)) <= cable.PASSIVITY_BOUND + 1e-9


# Pulse response against the FFT of S21

def far_end_pulse(tmp_path):
    """Transient far-end differential voltage and the same predicted from the AC run, on the FFT grid."""
    bits = sender.pattern_bits("pulse", 16, position=4)
    sender.write_sources(tmp_path / "pulse.inc", bits, nodes=("inp", "inn"), noise=False)
    stop = 2.5e-9
    deck = differential_source_deck(
        "pulse through the cable", ".include pulse.inc",
        f"tran 1p {stop:g}\nlet vd = v(outp) - v(outn)\nwrdata tran.txt vd")
    run_ngspice(tmp_path, deck, "tran.sp")
    time, simulated = read_columns(tmp_path / "tran.txt").T

    window = STEP * POINTS
    deck = differential_source_deck(
        "cable S21", AC_SOURCES,
        f"ac lin {AC_LINES} 0 {(AC_LINES - 1) / window:.12g}\nlet h = v(outp) - v(outn)\nwrdata ac.txt h")
    run_ngspice(tmp_path, deck, "ac.sp")
    frequency, real, imaginary = read_columns(tmp_path / "ac.txt").T
    assert np.allclose(frequency, np.arange(AC_LINES) / window, rtol=1e-7)

    # The sender's spectrum above the last AC line (62.5 GHz) is left out
    grid = STEP * np.arange(POINTS)
    pwl_time, positive, negative = sender.source_voltages(bits, noise=False)
    source = np.interp(grid, pwl_time, positive - negative)
    transfer = np.zeros(POINTS // 2 + 1, dtype=complex)
    transfer[:AC_LINES] = real + 1j * imaginary
    predicted = np.fft.irfft(np.fft.rfft(source) * transfer, POINTS)

    inside = grid <= stop
    return grid[inside], np.interp(grid[inside], time, simulated), predicted[inside]


def peak(time, response):
    """Peak above the settled level of an isolated pulse, with its time (quadratic fit over 3 points)."""
    excess = response - response[0]
    k = int(np.argmax(excess))
    left, middle, right = excess[k - 1:k + 2]
    shift = 0.5 * (left - right) / (left - 2 * middle + right)
    return middle - 0.25 * (left - right) * shift, time[k] + shift * (time[1] - time[0])


def test_pulse_response_matches_fft_of_s21(tmp_path):
    time, simulated, predicted = far_end_pulse(tmp_path)
    simulated_peak, simulated_time = peak(time, simulated)
    predicted_peak, predicted_time = peak(time, predicted)

    # Both runs see the same PWL source, so only the 1 ps transient step and the
    # AC lines ending at 62.5 GHz separate them. We allow 5% on the peak and the
    # whole waveform, and 2 ps (two steps) on the peak time.
    assert simulated_peak > 0.05
    assert simulated_peak == pytest.approx(predicted_peak, rel=0.05)
    assert abs(simulated_time - predicted_time) <= 2e-12
    assert np.max(np.abs(simulated - predicted)) < 0.05 * simulated_peak


# Sender

def reference_prbs7(count):
    """x^7 + x^6 + 1 register, stages 6 and 7 fed back, output from stage 7, all-ones seed."""
    register = 0x7F
    bits = []
    for _ in range(count):
        bits.append(register >> 6 & 1)
        register = (register << 1 | ((register >> 6) ^ (register >> 5)) & 1) & 0x7F
    return np.array(bits)


def test_prbs7_period_weight_and_first_bits():
    bits = sender.pattern_bits("prbs7", 3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert bits[:127].sum() == 64
    assert "".join(map(str, bits[:20])) == "11111110000001000001"
    assert np.array_equal(bits, reference_prbs7(3 * 127))
    runs = np.diff(np.flatnonzero(np.diff(np.concatenate([[2], bits[:127], [2]]))))
    assert runs.max() == 7


def test_isolated_pulse():
    bits = sender.pattern_bits("pulse", 32, position=5)
    assert bits.sum() == 1 and bits[5] == 1


def check_launch(time, differential, bits, ui=sender.UNIT_INTERVAL, start=0.0):
    """Every bit centre at +350 mV for 1 and -350 mV for 0 on a matched load, and no overshoot."""
    centres = start + ui * (np.arange(len(bits)) + 0.5)
    level = np.interp(centres, time, differential)
    assert np.allclose(level, 0.35 * (2 * np.asarray(bits, dtype=int) - 1), atol=2e-3)
    assert np.max(np.abs(differential)) <= 0.35 + 1e-3


def test_launch_levels_and_that_the_check_bites():
    bits = sender.pattern_bits("prbs7", 127)
    time, differential = sender.launched_wave(bits)
    check_launch(time, differential, bits)

    positive_time, positive, negative = sender.source_voltages(bits, noise=False)
    assert np.array_equal(positive_time, time)
    assert np.allclose((positive - negative) / 2, differential)

    with pytest.raises(AssertionError):
        check_launch(time, 2 * differential, bits)
    with pytest.raises(AssertionError):
        check_launch(time, -differential, bits)


def test_late_start_holds_the_first_level():
    bits = [0, 1, 1, 0, 1]
    start = 2 * sender.UNIT_INTERVAL
    time, differential = sender.launched_wave(bits, start=start)
    check_launch(time, differential, bits, start=start)
    early = time < start - sender.edge_length(sender.EDGE)
    assert early.sum() > 2 and np.allclose(differential[early], -0.35)
    with pytest.raises(AssertionError):
        check_launch(time, differential, bits)


def test_common_mode_and_noise():
    bits = sender.pattern_bits("prbs7", 300)
    for common_mode in (0.95, 1.2, 1.45):
        time, positive, negative = sender.source_voltages(bits, common_mode=common_mode)
        middle = (positive + negative) / 2
        assert np.ptp(middle) == pytest.approx(0.25, abs=2e-3)
        period = time <= sender.NOISE_PERIOD
        assert np.trapezoid(middle[period], time[period]) / sender.NOISE_PERIOD == pytest.approx(common_mode, abs=1e-3)
        assert np.allclose((positive - negative) / 2, sender.data_wave(time, bits))

    again = sender.source_voltages(bits, common_mode=1.2)
    assert np.array_equal(again[1], sender.source_voltages(bits, common_mode=1.2)[1])


def test_edge_time():
    bits = [0] * 4 + [1] * 4
    time, differential = sender.launched_wave(bits)
    fine = np.arange(0, time[-1], 0.01e-12)
    wave = (np.interp(fine, time, differential) + 0.35) / 0.7
    rise = fine[np.argmax(wave >= 0.8)] - fine[np.argmax(wave >= 0.2)]
    assert rise == pytest.approx(25e-12, abs=0.3e-12)
    assert fine[np.argmax(wave >= 0.5)] == pytest.approx(4 * sender.UNIT_INTERVAL, abs=0.1e-12)


@pytest.mark.parametrize("request_call", [
    lambda: sender.launched_wave([0, 1, 0], ui=-62.5e-12),
    lambda: sender.launched_wave([0, 1, 0], ui=float("nan")),
    lambda: sender.launched_wave([0, 1, 0], edge=0),
    lambda: sender.launched_wave([0, 1, 0], start=-1e-12),
    lambda: sender.launched_wave([0, 2, 0]),
    lambda: sender.launched_wave([]),
    lambda: sender.pattern_bits("prbs9", 127),
    lambda: sender.pattern_bits(None, 127),
    lambda: sender.pattern_bits("prbs7", 0),
    lambda: sender.pattern_bits("prbs7", 12.5),
    lambda: sender.pattern_bits("pulse", 16, position=16),
    lambda: sender.source_voltages([0, 1], common_mode=0.9),
    lambda: sender.source_voltages([0, 1], common_mode=1.5),
])
def test_bad_requests_raise(request_call):
    with pytest.raises(sender.SenderError):
        request_call()


def into_matched_load(folder, sources, stop):
    """Differential and common-mode voltage that written sources put on 100 ohm, with the time."""
    deck = f"""sender into 100 ohm
.include {sources}
rload txp txn 100
.control
tran 1p {stop:g}
let vd = v(txp) - v(txn)
let vc = (v(txp) + v(txn)) / 2
wrdata load.txt vd vc
.endc
.end
"""
    run_ngspice(folder, deck)
    columns = read_columns(Path(folder) / "load.txt")
    return columns[:, 0], columns[:, 1], columns[:, 3]


def test_written_sources_drive_a_matched_load(tmp_path):
    bits = sender.pattern_bits("prbs7", 24)
    sender.write_sources(tmp_path / "prbs.inc", bits, common_mode=1.2)
    text = (tmp_path / "prbs.inc").read_text()
    assert text.splitlines()[0].startswith("* Generated by stirna/sender.py")
    assert re.search(r"(?m)^rsenderp senderp txp 50$", text)
    assert re.search(r"(?m)^rsendern sendern txn 50$", text)

    time, differential, middle = into_matched_load(tmp_path, "prbs.inc", 24 * sender.UNIT_INTERVAL)
    check_launch(time, differential, bits)
    noise = sender.common_mode_noise(time)
    assert np.allclose(middle, 1.2 + noise, atol=1e-3)


def test_written_sources_hold_the_last_level(tmp_path):
    bits = sender.pattern_bits("pulse", 8, position=6)
    sender.write_sources(tmp_path / "pulse.inc", bits)
    end = 8 * sender.UNIT_INTERVAL
    time, differential, middle = into_matched_load(tmp_path, "pulse.inc", 4 * end)
    after = time > end
    assert np.allclose(differential[after], -sender.SWING / 2, atol=1e-3)
    assert np.ptp(middle[after]) < 1e-4
