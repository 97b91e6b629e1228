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


# slicers from one power-up

def settled_stretch(value=2.7e-3, drift=0.0, at=-300e-9, span=None):
    """Samples at 0.5 ns over the HELD_SPAN ahead of at and 50 ns after it, drifting by drift over the span."""
    span = bench.HELD_SPAN if span is None else span
    t = np.linspace(at - span, at + 50e-9, 301)
    ahead = np.clip((t - (at - span)) / span, 0, 1)
    return t, value + drift * (ahead - 1) + 1e-3 * (t > at)


@pytest.mark.parametrize("value", [2.7e-3, -4.6e-3])
def test_held_reads_the_level_at_its_time(value):
    t, values = settled_stretch(value)
    assert bench.held(t, values, "summer", -300e-9) == pytest.approx(value, abs=1e-9)


def test_held_fails_at_twice_the_drift_allowed_in_either_sign():
    t, values = settled_stretch(drift=bench.SLICER_DRIFT / 2)
    bench.held(t, values, "summer", -300e-9)
    for drift in (2 * bench.SLICER_DRIFT, -2 * bench.SLICER_DRIFT):
        t, values = settled_stretch(drift=drift)
        with pytest.raises(MeasureError, match="moved"):
            bench.held(t, values, "summer", -300e-9)


def test_held_takes_the_ringing_of_long_steps_for_no_drift():
    t, values = settled_stretch()
    ahead = t < -300e-9 - 1e-12
    values[ahead] += 3 * bench.SLICER_DRIFT * (-1) ** np.arange(np.count_nonzero(ahead))
    assert bench.held(t, values, "summer", -300e-9) == pytest.approx(2.7e-3, abs=1e-9)
    values[ahead] += 2 * bench.SLICER_DRIFT * np.linspace(0, 1, np.count_nonzero(ahead))
    with pytest.raises(MeasureError, match="moved"):
        bench.held(t, values, "summer", -300e-9)


def test_held_fails_without_its_span_or_with_nan():
    t, values = settled_stretch(span=bench.HELD_SPAN / 4)
    with pytest.raises(MeasureError, match="saves"):
        bench.held(t, values, "summer", -300e-9)
    t, values = settled_stretch()
    with pytest.raises(MeasureError, match="saves"):
        bench.held(t, values, "summer", -200e-9)
    values[50] = np.nan
    with pytest.raises(MeasureError):
        bench.held(t, values, "summer", -300e-9)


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


def test_the_clocks_run_through_every_step_and_stop_ahead_of_the_shift_reads():
    last_strobe = bench.step_strobes("odd", bench.CLOCKED_STEPS - 1)[-1]
    for sign, tracking in ((1, False), (-1, True)):
        corners = [time for time, _ in clock_levels(bench.clock_points(sign, tracking))]
        assert last_strobe < corners[-1] < bench.clocks_end()
    assert bench.clocks_end() + bench.HELD_SPAN <= bench.shift_reads()[0]
    assert bench.shift_reads()[0] + bench.HELD_SPAN < bench.shift_reads()[1]
    bits = bench.prbs_points().split()
    assert float(bits[-2].rstrip("p")) * 1e-12 > last_strobe - 2 * bench.UI


def test_each_step_changes_after_the_last_and_skips_four_decisions():
    assert bench.step_change(0) < bench.FIRST_EDGE
    for step in range(1, bench.CLOCKED_STEPS):
        change = bench.step_change(step)
        assert bench.step_strobes("odd", step - 1)[-1] < change
        assert bench.step_strobes("even", step)[0] - change > (bench.STEP_SKIPPED - 1) * bench.PERIOD
        assert change - bench.step_strobes("odd", step - 1)[-1] < bench.PERIOD
    even, odd = bench.step_strobes("even", 3), bench.step_strobes("odd", 3)
    assert len(even) == bench.STEP_COUNTED and np.allclose(odd - even, bench.UI)
    assert np.allclose(np.diff(even), bench.PERIOD)


def test_a_delayed_prbs_keeps_its_edges_after_the_delay():
    held_points = bench.prbs_points().split()
    delayed = bench.prbs_points(bench.SLICER_START).split()
    assert delayed[:2] == held_points[:2]
    assert delayed[3::2] == held_points[3::2]
    times = [float(word.rstrip("p")) * 1e-12 for word in delayed[2::2]]
    assert times == pytest.approx([float(word.rstrip("p")) * 1e-12 + bench.SLICER_START for word in held_points[2::2]])


