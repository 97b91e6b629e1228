#!/usr/bin/env python3
"""Stirna trim sweep: one continuous cal-mode transient with the even trim stepped up and down through its codes."""

from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from stirna import measure, sampling  # noqa: E402
from stirna.spice import SpiceError, bias_guess, cpu_seconds, write_spiceinit  # noqa: E402

PS = 1e-12
CLOCK = 125.0
EDGE = 20.0
CYCLES = 4
SETTLE_CYCLES = 2
SLAVE_READ = 100.0
PROBES = ["v(outp_even)", "v(outn_even)", "v(ioffp_even)", "v(ioffn_even)", "v(xeven.footp)", "v(xeven.footn)",
          "v(itap_even)"]


def sweep_codes(low: int = 0, high: int = 63) -> list[int]:
    return list(range(low, high + 1)) + list(range(high, low - 1, -1))



def step_ps() -> float:
    return CYCLES * CLOCK


def start_ps() -> float:
    """The first code starts after two clock cycles at the lowest code."""
    return 2 * CLOCK


def stop_ps(codes) -> float:
    return start_ps() + len(codes) * step_ps()


def code_points(bit: int, codes) -> str:
    """PWL source points of one trim bit over the sweep, at vdd or 0."""
    level = [(code >> bit) & 1 for code in [codes[0]] + codes]
    points = [(0.0, level[0])]
    for index in range(1, len(level)):
        if level[index] != level[index - 1]:
            time = start_ps() + (index - 1) * step_ps()
            points += [(time - EDGE / 2, level[index - 1]), (time + EDGE / 2, level[index])]
    return " ".join(f"{time * 1e-12:.6e} {{{value}*vdd}}" for time, value in points)


def deck(header: Path, cells: Path, guess: str, codes) -> str:
    lines = [
        "* trim sweep: even and odd halves in calibration, even trim stepped through its codes",
        f".include {header}",
        f".include {cells}",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "xbias vbias vcc vdd 0 bias",
        "vhigh high 0 {vdd}",
        "vlow low 0 0",
        "",
        "* clock, 8 GHz at level K from 50 ohm",
        f"vckp sckp 0 pulse({{vcc-1.05}} {{vcc-0.75}} {CLOCK / 2:.2f}p {EDGE}p {EDGE}p {CLOCK / 2 - EDGE:.2f}p {CLOCK}p)",
        f"vckn sckn 0 pulse({{vcc-0.75}} {{vcc-1.05}} {CLOCK / 2:.2f}p {EDGE}p {EDGE}p {CLOCK / 2 - EDGE:.2f}p {CLOCK}p)",
        "rckp sckp ckp 50",
        "rckn sckn ckn 50",
        "cwckp ckp 0 20f",
        "cwckn ckn 0 20f",
        "",
        "* summer inputs at the second CTLE stage's common mode from 50 ohm",
        "vdatacm datamid 0 {vcc-0.4}",
        "rdatap datamid inp 50",
        "rdatan datamid inn 50",
        "",
        "* trim code",
    ]
    lines += [f"vtrim{bit} trim{bit} 0 pwl({code_points(bit, codes)})" for bit in range(6)]
    trim = " ".join(f"trim{bit}" for bit in range(5, -1, -1))
    lines += [
        "",
        "* halves in calibration, tap disabled at code 32",
        "xeven inp inn fbp_odd fbn_odd ckp ckn high itap_even ioffp_even ioffn_even dacp_even dacn_even fbp_even "
        "fbn_even outp_even outn_even vcc vdd 0 vbias dfe_half",
        "xodd inp inn fbp_even fbn_even ckn ckp high itap_odd ioffp_odd ioffn_odd dacp_odd dacn_odd fbp_odd fbn_odd "
        "outp_odd outn_odd vcc vdd 0 vbias dfe_half",
        "xtap_even high low low low low low low itap_even vdd 0 vbias tap_dac",
        "xtap_odd high low low low low low low itap_odd vdd 0 vbias tap_dac",
        f"xtrim_even {trim} dacn_even dacp_even vdd 0 vbias trim_dac",
        "xtrim_odd high low low low low low dacn_odd dacp_odd vdd 0 vbias trim_dac",
        "xlevel_even dacp_even dacn_even vdd 0 vbias threshold_sink",
        "xlevel_odd dacp_odd dacn_odd vdd 0 vbias threshold_sink",
        "xdummy fbp_even fbn_even vcc 0 vbias tap_dummy",
        "xdemux_even outp_even outn_even vcc 0 vbias tap_dummy",
        "xdemux_odd outp_odd outn_odd vcc 0 vbias tap_dummy",
    ]
    for net, load in (("fbp", 20), ("fbn", 20), ("outp", 16), ("outn", 16), ("dacp", 10), ("dacn", 10),
                      ("itap", 10)):
        lines += [f"cw{net}_{half} {net}_{half} 0 {load}f" for half in ("even", "odd")]
    lines += [guess, ".option rshunt=1e9", ".end"]
    return "\n".join(lines) + "\n"


