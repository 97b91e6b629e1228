#!/usr/bin/env python3
"""Write benches/latch.json, the latch's sensitivity and window by corner, from a dfe bench run.

    python3 benches/latch.py build/signoff/stirna.sim.dfe

reads spec/dfe/CORNER/command.log under the run's folder for every corner of the model bench.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from stirna import latch  # noqa: E402

CORNERS = ("tt", "ss", "ss_cold", "ff")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="signoff's output folder of a dfe run at every corner")
    parser.add_argument("--output", type=Path, default=latch.TABLE)
    args = parser.parse_args()
    runs = {}
    for corner in CORNERS:
        log = args.run / "spec" / "dfe" / corner / "command.log"
        if not log.is_file():
            print(f"latch: {log} is missing", file=sys.stderr)
            return 1
        runs[corner] = (log.read_text(), f"dfe bench at {corner}, schematic ({args.run.name})")
    try:
        table = latch.write(args.output, runs, "benches/latch.py")
    except latch.LatchError as failure:
        print(f"latch: {failure}", file=sys.stderr)
        return 1
    for corner, row in table["corners"].items():
        print(f"{corner}: {row['sensitivity_mv']:.3f} mV, {row['window_ui']:.4f} UI")
    return 0


if __name__ == "__main__":
    sys.exit(main())