def test_the_powered_slicer_deck_ramps_its_supplies_and_drives_its_controls_through_rc():
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    text = bench.slicer_deck(env, 1.2, ".option method=gear")
    lines = text.splitlines()
    ramp = f"pwl(0 0 {bench.SLICER_RISE * 1e9:.1f}n"
    for name, level in (("vvdd", "{vdd}"), ("vmid", "{vcc-0.4}")):
        line = next(line for line in lines if line.startswith(name + " "))
        assert line.endswith(f"{ramp} {level})")
    assert "vvcc vcc 0 pwl(" in lines
    assert not any(line.startswith((".ic", ".nodeset")) for line in lines)
    # the clock's points, over continuation lines
    first = lines.index("vckp_even sckp_even 0 pwl(")
    body = []
    for line in lines[first + 1:]:
        if line == "+ )":
            break
        body += line[2:].split()
    assert " ".join(body) == bench.clock_points(1, delay=bench.SLICER_START)
    for name, level in (("cal", "0"), ("send", "0"), ("centre_even", "0"), ("trim_odd5", "1.2"), ("trim_odd0", "0.0")):
        assert f"v{name} set_{name} 0 {level}" in lines
        assert f"r{name} set_{name} {name} 1k" in lines and f"c{name} {name} 0 25f" in lines
    assert lines[-2:] == [".option method=gear", ".end"]


def test_the_one_transient_saves_the_gain_holds():
    tran = bench.Slicers.tran()[0].split()
    assert tran[0] == "tran" and tran[-1] == "uic" and len(tran) == 5
    assert float(tran[1]) == bench.STEP
    assert float(tran[2]) == pytest.approx(bench.SLICER_START + bench.shift_reads()[1] + 1e-9)
    assert float(tran[3]) <= bench.GAIN_READS[0] - bench.HELD_SPAN


def test_the_supply_has_a_corner_every_few_ns_to_the_end():
    points = bench.hold_corners().split()
    assert points[:4] == ["0", "0", f"{bench.SLICER_RISE * 1e9:.1f}n", "{vcc}"]
    times = [float(word.rstrip("n")) * 1e-9 for word in points[2::2]]
    assert set(points[3::2]) == {"{vcc}"}
    assert np.allclose(np.diff(times), bench.HOLD_CORNERS)
    assert times[-1] >= bench.SLICER_START + bench.slicer_end()


class Recorder:
    def __init__(self):
        self.calls = []

    def call(self, commands):
        self.calls.append(commands)
        return []


def recording_slicers(tmp_path, reached):
    slicers = bench.Slicers.__new__(bench.Slicers)
    slicers.folder, slicers.session, slicers.running, slicers.reads = tmp_path, Recorder(), True, 0
    slicers.reached = reached
    return slicers


@pytest.mark.parametrize("reached, until, cap", [
    (-300e-9, -150e-9, "set nostepsizelimit"),
    (-150e-9, -bench.SLICER_AHEAD, "set nostepsizelimit"),
    (-bench.SLICER_AHEAD, 2.8e-9, "unset nostepsizelimit"),
    (2.8e-9, bench.clocks_end(), "unset nostepsizelimit"),
    (bench.clocks_end(), bench.shift_reads()[0], "set nostepsizelimit"),
])
def test_the_clocked_stretch_runs_at_short_steps_and_the_holds_at_long_ones(tmp_path, reached, until, cap):
    slicers = recording_slicers(tmp_path, reached)
    with pytest.raises(Exception):
        slicers.advance(["alter vsend dc = 1"], until)   # the recorder writes no data
    commands = slicers.session.calls[0]
    assert commands[0] == "alter vsend dc = 1" and cap in commands and commands[-1] == "resume"
    assert commands.index(cap) < commands.index("resume")
    assert f"stop when time > {bench.SLICER_START + until:.9e}" in commands


@pytest.mark.parametrize("reached, until", [(-150e-9, 2.8e-9), (40e-9, bench.clocks_end() + 50e-9)])
def test_a_run_across_an_end_of_the_clocked_stretch_fails(tmp_path, reached, until):
    with pytest.raises(MeasureError, match="crosses"):
        recording_slicers(tmp_path, reached).advance([], until)


