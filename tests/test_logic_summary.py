"""Figures of the logic bench read from cocotb's results file."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

from summary import SummaryError, case_results, unknown_outputs  # noqa: E402

RESULTS = """<testsuites>
  <testsuite name="all">
    <testcase name="first" classname="test_logic" time="1.0"/>
    <testcase name="second" classname="test_logic" time="1.0"><failure message="tap 32"/></testcase>
    <testcase name="third" classname="test_logic" time="1.0"><skipped/></testcase>
  </testsuite>
</testsuites>
"""


def write(path, text):
    path.write_text(text)
    return path


def test_pass_fail_and_skip(tmp_path):
    results = case_results(write(tmp_path / "r.xml", RESULTS), ["first", "second", "third"])
    assert results == {"first": True, "second": False, "third": False}


def test_case_missing_from_results(tmp_path):
    with pytest.raises(SummaryError, match="no result for fourth"):
        case_results(write(tmp_path / "r.xml", RESULTS), ["first", "second", "third", "fourth"])


def test_unlisted_case(tmp_path):
    with pytest.raises(SummaryError, match="unlisted case third"):
        case_results(write(tmp_path / "r.xml", RESULTS), ["first", "second"])


def test_subset_run(tmp_path):
    path = write(tmp_path / "r.xml", RESULTS)
    assert case_results(path, ["first", "second"], subset=True) == {"first": True, "second": False}
    with pytest.raises(SummaryError, match="unlisted case second"):
        case_results(path, ["first", "third"], subset=True)


def test_duplicate_case(tmp_path):
    text = RESULTS.replace('name="third"', 'name="first"')
    with pytest.raises(SummaryError, match="twice"):
        case_results(write(tmp_path / "r.xml", text), ["first", "second"])


def test_missing_and_garbled_results(tmp_path):
    with pytest.raises(SummaryError, match="no results file"):
        case_results(tmp_path / "none.xml", ["first"])
    with pytest.raises(SummaryError):
        case_results(write(tmp_path / "r.xml", RESULTS[:80]), ["first"])


def test_unknown_outputs(tmp_path):
    assert unknown_outputs(write(tmp_path / "a.json", '{"unknown_outputs": 3}')) == 3
    assert unknown_outputs(write(tmp_path / "b.json", '{"unknown_outputs": 0}')) == 0
    for name, text in (("c", "{}"), ("d", '{"unknown_outputs": -1}'), ("e", '{"unknown_outputs": "0"}'),
                       ("f", "not json"), ("g", '{"unknown_outputs": true}')):
        with pytest.raises(SummaryError):
            unknown_outputs(write(tmp_path / f"{name}.json", text))
    with pytest.raises(SummaryError, match="no reset record"):
        unknown_outputs(tmp_path / "none.json")


def test_training_trace(tmp_path):
    from plot_training import TraceError, load_trace

    rows = [[0, 8, 0, 32, 32, 32, 32], [32, 8, 1, 33, 30, 31, 33]]
    record, trace = load_trace(write(tmp_path / "a.json", '{"trace": %s}' % rows))
    assert trace == rows
    for name, text in (("b", "{}"), ("c", '{"trace": [[0, 8]]}'), ("d", '{"trace": [[0, 8, 0, 32, 32, 32, 32]]}'),
                       ("e", "garbled")):
        with pytest.raises(TraceError):
            load_trace(write(tmp_path / f"{name}.json", text))
    with pytest.raises(TraceError, match="no training record"):
        load_trace(tmp_path / "none.json")
