"""Planted logic bugs, each applied to a copy of the tree, must make the logic bench miss its case."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# patch, case that must miss, text of that case's failed assertion
FAULTS = [
    ("logic_ctle_step.patch", "lms_tt", "against h2 = 0"),
    ("logic_tap_sign.patch", "lms_ss", "against the optimum"),
]


def copy_tree(destination: Path) -> Path:
    for folder in ("rtl", "tb", "stirna"):
        shutil.copytree(ROOT / folder, destination / folder,
                        ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    (destination / "tests" / "cases").mkdir(parents=True)
    for corner in ("tt", "ss"):
        shutil.copy(ROOT / "tests" / "cases" / f"pulses_{corner}.json", destination / "tests" / "cases")
    return destination


def bench(tree: Path, cases: str) -> subprocess.CompletedProcess:
    # cocotb's runner behaves as a pytest plugin when it sees pytest's variables
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith(("STIRNA_", "PYTEST_", "COCOTB_"))}
    environment.update({"STIRNA_LOGIC_CASES": cases, "SIGNOFF_DIR": str(tree / "build" / "logic")})
    return subprocess.run([sys.executable, "tb/run.py", "--strict"], cwd=tree, env=environment,
                          capture_output=True, text=True, timeout=1200)


@pytest.mark.parametrize("patch, case, message", FAULTS)
def test_planted_bug_is_caught(tmp_path, patch, case, message):
    tree = copy_tree(tmp_path)
    applied = subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / patch)], cwd=tree,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    result = bench(tree, case)
    assert result.returncode != 0, result.stdout[-2000:]
    assert f"# {case}: MISS" in result.stdout, result.stdout[-2000:]
    assert message in result.stdout + result.stderr, (result.stdout + result.stderr)[-4000:]


def test_clean_copy_passes_the_same_cases(tmp_path):
    tree = copy_tree(tmp_path)
    cases = ",".join(sorted({case for _, case, _ in FAULTS}))
    result = bench(tree, cases)
    assert result.returncode == 0, result.stdout[-2000:]
    for case in cases.split(","):
        assert f"# {case}: pass" in result.stdout, result.stdout[-2000:]
