"""The latch table: figures read from a dfe bench's output, kept with a digest of its inputs."""

import json

import pytest

from stirna import latch

LOG = """summer_gain = 0.8123
sensitivity_mv = 8.940
sensitivity_positive_mv = 8.940
window_ui = 0.1234
cpu_s = 400.0
"""


def inputs(root):
    for name in latch.INPUTS:
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* {name}\n")


def table(tmp_path, runs=None):
    inputs(tmp_path)
    path = tmp_path / "latch.json"
    latch.write(path, runs or {"tt": (LOG, "dfe at tt"), "ss": (LOG.replace("8.940", "12.5"), "dfe at ss")},
                "a test", root=tmp_path)
    return path


def test_figures_from_a_dfe_log():
    assert latch.figures_from_log(LOG, "log") == {"sensitivity_mv": 8.94, "window_ui": 0.1234}


@pytest.mark.parametrize("text", [LOG.replace("window_ui", "window"),
                                  LOG + "sensitivity_mv = 9.0\n",
                                  LOG.replace("8.940", "abc"),
                                  LOG.replace("8.940", "nan"),
                                  LOG.replace("0.1234", "-0.1"),
                                  ""])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(latch.LatchError):
        latch.figures_from_log(text, "log")


def test_read_gives_volts_and_ui_by_corner(tmp_path):
    path = table(tmp_path)
    assert latch.read("tt", path, tmp_path)[:2] == pytest.approx((8.94e-3, 0.1234))
    assert latch.read("ss", path, tmp_path)[:2] == pytest.approx((12.5e-3, 0.1234))
    assert latch.read("ss", path, tmp_path)[2] == "dfe at ss"


def test_a_changed_circuit_makes_the_table_stale(tmp_path):
    path = table(tmp_path)
    (tmp_path / "circuits" / "dfe_half.sp").write_text("* another summer\n")
    with pytest.raises(latch.LatchError, match="changed"):
        latch.read("tt", path, tmp_path)


def test_a_corner_without_figures_fails(tmp_path):
    path = table(tmp_path)
    with pytest.raises(latch.LatchError, match="ff"):
        latch.read("ff", path, tmp_path)


def test_a_missing_input_fails(tmp_path):
    path = table(tmp_path)
    (tmp_path / "circuits" / "tap_dac.sp").unlink()
    with pytest.raises(latch.LatchError, match="missing"):
        latch.read("tt", path, tmp_path)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"digest": "x"}), json.dumps([1, 2])])
def test_a_garbled_table_fails(tmp_path, text):
    inputs(tmp_path)
    path = tmp_path / "latch.json"
    path.write_text(text)
    with pytest.raises(latch.LatchError):
        latch.read("tt", path, tmp_path)


def test_figures_out_of_range_fail(tmp_path):
    path = table(tmp_path)
    data = json.loads(path.read_text())
    data["corners"]["tt"]["sensitivity_mv"] = 200.0
    path.write_text(json.dumps(data))
    with pytest.raises(latch.LatchError):
        latch.read("tt", path, tmp_path)


def test_the_committed_table_serves_every_model_corner():
    for corner in ("tt", "ss", "ss_cold", "ff"):
        sensitivity, window, run = latch.read(corner)
        assert 0 < sensitivity < 0.05 and 0 <= window < 1 and corner in run
