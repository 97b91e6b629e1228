"""The latch's sensitivity and sampling window at each corner, as the dfe bench measured them.

The dfe bench costs 5 to 12 CPU minutes a corner, more than the model bench can carry, so its
figures are kept in a table (benches/latch.json) that `make latch` writes from a dfe run. The table
holds a digest of every file the dfe bench reads, and reading it fails once any of them has changed
since, so a changed circuit cannot go on with the old latch.
"""

from __future__ import annotations

import hashlib
import json
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "benches" / "latch.json"

# What the dfe bench's figures rest on: its script, deck and generator, and the cells it holds.
INPUTS = ("benches/dfe.py", "benches/dfe.sp.in", "benches/generate_dfe.py", "stirna/sampling.py",
          "stirna/measure.py", "stirna/spice.py",
          "circuits/bias.sp", "circuits/dfe_half.sp", "circuits/tap_dummy.sp", "circuits/tap_dac.sp",
          "circuits/steer_dac.sp", "circuits/trim_dac.sp", "circuits/threshold_sink.sp")
FIGURES = ("sensitivity_mv", "window_ui")


class LatchError(RuntimeError):
    """A latch table or dfe log that can't be used."""


def digest(root: Path = ROOT, inputs: tuple[str, ...] = INPUTS) -> str:
    """SHA-256 over the dfe bench's inputs, each file's name and text in turn."""
    total = hashlib.sha256()
    for name in inputs:
        path = root / name
        if not path.is_file():
            raise LatchError(f"{name}: the dfe bench's input is missing")
        total.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return total.hexdigest()


def figures_from_log(text: str, source: str) -> dict[str, float]:
    """sensitivity_mv and window_ui from a dfe bench's output, each printed exactly once."""
    found: dict[str, float] = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(values) != 1:
            raise LatchError(f"{source}: {len(values)} lines of {name}, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise LatchError(f"{source}: {name} = {values[0]} is not a number") from None
        if not value >= 0 or value != value or value == float("inf"):
            raise LatchError(f"{source}: {name} = {values[0]} is not a figure")
        found[name] = value
    return found


def write(path: Path, runs: dict[str, tuple[str, str]], generator: str, root: Path = ROOT) -> dict:
    """The table from each corner's dfe output: runs maps a corner to (log text, run name)."""
    if not runs:
        raise LatchError("no dfe run given")
    table = {"generated": f"by {generator}; do not edit",
             "digest": digest(root),
             "corners": {corner: {**figures_from_log(text, source), "run": source}
                         for corner, (text, source) in sorted(runs.items())}}
    path.write_text(json.dumps(table, indent=1) + "\n")
    return table


def read(corner: str, path: Path = TABLE, root: Path = ROOT) -> tuple[float, float, str]:
    """(sensitivity in V, window in UI, run) at the corner, from a table no older than its inputs."""
    try:
        table = json.loads(path.read_text())
        recorded = table["digest"]
        corners = table["corners"]
    except (OSError, ValueError, KeyError, TypeError) as failure:
        raise LatchError(f"{path}: not a latch table ({failure})") from None
    if recorded != digest(root):
        raise LatchError(f"{path}: the dfe bench's inputs changed since the table was made; run make latch")
    if corner not in corners:
        raise LatchError(f"{path}: no dfe figures at {corner}")
    row = corners[corner]
    try:
        sensitivity = float(row["sensitivity_mv"]) * 1e-3
        window = float(row["window_ui"])
        run = str(row["run"])
    except (KeyError, TypeError, ValueError) as failure:
        raise LatchError(f"{path}: the row at {corner} is incomplete ({failure})") from None
    if not 0 <= sensitivity < 0.1 or not 0 <= window <= 1:
        raise LatchError(f"{path}: {sensitivity * 1e3:g} mV and {window:g} UI at {corner} are no latch figures")
    return sensitivity, window, run
