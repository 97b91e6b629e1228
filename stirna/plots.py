"""Small PNG plots for the README and datasheet, drawn from a lane run folder.

python3 -m stirna.plots RUN_FOLDER CORNER writes doc/plots/channel_loss.png,
doc/plots/pulse_CORNER.png and doc/plots/eye_CORNER.png. RUN_FOLDER is the lane's folder of a
signoff run (build/signoff/stirna/spec/lane/CORNER), whose command.log gives the sampling delay.
"""

from __future__ import annotations

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from stirna import cable, measure, prbs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PLOTS = ROOT / "doc/plots"
UI = 62.5e-12


def channel_loss(path: Path) -> None:
    frequency = np.linspace(10e6, 20e9, 400)
    line = cable.Cable()
    model = cable.design_model(line)
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(frequency / 1e9, cable.loss_db(cable.line_s21(line, frequency)), label="distributed line")
    axes.plot(frequency / 1e9, cable.loss_db(model.s_parameters(frequency)[1]), linestyle="--",
              label=f"fit, {model.order} poles")
    axes.axvline(8, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title("2 m cable model, pads excluded")
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def pulses(folder: Path, corner: str, path: Path) -> None:
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for code in (0, 3, 6, 9, 12, 15):
        found = folder / f"pulse_{code}.txt"
        data = measure.read_wrdata(found, ["v(xrx.sum_e_p)", "v(xrx.sum_e_n)"])
        t = data["time"]
        summer = data["v(xrx.sum_e_p)"] - data["v(xrx.sum_e_n)"]
        base = np.mean(summer[t < 4 * UI])
        axes.plot(t / UI, 1e3 * (summer - base) / 2, label=f"code {found.stem.split('_')[1]}")
    axes.set_xlim(4, 16)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("h(t) at the even summer (mV)")
    axes.set_title(f"Pulse response, clock held, schematic, {corner}")
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def eye(folder: Path, corner: str, delay_s: float, path: Path, settle: float = 4e-9) -> None:
    data = measure.read_wrdata(folder / "lane.txt", ["v(xrx.sum_e_p)", "v(xrx.sum_e_n)"])
    t = data["time"]
    summer = data["v(xrx.sum_e_p)"] - data["v(xrx.sum_e_n)"]
    start = 2 * UI
    count = int((t[-1] - start) / UI) - 2
    bits = prbs.prbs7(count)
    figure, axes = plt.subplots(figsize=(5, 3.2))
    offsets = np.linspace(-UI, UI, 201)
    for index in range(0, count, 2):
        centre = start + index * UI + delay_s
        if centre - UI < settle or centre + UI > t[-1]:
            continue
        colour = "tab:blue" if bits[index] else "tab:orange"
        axes.plot(offsets / UI, 1e3 * np.interp(centre + offsets, t, summer), color=colour, linewidth=0.4)
    axes.set_xlabel("time from the sampling instant (UI)")
    axes.set_ylabel("even summer output (mV)")
    axes.set_title(f"Summer eye, even bits, schematic lane, {corner}")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="the lane's run folder (SIGNOFF_DIR)")
    parser.add_argument("corner")
    parser.add_argument("--delay-ps", type=float, help="sample_phase_ps printed by the lane (default: from command.log)")
    arguments = parser.parse_args()
    if arguments.delay_ps is None:
        log = (arguments.folder / "command.log").read_text()
        found = [line.split("=")[1] for line in log.splitlines() if line.startswith("sample_phase_ps =")]
        if len(found) != 1:
            raise SystemExit(f"no single sample_phase_ps line in {arguments.folder / 'command.log'}")
        arguments.delay_ps = float(found[0])
    PLOTS.mkdir(parents=True, exist_ok=True)
    channel_loss(PLOTS / "channel_loss.png")
    pulses(arguments.folder, arguments.corner, PLOTS / f"pulse_{arguments.corner}.png")
    eye(arguments.folder, arguments.corner, arguments.delay_ps * 1e-12, PLOTS / f"eye_{arguments.corner}.png")


if __name__ == "__main__":
    main()
