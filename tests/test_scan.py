import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("scan", Path(__file__).parents[1] / "tb/scan.py")
scan = importlib.util.module_from_spec(spec)
sys.modules["scan"] = scan
spec.loader.exec_module(scan)


def write(path, **fields):
    record = {"rate": [0.5] * 10 + [0.0] * 44 + [0.5] * 10, "model": [0.5] * 10 + [1e-14] * 44 + [0.5] * 10,
              "walls": [10, 53], "model_walls": [10, 53]}
    record.update(fields)
    path.write_text(json.dumps(record))
    return path


def test_a_scan_prints_every_code_with_its_threshold(tmp_path):
    record = scan.load_scan(write(tmp_path / "scan.json"))
    lines = scan.table(record, lsb_mv=5.0)
    assert len(lines) == 66
    assert lines[1].split()[:3] == ["0", "-160.0", "0.5000"]
    assert lines[64].split()[:2] == ["63", "155.0"]


@pytest.mark.parametrize("fields", [{"rate": [0.1] * 63}, {"model": [0.1] * 63 + [float("nan")]},
                                    {"rate": [1.5] * 64}, {"rate": "none"}])
def test_a_garbled_scan_fails(tmp_path, fields):
    with pytest.raises(scan.ScanError):
        scan.load_scan(write(tmp_path / "scan.json", **fields))


def test_a_missing_scan_fails(tmp_path):
    with pytest.raises(scan.ScanError):
        scan.load_scan(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(scan.ScanError):
        scan.load_scan(tmp_path / "bad.json")
