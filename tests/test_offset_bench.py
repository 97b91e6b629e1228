import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from stirna.measure import MeasureError

spec = importlib.util.spec_from_file_location("offset_bench", Path(__file__).parents[1] / "benches/offset.py")
bench = importlib.util.module_from_spec(spec)
sys.modules["offset_bench"] = bench
spec.loader.exec_module(bench)

VCC = 2.5


def power_up_run(values=(1.5e-3, -1.4e-3), drift=0.0, modes=bench.SENDER_COMMON_MODES, stop=None):
    """A settled power-up run: the CTLE output sits at values[k] through hold k, and moves by drift
    over the last DRIFT_WINDOW of each hold."""
    ends = bench.hold_ends()
    t = np.arange(0, (stop or ends[-1]) + 0.5e-9, 1e-9)
    output = np.zeros_like(t)
    sender = np.zeros_like(t)
    start = 0.0
    for end, value, mode in zip(ends, values, modes):
        inside = (t > start) & (t <= end + 1e-12)
        output[inside] = value + drift * np.clip((t[inside] - (end - bench.DRIFT_WINDOW)) / bench.DRIFT_WINDOW, -2, 1)
        sender[inside] = mode
        start = end
    return {"time": t, "ctle_out": output, "v(sendcm)": sender}


def code_levels(code=bench.CTLE_CODE, low=0.0, high=VCC):
    return {f"{leg}{stage}{bit}": (high if ((code >> bit) & 1) == (leg == "on") else low)
            for stage in (1, 2) for bit in range(4) for leg in ("on", "off")}


# front end from power-up

@pytest.mark.parametrize("values", [(1.5e-3, -1.4e-3), (-1.4e-3, 1.5e-3), (6.9e-3, 2.9e-3)])
def test_hold_values_read_each_hold_end(values):
    found = bench.hold_values(power_up_run(values))
    assert list(found) == list(bench.SENDER_COMMON_MODES)
    assert found[bench.SENDER_COMMON_MODES[0]] == pytest.approx(values[0], abs=1e-9)
    assert found[bench.SENDER_COMMON_MODES[1]] == pytest.approx(values[1], abs=1e-9)


def test_a_run_still_moving_fails_at_twice_the_drift_allowed():
    bench.hold_values(power_up_run(drift=bench.SETTLED / 2))
    with pytest.raises(MeasureError, match="still moving"):
        bench.hold_values(power_up_run(drift=2 * bench.SETTLED))
    with pytest.raises(MeasureError, match="still moving"):
        bench.hold_values(power_up_run(drift=-2 * bench.SETTLED))


def test_swapped_common_modes_fail():
    with pytest.raises(MeasureError, match="sender"):
        bench.hold_values(power_up_run(modes=bench.SENDER_COMMON_MODES[::-1]))


def test_a_run_that_stopped_short_or_went_to_nan_fails():
    with pytest.raises(MeasureError, match="stopped"):
        bench.hold_values(power_up_run(stop=bench.hold_ends()[-1] - 100e-9))
    broken = power_up_run()
    broken["ctle_out"][5] = np.nan
    with pytest.raises(MeasureError):
        bench.hold_values(broken)


def test_level_shifters_hold_the_code():
    bench.level_shifters(code_levels(), VCC)
    for code in (bench.CTLE_CODE ^ 1, bench.CTLE_CODE ^ 8):
        with pytest.raises(MeasureError, match="powered up"):
            bench.level_shifters(code_levels(code), VCC)


def test_level_shifters_half_way_missing_or_nan_fail():
    with pytest.raises(MeasureError, match="powered up"):
        bench.level_shifters(code_levels(low=0.4 * VCC, high=0.6 * VCC), VCC)
    levels = code_levels()
    del levels["off23"]
    with pytest.raises(MeasureError, match="no level"):
        bench.level_shifters(levels, VCC)
    levels = code_levels()
    levels["on13"] = float("nan")
    with pytest.raises(MeasureError):
        bench.level_shifters(levels, VCC)


