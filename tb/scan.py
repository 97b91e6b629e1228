#!/usr/bin/env python3
"""Vertical bathtub from the logic's threshold scan around the model (the scan_bathtub case's record)."""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import numpy as np


class ScanError(ValueError):
    """A scan record that is missing or can't be read."""


def load_scan(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ScanError(f"no scan record {path}; run the logic bench's scan_bathtub case first")
    try:
        record = json.loads(path.read_text())
        rate = np.asarray(record["rate"], dtype=float)
        model = np.asarray(record["model"], dtype=float)
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ScanError(f"{path}: no scan ({error})") from None
    if rate.shape != (64,) or model.shape != (64,) or not (np.all(np.isfinite(rate)) and np.all(np.isfinite(model))):
        raise ScanError(f"{path}: the scan needs 64 finite rates from the logic and from the model")
    if np.any((rate < 0) | (rate > 1)) or np.any((model < 0) | (model > 1)):
        raise ScanError(f"{path}: a rate lies outside 0 to 1")
    return record


def table(record: dict, lsb_mv: float) -> list[str]:
    lines = [f"{'code':>4} {'threshold mV':>12} {'logic':>8} {'model':>10}"]
    for code, (rate, model) in enumerate(zip(record["rate"], record["model"])):
        lines.append(f"{code:4d} {(code - 32) * lsb_mv:12.1f} {rate:8.4f} {model:10.3e}")
    lines.append(f"walls (rate under 1e-2): logic {record.get('walls')}, model {record.get('model_walls')}")
    return lines


def plot(record: dict, lsb_mv: float, output: Path, corner: str) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    threshold = (np.arange(64) - 32) * lsb_mv
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.semilogy(threshold, np.maximum(record["model"], 1e-15), linewidth=1.0, label="model (statistical)")
    counted = np.asarray(record["rate"])
    axes.semilogy(threshold[counted > 0], counted[counted > 0], "o", markersize=3, label="logic's scan, counted")
    axes.set_xlabel("monitor threshold at the summer (mV)")
    axes.set_ylabel("monitor against data disagreement")
    axes.set_ylim(1e-15, 1.0)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Vertical bathtub at {corner}: the logic's scan on the model", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", type=Path)
    parser.add_argument("--pulses", type=Path, required=True, help="pulse set the scan ran on, for the threshold step")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", type=Path)
    arguments = parser.parse_args(argv)
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from stirna.model import ModelError, PulseSet

    try:
        record = load_scan(arguments.record)
        lsb_mv = PulseSet.load(arguments.pulses).threshold_lsb_v * 1e3
    except (ScanError, ModelError) as error:
        print(f"scan: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(record, lsb_mv)))
    if arguments.output:
        plot(record, lsb_mv, arguments.output, arguments.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
