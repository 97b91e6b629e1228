"""Figures of the logic bench from cocotb's results file and the reset test's record."""

from __future__ import annotations

import json
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class SummaryError(RuntimeError):
    """A results file that is missing, garbled or short of a case."""


def case_results(results_xml: Path, expected: list[str], subset: bool = False) -> dict[str, bool]:
    """Pass (True) or miss (False) of every expected case; a skipped or errored case is a miss.

    In a subset run the cases left out appear as skipped, and only those may be unlisted.
    """
    path = Path(results_xml)
    if not path.is_file():
        raise SummaryError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise SummaryError(f"{path}: {error}") from None

    results = {}
    skipped = set()
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise SummaryError(f"{path}: a test case without a name")
        if name in results:
            raise SummaryError(f"{path}: case {name} appears twice")
        bad = [child.tag for child in case if child.tag in ("failure", "error", "skipped")]
        results[name] = not bad
        if bad == ["skipped"]:
            skipped.add(name)

    missing = [name for name in expected if name not in results]
    if missing:
        raise SummaryError(f"{path}: no result for {', '.join(missing)}")
    unexpected = [name for name in results if name not in expected and not (subset and name in skipped)]
    if unexpected:
        raise SummaryError(f"{path}: unlisted case {', '.join(unexpected)}")
    return {name: results[name] for name in expected}


def unknown_outputs(record: Path) -> int:
    """Unknown output bits counted by the reset test."""
    path = Path(record)
    if not path.is_file():
        raise SummaryError(f"no reset record {path}")
    try:
        value = json.loads(path.read_text())["unknown_outputs"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SummaryError(f"{path}: no unknown_outputs ({error})") from None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise SummaryError(f"{path}: unknown_outputs {value!r} is not a count")
    return value