def test_power_up_ramps_every_dc_source_and_holds_the_sender():
    lines = ["vvcc vcc 0 {vcc}", "vctle3 ctle3 0 1.2", "vcm sendcm 0 0.95", "vprbs prbs 0 pwl(0 0 1n 1)",
             ".nodeset v(a)=1", "xbias vbias vcc vdd 0 bias"]
    found = bench.powered_up(lines)
    assert found[0] == f"vvcc vcc 0 pwl(0 0 {bench.POWER_UP_RISE:.3e} {{vcc}})"
    assert found[1] == f"vctle3 ctle3 0 pwl(0 0 {bench.POWER_UP_RISE:.3e} 1.2)"
    assert found[3] == lines[3] and found[-1] == lines[-1]
    assert not any(line.startswith(".nodeset") for line in found)
    points = found[2].split("pwl(")[1].rstrip(")").split()
    times = [float(word.rstrip("n")) * 1e-9 for word in points[::2]]
    levels = [float(word) for word in points[1::2]]
    ends = bench.hold_ends()
    assert levels == [0.0, 0.95, 0.95, 1.45, 1.45]
    assert times[2] == pytest.approx(ends[0]) and times[4] == pytest.approx(ends[1])
    assert times[3] - times[2] == pytest.approx(bench.COMMON_MODE_RAMP)


# failures another strategy can clear

@pytest.mark.parametrize("text, expected", [
    ("ngspice: Error: Transient op failed, timestep too small; see slicers0.log", True),
    ("ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.75e-10, timestep = 6.25e-24", True),
    ("no summer output in the operating point; see slicers0.log", True),
    ("ngspice: Error: no such vector v(outp_even); see slicers0.log", False),
    ("ngspice ended during: tran 5.0e-12 6.6000e-10; see slicers0.log", False),
])
def test_only_numerical_failures_go_to_another_strategy(text, expected):
    assert bench.numerical(bench.SpiceError(text)) is expected


def test_each_half_is_wired_as_in_the_receiver():
    lines = bench.half_lines("even", "odd", "ckp ckn", "inp inn", "trim_even")
    ports = lines[0].split()
    assert ports[-5:] == ["vcc", "vdd", "0", "vbias", "dfe_half"]
    assert ports[9:15] == ["sump_even", "sumn_even", "dacp_even", "dacn_even", "fbp_even", "fbn_even"]
    # The trim's ip leg on the sumn cascode, the threshold sink on both
    trim = next(line for line in lines if line.startswith("xtrim_even")).split()
    assert trim[7:9] == ["dacn_even", "dacp_even"] and trim[-1] == "trim_dac"
    assert "xlevel_even dacp_even dacn_even vdd 0 vbias threshold_sink" in lines
    for node in ("dacp_even", "dacn_even", "itap_even"):
        assert f"cw{node} {node} 0 10f" in lines


# slicer trials from power-up

def settled_stretch(value=2.7e-3, drift=0.0, first=-bench.SLICER_SAVED, last=0.7e-9):
    t = np.concatenate([np.linspace(first, 0, 200), np.linspace(5e-12, last, 100)])
    ahead = np.clip((t - first) / -first, 0, 1)
    return t, value + drift * (ahead - 1) + 1e-3 * (t > 0.1e-9)


@pytest.mark.parametrize("value", [2.7e-3, -4.6e-3])
def test_held_reads_the_level_at_the_start(value):
    t, values = settled_stretch(value)
    assert bench.held(t, values, "summer") == pytest.approx(value, abs=1e-9)


def test_held_fails_at_twice_the_drift_allowed_in_either_sign():
    t, values = settled_stretch(drift=bench.SLICER_DRIFT / 2)
    bench.held(t, values, "summer")
    for drift in (2 * bench.SLICER_DRIFT, -2 * bench.SLICER_DRIFT):
        t, values = settled_stretch(drift=drift)
        with pytest.raises(MeasureError, match="moved"):
            bench.held(t, values, "summer")


