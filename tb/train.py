#!/usr/bin/env python3
"""Trains the logic in Icarus on the link model and prints the codes it settles on.

python3 tb/train.py PULSES.json [--phase-ps P] [--output codes.json]
"""

from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from summary import SummaryError, case_results  # noqa: E402


def train(pulses: Path, work: Path, phase_s: float | None = None, seed: int = 1) -> dict:
    """Codes, status and PRBS check after training; raises on any failure."""
    from cocotb_tools.runner import get_runner

    pulses = Path(pulses).resolve()
    if not pulses.is_file():
        raise SummaryError(f"no pulse set {pulses}")
    work.mkdir(parents=True, exist_ok=True)
    output = work / "codes.json"
    output.unlink(missing_ok=True)
    (work / "results.xml").unlink(missing_ok=True)

    environment = {"STIRNA_TRAIN_PULSES": str(pulses), "STIRNA_TRAIN_OUTPUT": str(output),
                   "STIRNA_TRAIN_SEED": str(seed)}
    if phase_s is not None:
        environment["STIRNA_TRAIN_PHASE_S"] = repr(phase_s)
    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "bench_top.sv"]
    runner.build(sources=sources, hdl_toplevel="bench_top", build_dir=work / "sim_build",
                 timescale=("1ns", "1ps"), always=True)
    runner.test(test_module="training_run", hdl_toplevel="bench_top", test_dir=ROOT / "tb",
                build_dir=work / "sim_build", results_xml=str(work / "results.xml"), seed=1,
                extra_env=environment)
    if not case_results(work / "results.xml", ["train"])["train"]:
        raise SummaryError("training did not reach its frozen codes")
    return json.loads(output.read_text())


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("pulses", type=Path)
    parser.add_argument("--phase-ps", type=float, help="sampling phase (default: the model's best)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/train")))
    parser.add_argument("--output", type=Path)
    arguments = parser.parse_args(argv)
    phase = None if arguments.phase_ps is None else arguments.phase_ps * 1e-12
    try:
        result = train(arguments.pulses, arguments.work, phase, arguments.seed)
    except (SummaryError, OSError, ValueError) as error:
        print(f"training: {error}", file=sys.stderr)
        return 1
    if arguments.output:
        arguments.output.write_text(json.dumps(result, indent=1) + "\n")
    for name in ("ctle", "tap", "threshold"):
        print(f"{name}_code = {result[name]}")
    for name, value in zip(("trim_even", "trim_odd", "trim_monitor"), result["trims"]):
        print(f"{name} = {value}")
    print(f"cal_status = {result['cal_status']}")
    print(f"prbs_errors = {result['prbs_errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