def clock_edges(codes) -> np.ndarray:
    """Rising crossings of ckp - ckn (s), where the even master starts to hold."""
    edges = CLOCK / 2 + EDGE / 2 + CLOCK * np.arange(int(stop_ps(codes) // CLOCK) + 1)
    return PS * edges[edges + SLAVE_READ < stop_ps(codes)]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--low", type=int, default=0)
    parser.add_argument("--high", type=int, default=63)
    args = parser.parse_args(argv)
    if not 0 <= args.low < args.high <= 63:
        raise SpiceError("codes run from 0 to 63 with low under high")
    codes = sweep_codes(args.low, args.high)
    names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"run under signoff: {', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"]) / "trim_sweep"
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, cells):
        if not path.is_file():
            raise SpiceError(f"no file {path}")
    write_spiceinit(folder)
    start = cpu_seconds()
    text = deck(header, cells, bias_guess(folder, header, cells), codes)
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 2p {stop_ps(codes):.0f}p 0 5p",
               f"wrdata sweep.txt {' '.join(PROBES)}", ".endc"]
    (folder / "trim_sweep.sp").write_text(text.replace("\n.end\n", "\n" + "\n".join(control) + "\n.end\n"))
    with (folder / "trim_sweep.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", "trim_sweep.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode}; see {folder / 'trim_sweep.log'}")
    wave = measure.read_wrdata(folder / "sweep.txt", PROBES)
    t = wave["time"]

    edges = clock_edges(codes)
    decisions = measure.sample(t, wave["v(outp_even)"] - wave["v(outn_even)"], edges + SLAVE_READ * PS)
    summer = wave["v(ioffp_even)"] - wave["v(ioffn_even)"]
    sweep = sampling.code_decisions(decisions, edges, start_ps() * PS, step_ps() * PS, codes, SETTLE_CYCLES)
    up, down = sampling.switching_codes(sweep, codes)
    levels = sampling.code_levels(t, summer, start_ps() * PS, step_ps() * PS, codes)
    span = np.arange(args.low, args.high + 1)
    slope = float(np.polyfit(span, [levels[(int(code), 0)] for code in span], 1)[0])
    settled = t > start_ps() * PS
    foot = 0.5 * (wave["v(xeven.footp)"] + wave["v(xeven.footn)"])

    print("code  up  down  summer_mv (up, down)")
    for code in range(args.low, args.high + 1):
        print(f"{code:4d}  {sweep[(code, 0)]:+.0f}  {sweep[(code, 1)]:+.0f}  "
              f"{1e3 * levels[(code, 0)]:+.2f} {1e3 * levels[(code, 1)]:+.2f}")
    print(f"switching_code_up = {up}")
    print(f"switching_code_down = {down}")
    print(f"hysteresis_codes = {up - down}")
    print(f"trim_lsb_mv = {1e3 * slope:.3f}")
    print(f"cal_foot_v = {float(np.min(foot[settled])):.3f} to {float(np.max(foot[settled])):.3f}")
    print(f"itap_idle_v = {float(np.min(wave['v(itap_even)'][settled])):.3f}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, measure.MeasureError) as failure:
        print(f"trim sweep failed: {failure}", file=sys.stderr)
        sys.exit(1)
