#!/usr/bin/env python3
"""Setup and hold of the trees' sg13g2_dfrbp_1 at one corner and the lane's edge rates."""

from __future__ import annotations

import argparse
import os
import sys
from collections.abc import Mapping
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from stirna import measure  # noqa: E402
from stirna.flop_timing import FlopTiming, captured, clock_to_q, level_crossings, search  # noqa: E402
from stirna.spice import SpiceError, run_batch, write_spiceinit  # noqa: E402

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PS = 1e-12
SOURCE_OHMS = 50
LOAD_CAP = "2f"

# The clock runs at clk1g's 1 GHz and 50% duty. Eight rising edges: each trial edge follows an
# edge that sets Q to the other value with a long setup, so every trial starts from a known Q.
PERIOD = 1e-9
FIRST_EDGE = 0.5e-9
EDGES = 8
TRIAL_EDGES = {"setup_rise": 1, "setup_fall": 3, "hold_rise": 5, "hold_fall": 7}
CAPTURES = {"setup_rise": True, "setup_fall": False, "hold_rise": False, "hold_fall": True}
STOP = FIRST_EDGE + (EDGES - 1) * PERIOD + PERIOD / 2 + 50 * PS

# Search ranges (s), each bisected down to RESOLUTION. Clock-to-Q is taken at the long ends, so
# a figure within CLEARANCE of its long end is refused.
RANGES = {"setup_rise": (-100 * PS, 400 * PS), "setup_fall": (-100 * PS, 400 * PS),
          "hold_rise": (-300 * PS, 300 * PS), "hold_fall": (-300 * PS, 300 * PS)}
RESOLUTION = 0.5 * PS
CLEARANCE = 100 * PS
ALLOWANCE = 0.1

# The cell's nodes hold a few fC, far below ngspice's default charge tolerance of 10 fC, so the
# truncation error never shortened the step and only the cap set it. With chgtol at 0.01 fC the
# error sets the step through every edge, and a 25 ps cap between edges moved no figure by more
# than 0.6 ps against a 1 ps cap at ss_cold and ff, in about a third of the CPU time.
OPTIONS = ".option method=gear chgtol=1e-17"
# Halving the step to 12.5 ps moved no figure by more than 0.6 ps at tt, ss, ss_cold and ff.
STEP = 25 * PS


class FlopError(RuntimeError):
    """A characterisation run that failed or gave no trustworthy figure; the bench must exit non-zero."""


def ramps(transitions: list[tuple[float, bool]], rise: float, fall: float) -> str:
    """PWL points of a rail-to-rail wave from 0 that steps at the given 50% times, with linear ramps.

    rise and fall are 20-80% times, so each ramp lasts 1/0.6 of its own.
    """
    points = [(0.0, "0")]
    level = False
    end = 0.0
    for middle, rising in sorted(transitions):
        if rising == level:
            raise FlopError(f"two {'rising' if rising else 'falling'} transitions in a row at {middle:.4e} s")
        length = (rise if rising else fall) / 0.6
        if middle - length / 2 <= end:
            raise FlopError(f"the ramp at {middle:.4e} s overlaps the one before")
        end = middle + length / 2
        points += [(middle - length / 2, "{vdd}" if level else "0"), (end, "{vdd}" if rising else "0")]
        level = rising
    return " ".join(f"{time:.6e} {value}" for time, value in points)


def edge_time(index: int) -> float:
    return FIRST_EDGE + index * PERIOD


def clock_transitions() -> list[tuple[float, bool]]:
    rises = [(edge_time(index), True) for index in range(EDGES)]
    return rises + [(time + PERIOD / 2, False) for time, _ in rises]


def data_transitions(offsets: Mapping[str, float]) -> list[tuple[float, bool]]:
    """D of one slot, low at the start; Q is set to the opposite value one edge before each trial."""
    half = PERIOD / 2
    setup_rise, setup_fall = edge_time(TRIAL_EDGES["setup_rise"]), edge_time(TRIAL_EDGES["setup_fall"])
    hold_rise, hold_fall = edge_time(TRIAL_EDGES["hold_rise"]), edge_time(TRIAL_EDGES["hold_fall"])
    return [(setup_rise - offsets["setup_rise"], True), (setup_fall - offsets["setup_fall"], False),
            (hold_rise - PERIOD - half, True), (hold_rise - half, False), (hold_rise + offsets["hold_rise"], True),
            (hold_fall - PERIOD - half, False), (hold_fall - half, True), (hold_fall + offsets["hold_fall"], False)]


