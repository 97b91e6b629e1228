#!/usr/bin/env python3
"""Codes against time in a training run of the logic bench (the lms_tt case's record)."""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

WORD_NS = 4.0


class TraceError(ValueError):
    """A training record that is missing or has no usable trace."""


def load_trace(path: Path) -> tuple[dict, list[list[int]]]:
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"no training record {path}; run the logic bench first")
    try:
        record = json.loads(path.read_text())
        trace = record["trace"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TraceError(f"{path}: no trace ({error})") from None
    if len(trace) < 2 or any(len(row) != 7 for row in trace):
        raise TraceError(f"{path}: the trace needs rows of word, ctle, tap, threshold and three trims")
    return record, trace


def plot(record: dict, trace, output: Path) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us = [row[0] * WORD_NS / 1e3 for row in trace]
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for column, label in ((1, "CTLE code"), (2, "tap code"), (3, "threshold"), (4, "trim even"),
                          (5, "trim odd"), (6, "trim monitor")):
        axes.step(time_us, [row[column] for row in trace], where="post", linewidth=0.9, label=label)
    axes.set_xlabel("time from reset (us)")
    axes.set_ylabel("code")
    axes.set_ylim(-1, 64)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=3, loc="center right")
    codes = record.get("codes", {})
    axes.set_title(f"Training on the {record.get('corner', '?')} pulse set: CTLE {codes.get('ctle')}, "
                   f"tap {codes.get('tap')} (optimum {record.get('tap_optimum')})", fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=Path, nargs="?", default=Path("build/logic/results/lms_tt.json"))
    parser.add_argument("--output", type=Path, default=Path("doc/plots/training_tt.png"))
    arguments = parser.parse_args(argv)
    try:
        record, trace = load_trace(arguments.record)
    except TraceError as error:
        print(error, file=sys.stderr)
        return 1
    plot(record, trace, arguments.output)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
