#!/usr/bin/env python3
"""Stirna offset: slicer offset before and after calibration, and the offset ahead of the summer."""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from stirna import measure, offset, prbs  # noqa: E402
from stirna.spice import Session, SpiceError, bench_environment, cpu_seconds, write_spiceinit  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 25e-12
FIRST_EDGE = 100e-12
STEP = 5e-12
HALVES = ("even", "odd")

# Calibration counts three decisions a step in each half, after one that settles the latch from
# its operating point. The logic counts far more, but a simulation has no noise to average.
COUNTED = 3
SETTLING = 1

# The sender keeps sending PRBS-7 during calibration, 160 mVppd around the second CTLE stage's
# output common mode, which is the cursor the dfe bench uses at the summer input.
SWING = 0.08
PRBS_BITS = 16

# Ramp for the 50/50 split, in summer output volts: 16 decisions over 8 mV put the split within
# 0.25 mV. A slicer outside it is found on the wide ramp and then on a narrow one around that.
RAMP_DECISIONS = 16
RAMP_NARROW = 4e-3
RAMP_WIDE = 40e-3
GAIN_STEP = 2e-3
MID_CODE = 32
CTLE_CODE = 8
SENDER_COMMON_MODES = (0.95, 1.45)
UNDECIDED = 0.05


def even_edge(k: int) -> float:
    """Crossing of the k-th rising clock edge, where the even master starts to hold."""
    return FIRST_EDGE + EDGE / 2 + k * PERIOD


def strobe_times(half: str, count: int, first: int = 0) -> np.ndarray:
    """Slave strobes 100 ps after each sampling edge of a half; the odd half holds on the falling edge."""
    k = np.arange(first, first + count)
    return even_edge(0) + k * PERIOD + (UI if half == "odd" else 0.0) + 100e-12


