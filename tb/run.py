#!/usr/bin/env python3
"""Logic bench: builds the RTL in Icarus and runs every cocotb case against the link model."""

from __future__ import annotations

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from summary import SummaryError, case_results, unknown_outputs  # noqa: E402

CASES = [
    "reset_outputs_known",
    "registers",
    "calibration",
    "calibration_conditions",
    "calibration_out_of_range",
    "watchdog",
    "prbs7_errors",
    "prbs31_errors",
    "dead_link",
    "lms_tt",
    "lms_ss",
    "centring_tt",
    "centring_ss",
    "retraining",
    "scan_bathtub",
]


def main() -> int:
    from cocotb_tools.runner import get_runner

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results"
    results.mkdir(exist_ok=True)
    for old in list(results.glob("*.json")) + [work / "results.xml"]:
        old.unlink(missing_ok=True)

    started = time.process_time()
    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "bench_top.sv"]
    runner.build(sources=sources, hdl_toplevel="bench_top",
                 build_dir=work / "sim_build", timescale=("1ns", "1ps"), always=True)
    cases = os.environ.get("STIRNA_LOGIC_CASES")
    runner.test(test_module="test_logic", hdl_toplevel="bench_top", test_dir=ROOT / "tb",
                build_dir=work / "sim_build", results_xml=str(work / "results.xml"),
                testcase=cases.split(",") if cases else None, seed=1,
                extra_env={"STIRNA_LOGIC_RESULTS": str(results)})

    expected = cases.split(",") if cases else CASES
    try:
        passed = case_results(work / "results.xml", expected, subset=bool(cases))
        unknown = unknown_outputs(results / "reset_outputs_known.json") \
            if "reset_outputs_known" in expected else None
    except SummaryError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name in expected:
        print(f"# {name}: {'pass' if passed[name] else 'MISS'}")
    print(f"cases = {len(passed)}")
    print(f"failures = {sum(not ok for ok in passed.values())}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    children = os.times()
    print(f"# CPU {time.process_time() - started + children.children_user + children.children_system:.0f} s")

    # With --strict a case that misses fails the command, so a fault can be aimed at chosen cases
    if "--strict" in sys.argv[1:] and not all(passed.values()):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
