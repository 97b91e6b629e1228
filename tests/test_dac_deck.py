import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parents[1] / "benches" / "dac.sp"
SWEEP = "dc vsweep -5 8.02 0.05"


def control() -> str:
    text = DECK.read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.MULTILINE | re.DOTALL)
    assert match, "no control section in the dac deck"
    assert SWEEP in match.group(0)
    return match.group(0)


def staircase(steps_mv: list[float], start_mv: float = -190.0) -> list[float]:
    levels = [start_mv]
    for step in steps_mv:
        levels.append(levels[-1] + step)
    return levels


def run(
    tmp_path: Path,
    threshold_mv: list[float],
    sweep: str = SWEEP,
    tap_mv: float | None = None,
) -> tuple[int, dict[str, float], str]:
    """Run the deck's own measurement on summer voltages that follow a given staircase.

    threshold_mv holds v(n) - v(p) of the monitor summer at codes 0 to 63, and the tap's move at
    code 63 gives tap_mv, or repeats the last level. The even trim follows the same staircase at a
    fifth.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    assert len(threshold_mv) == 64
    levels = threshold_mv + [threshold_mv[-1] if tap_mv is None else tap_mv]
    table = ", ".join(f"{code}, {level / 1000:.9g}" for code, level in enumerate(levels))
    lines = [
        "* dac deck measurement on a known staircase",
        "vsweep sweep 0 0",
        "vselect3 select3 0 0",
        "vselect4 select4 0 0",
        "vselect5 select5 0 0",
        "vcc vcc 0 2.5",
        "vdd vdd 0 1.2",
        "bcode3 code3 0 v = 1.2 * v(select3)",
        "bcode4 code4 0 v = 1.2 * v(select4)",
        "bcode5 code5 0 v = 1.2 * v(select5)",
        "bcount count 0 v = min(v(sweep), 7) + 8 * (v(select3) + 2 * v(select4) + 4 * v(select5))",
        "btap tap 0 v = v(sweep) > 7.5 ? 1 : 0",
        # The power-up points before code 0 hold levels that no code gives
        "blevel level 0 v = pwl(v(count) + v(tap), " + table + ") + (v(sweep) < -0.01 ? 0.5 : 0)",
        "bn ioffn_monitor 0 v = 2.1 + v(level) / 2",
        "bp ioffp_monitor 0 v = 2.1 - v(level) / 2",
        "bpe ioffp_even 0 v = 2.2 + v(level) / 10",
        "bne ioffn_even 0 v = 2.2 - v(level) / 10",
        "vtail itap_monitor 0 1.6",
        control().replace(SWEEP, sweep),
        ".end",
    ]
    (tmp_path / "dac.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run([ngspice, "-b", "dac.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}
    return result.returncode, figures, log


def test_even_staircase(tmp_path):
    code, figures, log = run(tmp_path, staircase([6.0] * 63))
    assert code == 0, log
    assert figures["range_mv"] == pytest.approx(186.0, abs=0.01)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-4)
    assert figures["threshold_lsb_mv"] == pytest.approx(6.0, abs=1e-4)
    assert figures["trim_lsb_mv"] == pytest.approx(1.2, abs=1e-4)
    assert figures["trim_dnl_lsb"] == pytest.approx(0.0, abs=1e-4)


def test_half_the_steps_halve_the_range(tmp_path):
    code, figures, log = run(tmp_path, staircase([3.0] * 63))
    assert code == 0, log
    assert figures["range_mv"] == pytest.approx(93.0, abs=0.01)


@pytest.mark.parametrize("at", [5, 31, 40])
def test_missing_code(tmp_path, at):
    steps = [6.0] * 63
    steps[at] = 0.0
    code, figures, log = run(tmp_path, staircase(steps))
    assert code == 0, log
    lsb = 6.0 * 62 / 63
    assert figures["dnl_lsb"] == pytest.approx(1.0, abs=1e-4)
    assert figures["threshold_lsb_mv"] == pytest.approx(lsb, abs=1e-4)


@pytest.mark.parametrize("wide, narrow", [(10, 50), (50, 10)])
def test_worst_step_in_either_order(tmp_path, wide, narrow):
    steps = [6.0] * 63
    steps[wide] = 9.0
    steps[narrow] = 4.0
    code, figures, log = run(tmp_path, staircase(steps))
    assert code == 0, log
    lsb = (6.0 * 61 + 13.0) / 63
    assert figures["dnl_lsb"] == pytest.approx(9.0 / lsb - 1, abs=1e-4)


def test_double_step(tmp_path):
    steps = [6.0] * 63
    steps[31] = 12.0
    code, figures, log = run(tmp_path, staircase(steps))
    assert code == 0, log
    lsb = 6.0 * 64 / 63
    assert figures["dnl_lsb"] == pytest.approx(12.0 / lsb - 1, abs=1e-4)


@pytest.mark.parametrize("lower, upper, expected", [(5.0, 6.0, 160.0), (6.0, 5.0, 155.0)])
def test_range_takes_the_smaller_side(tmp_path, lower, upper, expected):
    code, figures, log = run(tmp_path, staircase([lower] * 32 + [upper] * 31))
    assert code == 0, log
    assert figures["range_mv"] == pytest.approx(expected, abs=0.01)


def test_swapped_sign_gives_a_negative_range(tmp_path):
    code, figures, log = run(tmp_path, staircase([-6.0] * 63, start_mv=190.0))
    assert code == 0, log
    assert figures["range_mv"] == pytest.approx(-192.0, abs=0.01)


def test_tap_side_is_read_after_code_63(tmp_path):
    code, figures, log = run(tmp_path, staircase([6.0] * 63), tap_mv=100.0)
    assert code == 0, log
    assert figures["range_mv"] == pytest.approx(186.0, abs=0.01)
    assert figures["tap_vce_code0_v"] == pytest.approx(0.405, abs=1e-6)
    assert figures["tap_vce_code63_v"] == pytest.approx(0.45, abs=1e-6)
    assert figures["monitor_drop_code0_v"] == pytest.approx(0.495, abs=1e-6)
    assert figures["monitor_drop_code63_v"] == pytest.approx(0.45, abs=1e-6)
    assert figures["monitor_cm_code63_v"] == pytest.approx(0.4, abs=1e-6)


def test_short_sweep_fails(tmp_path):
    code, figures, log = run(tmp_path, staircase([6.0] * 63), sweep="dc vsweep -5 6.02 0.05")
    assert code != 0
    assert "range_mv" not in figures and "dnl_lsb" not in figures
    assert "error: sweep 0 did not reach its 261 points" in log


def test_failed_sweep_fails(tmp_path):
    code, figures, log = run(tmp_path, staircase([6.0] * 63), sweep="")
    assert code != 0
    assert "range_mv" not in figures and "dnl_lsb" not in figures
    assert "error: sweep 0 did not reach" in log


def test_points_off_the_codes_fail(tmp_path):
    code, figures, log = run(tmp_path, staircase([6.0] * 63), sweep="dc vsweep -4.5 8.52 0.05")
    assert code != 0
    assert "range_mv" not in figures and "dnl_lsb" not in figures
    assert "off code 0" in log


def test_failed_later_sweep_fails(tmp_path):
    # The sweep for code[5:3] = 3 never runs, so the vectors in view are those of the sweep before.
    sweep = "if segment <> 3\n" + SWEEP + "\nend"
    code, figures, log = run(tmp_path, staircase([6.0] * 63), sweep=sweep)
    assert code != 0
    assert "range_mv" not in figures and "dnl_lsb" not in figures
    assert "error: code[5:3] is not set at code 24" in log