def code_sources(name: str, code: int, vdd: float) -> list[str]:
    return [f"v{name}{bit} {name}{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(6)]


def code_nodes(name: str) -> str:
    return " ".join(f"{name}{bit}" for bit in reversed(range(6)))


def prbs_points() -> str:
    bits = prbs.prbs7(PRBS_BITS)
    levels = [SWING if bit else -SWING for bit in bits]
    points = [f"0 {levels[0]}"]
    for k in range(1, len(bits)):
        if levels[k] != levels[k - 1]:
            points += [f"{(k * UI - EDGE / 2) * 1e12:.2f}p {levels[k - 1]}",
                       f"{(k * UI + EDGE / 2) * 1e12:.2f}p {levels[k]}"]
    return " ".join(points)


def slicer_deck(env: dict, vdd: float) -> str:
    ramp_end = even_edge(RAMP_DECISIONS)
    lines = [
        f"* offset: even and odd dfe_half with their loads, DACs and bias at {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "xbias vbias vcc vdd 0 bias",
        "",
        "* sender at the summer input, 50 ohm a side",
        "* The PRBS, the level and the ramp are separate sources so that each run changes them with",
        "* alter and no reset. prbs, send, centre, span and ramp are control nodes, not circuit.",
        f"vprbs prbs 0 pwl({prbs_points()})",
        "vsend send 0 0",
        "vcentre centre 0 0",
        "vspan span 0 0",
        f"vramp ramp 0 pwl(0 -1 {FIRST_EDGE * 1e12:.1f}p -1 {ramp_end * 1e12:.1f}p 1)",
        "vmid mid 0 {vcc-0.4}",
        "bsendp sendp mid v = 0.5 * (v(send) * v(prbs) + v(centre) + v(span) * v(ramp))",
        "bsendn sendn mid v = -0.5 * (v(send) * v(prbs) + v(centre) + v(span) * v(ramp))",
        "rsendp sendp inp 50",
        "rsendn sendn inn 50",
        "* wire",
        "cwinp inp 0 24f",
        "* wire",
        "cwinn inn 0 24f",
        "",
        "* 8 GHz clock at level K, 0.6 Vppd from 50 ohm",
        f"vckp sckp 0 pulse({{vcc-1.05}} {{vcc-0.75}} {FIRST_EDGE * 1e12:.1f}p 25p 25p 37.5p 125p)",
        f"vckn sckn 0 pulse({{vcc-0.75}} {{vcc-1.05}} {FIRST_EDGE * 1e12:.1f}p 25p 25p 37.5p 125p)",
        "rckp sckp ckp 50",
        "rckn sckn ckn 50",
        "* wire",
        "cwckp ckp 0 30f",
        "* wire",
        "cwckn ckn 0 30f",
        "",
        "* calibration mode, tap enable and codes",
        f"vcal cal 0 {vdd}",
        "vtapen tapen 0 0",
    ]
    lines += code_sources("tap", MID_CODE, vdd)
    for half in HALVES:
        lines += code_sources(f"trim_{half}", MID_CODE, vdd)
    lines += ["", "* halves as in the receiver, the odd one on the inverted clock"]
    for half, other, clock in (("even", "odd", "ckp ckn"), ("odd", "even", "ckn ckp")):
        lines += [
            f"x{half} inp inn fbp_{other} fbn_{other} {clock} cal itap_{half} sump_{half} sumn_{half} "
            f"fbp_{half} fbn_{half} outp_{half} outn_{half} vcc vdd 0 vbias dfe_half",
            f"xdummy_{half} fbp_{half} fbn_{half} vcc 0 vbias tap_dummy",
            f"xtap_{half} {code_nodes('tap')} tapen itap_{half} vdd 0 vbias tap_dac",
            # A higher trim code raises sump - sumn, as the calibration logic assumes, so the DAC's
            # ip leg takes its current from sumn.
            f"xtrim_{half} {code_nodes(f'trim_{half}')} sumn_{half} sump_{half} vdd 0 vbias steer_dac",
            "* demultiplexer input stand-in, one latch data pair",
            f"xdemux_{half} outp_{half} outn_{half} vcc 0 vbias tap_dummy",
        ]
        for net, load in (("fbp", 20), ("fbn", 20), ("outp", 16), ("outn", 16), ("sump", 10), ("sumn", 10),
                          ("itap", 10)):
            lines += ["* wire", f"cw{net}_{half} {net}_{half} 0 {load}f"]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def frontend_deck(env: dict, vdd: float) -> str:
    lines = [
        f"* offset: front end with mismatch, CTLE code {CTLE_CODE}, into two summers at {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "xbias vbias vcc vdd 0 bias",
        "",
        "* sender, no differential signal, 50 ohm a side",
        f"vcm sendcm 0 {SENDER_COMMON_MODES[0]}",
        "rsendp sendcm padp 50",
        "rsendn sendcm padn 50",
        "xterm padp padn ct vcc 0 rx_term",
        "xshift padp padn basep basen vcc vdd 0 vbias cm_shift",
        "xctle1 basep basen c1p c1n ctle3 ctle2 ctle1 ctle0 vcc vdd 0 vbias ctle_stage rcm=96 rload=33",
        "xctle2 c1p c1n c2p c2n ctle3 ctle2 ctle1 ctle0 vcc vdd 0 vbias ctle_stage rcm=13 rload=110",
    ]
    lines += [f"vctle{bit} ctle{bit} 0 {vdd * ((CTLE_CODE >> bit) & 1)}" for bit in range(4)]
    lines += ["", "* summers as loads, clock held, calibration off, taps off",
              "vckp ckp 0 {vcc-0.75}", "vckn ckn 0 {vcc-1.05}", "vcal cal 0 0", "vtapen tapen 0 0"]
    lines += code_sources("tap", MID_CODE, vdd) + code_sources("trim", MID_CODE, vdd)
    for half, other, clock in (("even", "odd", "ckp ckn"), ("odd", "even", "ckn ckp")):
        lines += [
            f"x{half} c2p c2n fbp_{other} fbn_{other} {clock} cal itap_{half} sump_{half} sumn_{half} "
            f"fbp_{half} fbn_{half} outp_{half} outn_{half} vcc vdd 0 vbias dfe_half",
            f"xdummy_{half} fbp_{half} fbn_{half} vcc 0 vbias tap_dummy",
            f"xtap_{half} {code_nodes('tap')} tapen itap_{half} vdd 0 vbias tap_dac",
            f"xtrim_{half} {code_nodes('trim')} sumn_{half} sump_{half} vdd 0 vbias steer_dac",
            f"xdemux_{half} outp_{half} outn_{half} vcc 0 vbias tap_dummy",
        ]
    for net, load in (("basep", 10), ("basen", 10), ("c1p", 12), ("c1n", 12), ("c2p", 24), ("c2n", 24)):
        lines += ["* wire", f"cw{net} {net} 0 {load}f"]

    # The CTLE code level shifters are latches, and Newton finds their set state only from a guess
    level = {1: "{vcc}", 0: "0"}
    guesses = [f"v(xctle{stage}.on{bit})={level[(CTLE_CODE >> bit) & 1]} "
               f"v(xctle{stage}.off{bit})={level[1 - ((CTLE_CODE >> bit) & 1)]}"
               for stage in (1, 2) for bit in range(4)]
    lines += [".nodeset " + " ".join(guesses), ".end"]
    return "\n".join(lines) + "\n"


class Slicers:
    """The slicer deck in one ngspice session."""

    def __init__(self, folder: Path, deck: Path, vdd: float):
        self.folder = folder
        self.vdd = vdd
        self.session = Session(deck, folder / "slicers.log")
        self.runs = 0

    def set_codes(self, codes: dict[str, int]) -> list[str]:
        commands = []
        for half, code in codes.items():
            if not 0 <= code <= offset.LAST_CODE:
                raise measure.MeasureError(f"trim code {code} out of 0..63")
            commands += [f"alter vtrim_{half}{bit} dc = {self.vdd * ((code >> bit) & 1)}" for bit in range(6)]
        return commands

    def summers(self, commands: list[str]) -> dict[str, float]:
        """Summer output differential of each half at the operating point."""
        names = [f"sum_{half}" for half in HALVES]
        lets = [f"let sum_{half} = v(sump_{half}) - v(sumn_{half})" for half in HALVES]
        prints = [f"print sum_{half}" for half in HALVES]
        values = self.session.values(commands + ["op"] + lets + prints, names)
        return {half: values[f"sum_{half}"] for half in HALVES}

    def run(self, commands: list[str], decisions: int, levels: bool = False) -> dict:
        """A transient of SETTLING + decisions clock cycles; the bits each half decided."""
        self.runs += 1
        stop = strobe_times("odd", 1, SETTLING + decisions - 1)[0] + 10e-12
        name = f"run{self.runs}.txt"
        probes = " ".join(f"v(outp_{half}) v(outn_{half})" for half in HALVES)
        self.session.call(commands + ["set wr_singlescale", "set wr_vecnames", f"tran {STEP:.1e} {stop:.4e}",
                                      f"wrdata {name} {probes} v(ramp)"])
        wave = measure.read_wrdata(self.folder / name, [f"v({leg}_{half})" for half in HALVES for leg in ("outp", "outn")]
                                   + ["v(ramp)"])
        found = {}
        for half in HALVES:
            strobes = strobe_times(half, decisions, SETTLING)
            found[half] = offset.decisions(wave["time"], wave[f"v(outp_{half})"] - wave[f"v(outn_{half})"], strobes,
                                           UNDECIDED)
            if levels:
                edges = strobes - 100e-12
                found[f"{half}_ramp"] = np.interp(edges, wave["time"], wave["v(ramp)"])
        return found

    def close(self):
        self.session.close()


def calibrate(slicers: Slicers) -> dict[str, offset.TrimSearch]:
    """The logic's search in both halves at once, cal asserted, taps off, the sender sending."""
    searches = {half: offset.TrimSearch() for half in HALVES}
    setup = ["alter vcal dc = " + str(slicers.vdd), "alter vtapen dc = 0", "alter vsend dc = 1",
             "alter vcentre dc = 0", "alter vspan dc = 0"]
    while not all(search.done for search in searches.values()):
        codes = {half: (search.next_code() if not search.done else search.code) for half, search in searches.items()}
        found = slicers.run(setup + slicers.set_codes(codes), COUNTED)
        for half, search in searches.items():
            if not search.done:
                search.record(offset.majority(found[half]))
        setup = []
    return searches


def split(slicers: Slicers, codes: dict[str, int], gain: dict[str, float]) -> dict[str, float]:
    """Summer-referred level at which each half's decisions split 50/50, in normal operation.

    A half whose split lies off the narrow ramp is found on the wide one first, and then on a
    narrow ramp centred there.
    """
    mean_gain = float(np.mean(list(gain.values())))
    base = slicers.set_codes(codes) + ["alter vcal dc = 0", "alter vtapen dc = 0", "alter vsend dc = 0"]

    def ramp(centre: float, span: float, halves: list[str]) -> dict[str, float]:
        commands = base + [f"alter vcentre dc = {centre / mean_gain:.6e}", f"alter vspan dc = {span / mean_gain:.6e}"]
        result = slicers.run(commands, RAMP_DECISIONS, levels=True)
        found = {}
        for half in halves:
            levels = (centre + result[f"{half}_ramp"] * span) / mean_gain * gain[half]
            try:
                found[half] = offset.split_level(levels, result[half])
            except measure.MeasureError as missed:
                if span == RAMP_WIDE:
                    raise measure.MeasureError(f"{half} half: {missed} of +-{1e3 * RAMP_WIDE:.0f} mV") from None
        return found

    found = ramp(0.0, RAMP_NARROW, list(HALVES))
    left = [half for half in HALVES if half not in found]
    if left:
        rough = ramp(0.0, RAMP_WIDE, left)
        for half in left:
            found[half] = ramp(rough[half], RAMP_NARROW, [half]).get(half)
            if found[half] is None:
                raise measure.MeasureError(f"{half} half: no split within {1e3 * RAMP_NARROW:.0f} mV "
                                           f"of {1e3 * rough[half]:.1f} mV")
    return found


def frontend(folder: Path, env: dict, vdd: float) -> dict[float, float]:
    """Differential offset at the second CTLE output for each sender common mode."""
    deck = folder / "frontend.sp"
    deck.write_text(frontend_deck(env, vdd))
    found = {}
    with Session(deck, folder / "frontend.log") as session:
        for common_mode in SENDER_COMMON_MODES:
            values = session.values([f"alter vcm dc = {common_mode}", "op", "let ctle_out = v(c2p) - v(c2n)",
                                     "print ctle_out"], ["ctle_out"])
            found[common_mode] = values["ctle_out"]
    return found


def main() -> int:
    env = bench_environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    vdd = float(env["SIGNOFF_VDD"])
    start = cpu_seconds()

    deck = folder / "slicers.sp"
    deck.write_text(slicer_deck(env, vdd))
    slicers = Slicers(folder, deck, vdd)
    try:
        searches = calibrate(slicers)
        codes = {half: search.code for half, search in searches.items()}

        # gain and trim shift at the operating point, calibration off, sender quiet
        quiet = ["alter vcal dc = 0", "alter vtapen dc = 0", "alter vsend dc = 0", "alter vspan dc = 0"]
        low = slicers.summers(quiet + slicers.set_codes(codes) + ["alter vcentre dc = 0"])
        high = slicers.summers([f"alter vcentre dc = {GAIN_STEP}"])
        middle = slicers.summers(["alter vcentre dc = 0"] + slicers.set_codes({half: MID_CODE for half in HALVES}))
        gain = {half: (high[half] - low[half]) / GAIN_STEP for half in HALVES}
        shift = {half: low[half] - middle[half] for half in HALVES}
        for half in HALVES:
            if not 0.5 < gain[half] < 10:
                raise measure.MeasureError(f"summer gain of the {half} half is {gain[half]:.3f}")

        after = split(slicers, codes, gain)
        slicer_runs = slicers.runs
    finally:
        slicers.close()
    before = {half: after[half] + shift[half] for half in HALVES}
    ahead = frontend(folder, env, vdd)

    for half in HALVES:
        search = searches[half]
        print(f"{half}: end code {search.code}, tried {dict(sorted(search.tried.items()))}, "
              f"gain {gain[half]:.3f}, trim shift {1e3 * shift[half]:.2f} mV, "
              f"offset {1e3 * before[half]:.2f} mV before and {1e3 * after[half]:.2f} mV after")
    for common_mode, value in ahead.items():
        print(f"sender common mode {common_mode} V: {1e3 * value:.3f} mV at the second CTLE output")
    worst_gain = max(gain.values())
    print(f"code_even = {searches['even'].code}")
    print(f"code_odd = {searches['odd'].code}")
    print(f"out_of_range = {sum(search.out_of_range for search in searches.values())}")
    print(f"gain_even = {gain['even']:.4f}")
    print(f"gain_odd = {gain['odd']:.4f}")
    print(f"before_mv = {1e3 * offset.worst(before)[1]:.3f}")
    print(f"after_mv = {1e3 * offset.worst(after)[1]:.3f}")
    print(f"frontend_mv = {1e3 * worst_gain * offset.worst({str(cm): v for cm, v in ahead.items()})[1]:.3f}")
    print(f"slicer_runs = {slicer_runs}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, measure.MeasureError) as failure:
        print(f"offset failed: {failure}", file=sys.stderr)
        sys.exit(1)