def test_held_takes_the_ringing_of_long_steps_for_no_drift():
    t, values = settled_stretch()
    ahead = t < 0
    values[ahead] += 3 * bench.SLICER_DRIFT * (-1) ** np.arange(np.count_nonzero(ahead))
    assert bench.held(t, values, "summer") == pytest.approx(2.7e-3, abs=1e-9)
    values[ahead] += 2 * bench.SLICER_DRIFT * np.linspace(0, 1, np.count_nonzero(ahead))
    with pytest.raises(MeasureError, match="moved"):
        bench.held(t, values, "summer")


def test_held_fails_without_the_saved_stretch_or_with_nan():
    t, values = settled_stretch(first=-bench.SLICER_SAVED / 4)
    with pytest.raises(MeasureError, match="saves"):
        bench.held(t, values, "summer")
    t, values = settled_stretch(first=0.1e-9)
    with pytest.raises(MeasureError):
        bench.held(t, values, "summer")
    t, values = settled_stretch()
    values[50] = np.nan
    with pytest.raises(MeasureError):
        bench.held(t, values, "summer")


def clock_levels(points: str) -> list[tuple[float, str]]:
    words = points.split()
    return [(float(time.rstrip("p")) * 1e-12, level) for time, level in zip(words[::2], words[1::2])]


@pytest.mark.parametrize("sign, tracking", [(1, False), (-1, False), (1, True), (-1, True)])
def test_a_delayed_clock_ramps_up_and_keeps_its_edges_after_the_delay(sign, tracking):
    held_points = clock_levels(bench.clock_points(sign, tracking))
    delayed = clock_levels(bench.clock_points(sign, tracking, bench.SLICER_START))
    assert delayed[:2] == [(0.0, "0"), (pytest.approx(bench.SLICER_RISE), held_points[0][1])]
    assert [level for _, level in delayed[2:]] == [level for _, level in held_points[1:]]
    assert [time for time, _ in delayed[2:]] == pytest.approx([time + bench.SLICER_START for time, _ in held_points[1:]])
    assert held_points[1][1] == held_points[0][1]


def test_a_delayed_prbs_keeps_its_edges_after_the_delay():
    held_points = bench.prbs_points().split()
    delayed = bench.prbs_points(bench.SLICER_START).split()
    assert delayed[:2] == held_points[:2]
    assert delayed[3::2] == held_points[3::2]
    times = [float(word.rstrip("p")) * 1e-12 for word in delayed[2::2]]
    assert times == pytest.approx([float(word.rstrip("p")) * 1e-12 + bench.SLICER_START for word in held_points[2::2]])


def test_the_powered_slicer_deck_ramps_its_supplies_and_takes_no_guess():
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    lines = bench.slicer_deck(env, 1.2, ".option method=gear").splitlines()
    ramp = f"pwl(0 0 {bench.SLICER_RISE * 1e9:.1f}n"
    for name, level in (("vvcc", "{vcc}"), ("vvdd", "{vdd}"), ("vmid", "{vcc-0.4}")):
        line = next(line for line in lines if line.startswith(name + " "))
        assert line.endswith(f"{ramp} {level})")
    assert not any(line.startswith((".ic", ".nodeset")) for line in lines)
    clock = next(line for line in lines if line.startswith("vckp_even "))
    assert clock == f"vckp_even sckp_even 0 pwl({bench.clock_points(1, delay=bench.SLICER_START)})"
    assert lines[-2:] == [".option method=gear", ".end"]