class ModelSlicers(bench.Slicers):
    """Slicers on a stand-in session: each half's summer sits at its offset, plus the trim's
    (code - 32) x lsb, plus the gain times the input level in normal operation, and its latch
    decides the sign of that. The feet read 0.30 V in calibration and 0.36 V in operation."""

    def __init__(self, tmp_path, offsets, lsb=1e-3, gain=0.8, stop_short=0.0, drift=0.0):
        self.folder, self.vdd, self.strategy, self.running, self.reads = tmp_path, 1.2, 0, False, 0
        self.reached = -np.inf
        self.offsets, self.lsb, self.gain, self.stop_short, self.drift = offsets, lsb, gain, stop_short, drift
        self.codes = {half: bench.MID_CODE for half in bench.HALVES}
        self.levels = {half: 0.0 for half in bench.HALVES}
        self.cal = False
        self.columns = {name: [] for name in ["time"] + self.PROBES}
        self.last = -bench.SLICER_SAVED

    def summer(self, half):
        level = self.offsets[half] + (self.codes[half] - bench.MID_CODE) * self.lsb
        return level if self.cal else level + self.gain * self.levels[half]

    def apply(self, command):
        words = command.split()
        name, value = words[1], float(words[-1])
        if name == "vcal":
            self.cal = value > 0.6
        elif name.startswith("vtrim_"):
            half, bit = name[len("vtrim_"):-1], int(name[-1])
            self.codes[half] = (self.codes[half] & ~(1 << bit)) | (int(value > 0.6) << bit)
        elif name.startswith("vcentre_"):
            self.levels[name[len("vcentre_"):]] = value

    def advance(self, commands, until):
        for command in commands:
            if command.startswith("alter"):
                self.apply(command)
        self.reached = until
        # 0.5 ns steps in the holds, 5 ps while the clocks run
        edges = [self.last, min(max(self.last, -1e-9), until), min(max(self.last, bench.clocks_end()), until), until]
        parts = [np.linspace(a, b, max(2, int(round((b - a) / step)) + 1))[1:]
                 for (a, b), step in zip(zip(edges, edges[1:]), (0.5e-9, 5e-12, 0.5e-9)) if b > a]
        t = np.concatenate(parts)
        t = t[t <= until - self.stop_short]
        self.last = until
        self.columns["time"] += list(t)
        for half in bench.HALVES:
            summer = self.summer(half)
            out = 0.2 * (1 if summer > 0 else -1)
            self.columns[f"v(outp_{half})"] += list(2.4 + out / 2 + 0 * t)
            self.columns[f"v(outn_{half})"] += list(2.4 - out / 2 + 0 * t)
            self.columns[f"v(sump_{half})"] += list(2.2 + summer + self.drift * t / 1e-6)
            self.columns[f"v(sumn_{half})"] += list(2.2 + 0 * t)
            for leg in "pn":
                self.columns[f"v(x{half}.foot{leg})"] += list((0.30 if self.cal else 0.36) + 0 * t)
        wave = {name: np.array(values) for name, values in self.columns.items()}
        if wave["time"][-1] < until * (1 - 1e-9) - 1e-15:
            raise MeasureError("the run stopped short")
        return wave


@pytest.mark.parametrize("offsets", [{"even": 5.3e-3, "odd": -7.6e-3}, {"even": -7.6e-3, "odd": 5.3e-3}])
def test_the_search_trims_each_half_and_splits_its_residual(tmp_path, offsets):
    found = bench.search(ModelSlicers(tmp_path, offsets))
    for half, offset_v in offsets.items():
        code = found["searches"][half].code
        residual = offset_v + (code - bench.MID_CODE) * 1e-3
        assert abs(residual) <= 1e-3
        assert found["splits"][half].split == pytest.approx(-residual, abs=bench.SPLIT_RESOLUTION)
        assert found["gain"][half] == pytest.approx(0.8, rel=1e-6)
        assert found["shift"][half] == pytest.approx((code - bench.MID_CODE) * 1e-3, abs=1e-9)
        assert found["cal_feet"][half] == pytest.approx(0.30) and found["normal_feet"][half] == pytest.approx(0.36)
    # the largest code that still decides 0: 26 for +5.3 mV (-0.7 mV left), 39 for -7.6 mV (-0.6 mV)
    expected = {5.3e-3: 26, -7.6e-3: 39}
    assert {half: found["searches"][half].code for half in offsets} == \
        {half: expected[offset_v] for half, offset_v in offsets.items()}
    assert found["steps"] < bench.CLOCKED_STEPS


def test_a_gain_twice_as_large_halves_the_input_levels(tmp_path):
    offsets = {"even": 5.3e-3, "odd": -7.6e-3}
    single = bench.search(ModelSlicers(tmp_path / "a", offsets))
    double = bench.search(ModelSlicers(tmp_path / "b", offsets, gain=1.6))
    for half in bench.HALVES:
        assert double["gain"][half] == pytest.approx(2 * single["gain"][half])
        assert double["splits"][half].split == pytest.approx(single["splits"][half].split, abs=bench.SPLIT_RESOLUTION)


def test_an_offset_past_the_trims_range_is_out_of_range(tmp_path):
    found = bench.search(ModelSlicers(tmp_path, {"even": 40e-3, "odd": 0.2e-3}))
    assert found["searches"]["even"].code == 0 and found["searches"]["even"].out_of_range
    assert not found["searches"]["odd"].out_of_range


def test_a_run_that_stops_short_or_drifts_in_a_hold_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.search(ModelSlicers(tmp_path / "a", {"even": 1e-3, "odd": 1e-3}, stop_short=20e-12))
    with pytest.raises(MeasureError, match="moved"):
        bench.search(ModelSlicers(tmp_path / "b", {"even": 1e-3, "odd": 1e-3}, drift=4 * bench.SLICER_DRIFT / 100e-9 * 1e-6))


def test_a_run_that_goes_back_in_time_fails(tmp_path):
    slicers = bench.Slicers.__new__(bench.Slicers)
    slicers.reached, slicers.running = 1e-9, True
    with pytest.raises(MeasureError, match="past"):
        slicers.advance([], 0.5e-9)
