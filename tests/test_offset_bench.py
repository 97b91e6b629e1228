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