def probes(count: int) -> list[str]:
    return ["v(vdd)"] + [f"v({node}{slot})" for slot in range(count) for node in ("clk", "d", "q")]


def deck(header: Path, cells: Path, slots: list[Mapping[str, float]], clock_transition: float, data_rise: float,
         data_fall: float, name: str, step: float = STEP) -> str:
    """A transient with one flop a slot, each tried at its own offsets."""
    lines = [f"* sg13g2_dfrbp_1 setup and hold trials, {len(slots)} slots",
             f".include {header}", f".include {cells}", "",
             "Vdd vdd 0 {vdd}",
             f"Vclk clock 0 PWL({ramps(clock_transitions(), clock_transition, clock_transition)})"]
    for slot, offsets in enumerate(slots):
        lines += ["", f"* slot {slot}",
                  f"Rclk{slot} clock clk{slot} {SOURCE_OHMS}",
                  f"Vd{slot} data{slot} 0 PWL({ramps(data_transitions(offsets), data_rise, data_fall)})",
                  f"Rd{slot} data{slot} d{slot} {SOURCE_OHMS}",
                  f"Xflop{slot} q{slot} qn{slot} clk{slot} d{slot} vdd vdd 0 sg13g2_dfrbp_1",
                  f"Xload{slot} load{slot} loadn{slot} 0 q{slot} vdd vdd 0 sg13g2_dfrbp_1",
                  f"Cq{slot} q{slot} 0 {LOAD_CAP}", f"Cqn{slot} qn{slot} 0 {LOAD_CAP}"]
    names = " ".join(probes(len(slots)))
    lines += ["", OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", f"save {names}",
              f"tran {step / 50:.3e} {STOP:.6e} 0 {step:.3e}", f"wrdata {name}.txt {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder: Path, name: str, text: str) -> float:
    """Run one deck in ngspice; returns the CPU seconds it took."""
    try:
        return run_batch(folder, name, text)[1]
    except SpiceError as failure:
        raise FlopError(str(failure)) from None


def crossing_near(t, wave, level: float, time: float, rising: bool, reach: float) -> float:
    found, up = level_crossings(t, wave, level)
    found = found[(up == rising) & (np.abs(found - time) <= reach)]
    if found.size != 1:
        raise FlopError(f"{found.size} {'rising' if rising else 'falling'} crossings within "
                        f"{reach * 1e12:.0f} ps of {time:.4e} s")
    return float(found[0])


class Trials:
    """ngspice runs of trial slots at one corner, a deck each, judged against the first run's first slot.

    The first run's first slot holds the long end of every range, so its clock-to-Q is the reference.
    """

    def __init__(self, header: Path, cells: Path, folder: Path, vdd: float, clock_transition: float,
                 data_rise: float, data_fall: float, step: float):
        self.header, self.cells, self.folder = header, cells, folder
        self.vdd = vdd
        self.edges = (clock_transition, data_rise, data_fall)
        self.step = step
        self.reach = max(self.edges) / 0.6
        self.reference: dict[str, float] | None = None
        self.at_pins: dict[tuple[str, float], float] = {}
        self.runs = 0
        self.cpu = 0.0

    def __call__(self, slots: list[dict[str, float]]) -> list[dict[str, bool]]:
        self.runs += 1
        name = f"flop_{self.runs}"
        self.cpu += simulate(self.folder, name, deck(self.header, self.cells, slots, *self.edges, name, self.step))
        data = measure.read_wrdata(self.folder / f"{name}.txt", probes(len(slots)))
        if np.max(np.abs(data["v(vdd)"] - self.vdd)) > 1e-3:
            raise FlopError(f"{name}: the header's vdd is not the {self.vdd} V asked for")
        t = data["time"]
        level = self.vdd / 2

        def edge(slot: int, trial: str) -> float:
            return crossing_near(t, data[f"v(clk{slot})"], level, edge_time(TRIAL_EDGES[trial]), True, self.reach)

        if self.reference is None:
            self.reference = {}
            for trial in TRIAL_EDGES:
                clock = edge(0, trial)
                try:
                    self.reference[trial] = clock_to_q(t, data["v(q0)"], clock, clock + PERIOD / 2, level,
                                                       CAPTURES[trial])
                except measure.MeasureError as failure:
                    raise measure.MeasureError(f"{trial}: the longest offset {slots[0][trial]:.4e} s still fails "
                                               f"({failure})") from None

        found = []
        for slot, offsets in enumerate(slots):
            verdicts = {}
            for trial, index in TRIAL_EDGES.items():
                clock = edge(slot, trial)
                sign = -1 if trial.startswith("setup") else 1
                change = crossing_near(t, data[f"v(d{slot})"], level, edge_time(index) + sign * offsets[trial],
                                       trial.endswith("rise"), self.reach)
                self.at_pins[trial, offsets[trial]] = sign * (change - clock)
                verdicts[trial] = captured(t, data[f"v(q{slot})"], clock, clock + PERIOD / 2, level, CAPTURES[trial],
                                           self.reference[trial], ALLOWANCE)
            found.append(verdicts)
        return found


def flop_timing(header: Path, folder: Path, vdd: float, clock_transition: float, data_rise: float,
                data_fall: float, step: float = STEP) -> FlopTiming:
    """Setup and hold (s) of sg13g2_dfrbp_1 at the header's corner, for the given 20-80% times (s)."""
    for label, value in (("vdd", vdd), ("clock transition", clock_transition), ("D rise", data_rise),
                         ("D fall", data_fall), ("time step", step)):
        if not (np.isfinite(value) and value > 0):
            raise FlopError(f"{label} {value} is not positive")
    cells = Path(os.path.expandvars(STDCELLS))
    for path in (header, cells):
        if not Path(path).is_file():
            raise FlopError(f"no file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").is_file():
        write_spiceinit(folder)

    trials = Trials(Path(header), cells, folder, vdd, clock_transition, data_rise, data_fall, step)
    try:
        found = search(trials, RANGES, RESOLUTION)
    except measure.MeasureError as failure:
        raise FlopError(f"flop_{trials.runs}: {failure}") from None
    for trial, offset in found.items():
        if offset > RANGES[trial][1] - CLEARANCE:
            raise FlopError(f"{trial}: {offset / PS:.1f} ps lies within {CLEARANCE / PS:.0f} ps of the longest "
                            "offset, where clock-to-Q is taken")
    timing = FlopTiming(**{trial: trials.at_pins[trial, offset] for trial, offset in found.items()})
    print(f"sg13g2_dfrbp_1 setup {timing.setup_rise / PS:.1f} ps (D rising), {timing.setup_fall / PS:.1f} ps "
          f"(falling), hold {timing.hold_rise / PS:.1f} ps (rising), {timing.hold_fall / PS:.1f} ps (falling), "
          f"{trials.runs} runs, {trials.cpu:.1f} CPU s")
    return timing


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="setup and hold of sg13g2_dfrbp_1 at one corner")
    parser.add_argument("header", type=Path)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--clock", type=float, default=64 * PS, help="clock 20-80%% time (s)")
    parser.add_argument("--rise", type=float, default=24 * PS, help="D 20-80%% rise time (s)")
    parser.add_argument("--fall", type=float, default=24 * PS, help="D 20-80%% fall time (s)")
    parser.add_argument("--step", type=float, default=STEP, help="largest time step (s)")
    args = parser.parse_args(argv)
    flop_timing(args.header.resolve(), args.folder.resolve(), args.vdd, args.clock, args.rise, args.fall, args.step)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (FlopError, measure.MeasureError) as failure:
        print(f"flop failed: {failure}", file=sys.stderr)
        sys.exit(1)
