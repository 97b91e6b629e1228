import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("generate_demux", BENCHES / "generate_demux.py")
generate_demux = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate_demux)

# Line transitions in ns, inside the bench's 4 to 13.4 ns window
TRANSITIONS = [4.25, 5.25, 6.75, 7.25, 9.25, 11.25, 12.75]


def levels(times, low, high, edge=0.025):
    points = [(0.0, low)]
    level = low
    for time in times:
        points += [(time - edge / 2, level), (time + edge / 2, high + low - level)]
        level = high + low - level
    return " ".join(f"{time:.4f}n {value:g}" for time, value in points)


def converter_figures(tmp_path, outputs):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is needed to run the converter check")
    deck = ["* converter check", "vvdd vdd 0 1.2",
            f"vp q0p 0 pwl({levels(TRANSITIONS, 1.5, 1.65)})",
            f"vn q0n 0 pwl({levels(TRANSITIONS, 1.65, 1.5)})",
            f"vo line0 0 pwl({levels(outputs, 0, 1.2)})",
            ".subckt divider inp inn", "rp inp dp 1k", "rpl dp 0 1k", "rn inn dn 1k", "rnl dn 0 1k", ".ends",
            "xl0 q0p q0n divider", ".control", "tran 2p 14n", "let d0 = v(q0p) - v(q0n)",
            generate_demux.converter_lines(1), ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run([ngspice, "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("converter_"):
            figures[words[0]] = float(words[2])
    assert done.returncode == 0 and len(figures) == 5, done.stdout[-2000:] + done.stderr[-2000:]
    return figures


def test_committed_deck_is_what_the_generator_writes():
    assert (BENCHES / "demux.sp").read_text() == generate_demux.deck(104.0)


def test_converter_passing_every_transition(tmp_path):
    found = converter_figures(tmp_path, [time + 0.3 for time in TRANSITIONS])
    assert found["converter_missed"] == 0
    assert found["converter_extra"] == 0
    assert found["converter_delay_min_ps"] == pytest.approx(300, abs=2)
    assert found["converter_delay_max_ps"] == pytest.approx(300, abs=2)
    assert found["converter_input_vppd"] == pytest.approx(0.15, abs=0.005)


def test_converter_with_unequal_delays_reports_both_ends(tmp_path):
    delays = [0.2, 0.35, 0.2, 0.2, 0.2, 0.2, 0.2]
    found = converter_figures(tmp_path, [time + delay for time, delay in zip(TRANSITIONS, delays)])
    assert found["converter_missed"] == 0
    assert found["converter_delay_min_ps"] == pytest.approx(200, abs=2)
    assert found["converter_delay_max_ps"] == pytest.approx(350, abs=2)


def test_converter_dropping_a_pulse(tmp_path):
    # The one-bit pulse at 6.75 to 7.25 ns never reaches the output.
    outputs = [time + 0.3 for time in TRANSITIONS if time not in (6.75, 7.25)]
    found = converter_figures(tmp_path, outputs)
    assert found["converter_missed"] >= 1


def test_converter_with_a_glitch(tmp_path):
    outputs = sorted([time + 0.3 for time in TRANSITIONS] + [10.0, 10.1])
    found = converter_figures(tmp_path, outputs)
    assert found["converter_missed"] == 0
    assert found["converter_extra"] == 2