def test_a_trial_holds_to_the_start_and_resumes_at_its_own_step():
    slicers = bench.Slicers.__new__(bench.Slicers)
    slicers.fine = False
    control = slicers.tran(0.66e-9)
    tran = next(line for line in control if line.startswith("tran")).split()
    assert float(tran[1]) == bench.STEP and tran[-1] == "uic"
    assert float(tran[2]) == pytest.approx(bench.SLICER_START + 0.66e-9)
    assert float(tran[3]) == pytest.approx(bench.SLICER_START - bench.SLICER_SAVED)
    stop = float(control[1].split()[-1])
    assert control[0] == "set nostepsizelimit" and stop == pytest.approx(bench.SLICER_START - bench.SLICER_AHEAD)
    assert control.index("unset nostepsizelimit") < control.index("resume") == len(control) - 1
    assert control.index("delete all") > control.index(next(line for line in control if line.startswith("tran")))
    slicers.fine = True
    assert float(next(line for line in slicers.tran(0.66e-9) if line.startswith("tran")).split()[1]) == bench.FINE_STEP
    held_only = slicers.tran(0)
    assert "resume" not in held_only and not any(line.startswith("stop") for line in held_only)
    assert slicers.expand(["alter vsend dc = 1", "trial 0"]) == ["alter vsend dc = 1"] + held_only


def trial_slicers(tmp_path, signs, stop_short=0.0, summer_drift=0.0):
    """Slicers whose session writes a trial run: each half's latch output at signs[half] x 0.2 V
    after the start, flat summers and feet, and the run ending stop_short ahead of its stop."""
    slicers = bench.Slicers.__new__(bench.Slicers)
    slicers.folder, slicers.runs, slicers.fine, slicers.feet = tmp_path, 0, False, {}

    def call(commands):
        name = next(command.split()[1] for command in commands if command.startswith("wrdata"))
        stop = bench.strobe_times("odd", 1)[-1] + 10e-12
        t = np.concatenate([np.linspace(-bench.SLICER_SAVED, 0, 40), np.arange(5e-12, stop - stop_short, 5e-12)])
        columns = {"time": t + bench.SLICER_START}
        for half in bench.HALVES:
            out = 0.2 * signs[half] * (t > 0)
            columns[f"v(outp_{half})"], columns[f"v(outn_{half})"] = 2.4 + out / 2, 2.4 - out / 2
            columns[f"v(x{half}.footp)"] = np.full_like(t, 0.34 if half == "even" else 0.36)
            columns[f"v(x{half}.footn)"] = np.full_like(t, 0.35)
            columns[f"v(sump_{half})"] = 2.2 + summer_drift * (t + bench.SLICER_SAVED) / bench.SLICER_SAVED
            columns[f"v(sumn_{half})"] = np.full_like(t, 2.2)
        rows = [" ".join(columns)] + [" ".join(f"{column[k]:.12e}" for column in columns.values())
                                     for k in range(t.size)]
        (tmp_path / name).write_text("\n".join(rows) + "\n")
        return []

    slicers.call = call
    return slicers


@pytest.mark.parametrize("signs", [{"even": 1, "odd": -1}, {"even": -1, "odd": 1}])
def test_a_trial_reads_each_half_and_its_foot_at_the_start(tmp_path, signs):
    slicers = trial_slicers(tmp_path, signs)
    found = slicers.run([], 1)
    assert {half: list(bits) for half, bits in found.items()} == \
        {half: [1 if sign > 0 else 0] for half, sign in signs.items()}
    assert slicers.feet == {"even": pytest.approx(0.34), "odd": pytest.approx(0.35)}


def test_a_trial_that_stops_short_or_drifts_fails(tmp_path):
    with pytest.raises(MeasureError, match="stopped"):
        trial_slicers(tmp_path, {"even": 1, "odd": 1}, stop_short=20e-12).run([], 1)
    with pytest.raises(MeasureError, match="moved"):
        trial_slicers(tmp_path, {"even": 1, "odd": 1}, summer_drift=4 * bench.SLICER_DRIFT).run([], 1)
