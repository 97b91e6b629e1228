#!/usr/bin/env python3
"""Stirna offset: slicer offset before and after calibration, and the offset ahead of the summer."""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from stirna import measure, offset, prbs  # noqa: E402
from stirna.spice import Session, SpiceError, bench_environment, bias_guess, cpu_seconds, write_spiceinit  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 25e-12
FIRST_EDGE = 100e-12
STROBE = 100e-12
# A 10 ps cap on the time step lost the transient at 0.55 ns at tt (timestep too small).
STEP = 5e-12
HALVES = ("even", "odd", "monitor")
DELAYS = {"even": STROBE, "odd": UI + STROBE, "monitor": STROBE}

# The logic skips four words after it changes the trims and then counts eight, 128 decisions a
# slicer. A step here skips 4 decisions and counts 16 (2.5 ns), which is still long enough for the
# masters' thermal nodes (about 5 ns) to carry one step's decisions into the next.
SKIPPED = 4
COUNTED = 16
CAL_STEPS = 7

# The slicers decide data in normal operation for 1 ns before calibration starts, as they do
# while the logic waits for every line to toggle.
LIVE_CYCLES = 8

STEPS = offset.Steps(first_edge=FIRST_EDGE + EDGE / 2, period=PERIOD, lead=LIVE_CYCLES, skipped=SKIPPED,
                     counted=COUNTED, settle=UI)

# The sender keeps sending PRBS-7 during calibration, 160 mVppd around the second CTLE stage's
# output common mode, which is the cursor the dfe bench uses at the summer input.
SWING = 0.08

# Split search after calibration, in summer output volts, continuing the same transient
SPLIT_RANGE = 24e-3
SPLIT_RESOLUTION = 0.8e-3
SPLIT_STEPS = math.ceil(math.log2(2 * SPLIT_RANGE / SPLIT_RESOLUTION))

# On the summer with DAC cascodes the feet took two steps at ss to come back from calibration,
# at about 0.06 V in the first.
SETTLE_STEPS = 2

STOP = STEPS.change(CAL_STEPS + SETTLE_STEPS + SPLIT_STEPS) + 10e-12
SENDER_START = 20e-12

GAIN_STEP = 2e-3
MID_CODE = 32
CTLE_CODE = 8
THRESHOLD_UNIT = "6.25u"
SENDER_COMMON_MODES = (0.95, 1.45)
UNDECIDED = 0.05

# Calibration brings each summer to the latch's threshold, where a master can still be undecided
# when its slave is read. Such a decision counts half a vote, as the logic would take either
# value, and more than a quarter of a step's decisions undecided fails the bench.
TOLERATED = COUNTED // 4

PROBES = [f"v({net}_{half})" for half in HALVES for net in ("outp", "outn", "sump", "sumn")]
PROBES += [f"v(x{half}.{leg})" for half in HALVES for leg in ("footp", "footn")]


def pwl_source(name: str, node: str, points: list[tuple[float, str]]) -> list[str]:
    """A B source of pwl(time, ...), which sets no breakpoints, the last level held on."""
    points = points + [(points[-1][0] + 1e-6, points[-1][1])]
    pairs = [f"{time:.6e}, {level}" for time, level in points]
    lines = [f"{name} {node} 0 v = pwl(time,"]
    lines += ["+ " + ", ".join(pairs[i:i + 4]) + ("," if i + 4 < len(pairs) else "") for i in range(0, len(pairs), 4)]
    return lines + ["+ )"]


def clock_points(sign: int, tracking_start: bool = False) -> list[tuple[float, str]]:
    """One clock leg (sign 1 for ckp) with 25 ps edges to the end of the run.

    The leg starts low, or with tracking_start high until its first falling edge.
    """
    low, high = ("{vcc-1.05}", "{vcc-0.75}")[::sign]
    if tracking_start:
        points = [(0.0, high), (FIRST_EDGE + UI, high), (FIRST_EDGE + UI + EDGE, low)]
        edge = FIRST_EDGE + PERIOD
    else:
        points = [(0.0, low)]
        edge = FIRST_EDGE
    while edge < STOP:
        points += [(edge, low), (edge + EDGE, high), (edge + UI, high), (edge + UI + EDGE, low)]
        edge += PERIOD
    return points


def prbs_points() -> list[tuple[float, str]]:
    bits = prbs.prbs7(int(STOP / UI) + 1)
    levels = [f"{SWING if bit else -SWING}" for bit in bits]
    points = [(0.0, levels[0])]
    for k in range(1, len(bits)):
        if levels[k] != levels[k - 1]:
            points += [(k * UI - EDGE / 2, levels[k - 1]), (k * UI + EDGE / 2, levels[k])]
    return points


def code_nodes(name: str) -> str:
    return " ".join(f"{name}{bit}" for bit in reversed(range(6)))


def held_code(name: str, code: int, vdd: float) -> list[str]:
    return [f"v{name}{bit} {name}{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(6)]


def driven_bit(net: str, level: float, wide: bool = False) -> list[str]:
    """A logic output at net: a control source, 25 ps of RC and two kit inverters.

    alter v<net> sets the level. The inverters give the bit a CMOS edge of its own.
    """
    pmos, nmos = (("w=2u", "as=0.68p ad=0.68p ps=4.68u pd=4.68u"), ("w=1u", "as=0.34p ad=0.34p ps=2.68u pd=2.68u")) \
        if wide else (("w=0.6u", "as=0.204p ad=0.204p ps=1.88u pd=1.88u"), ("w=0.3u", "as=0.102p ad=0.102p ps=1.28u pd=1.28u"))
    lines = [f"v{net} set_{net} 0 {level}", f"r{net} set_{net} in_{net} 1k", f"c{net} in_{net} 0 25f"]
    for stage, (gate, drain) in enumerate(((f"in_{net}", f"mid_{net}"), (f"mid_{net}", net))):
        lines += [f"xp{stage}_{net} {drain} {gate} vdd vdd sg13_lv_pmos {pmos[0]} l=0.13u ng=1 {pmos[1]}",
                  f"xn{stage}_{net} {drain} {gate} 0 0 sg13_lv_nmos {nmos[0]} l=0.13u ng=1 {nmos[1]}"]
    return lines + ["* wire", f"cw{net} {net} 0 5f"]


def control(name: str, level: float) -> list[str]:
    """A control node with 25 ps of RC behind its source, read by the sender's B sources."""
    return [f"v{name} set_{name} 0 {level}", f"r{name} set_{name} {name} 1k", f"c{name} {name} 0 25f"]


def half_lines(half: str, inputs: str, taps: str, clock: str, trim: str) -> list[str]:
    """A dfe_half as the receiver wires it, with its tap DAC, trim, threshold or its copy, and loads."""
    lines = [
        f"x{half} {inputs} {taps} {clock} cal itap_{half} sump_{half} sumn_{half} dacp_{half} dacn_{half} "
        f"fbp_{half} fbn_{half} outp_{half} outn_{half} vcc vdd 0 vbias dfe_half",
        f"xtap_{half} {code_nodes('tap')} tapen itap_{half} vdd 0 vbias tap_dac",
        # A higher trim code raises sump - sumn, as the calibration logic assumes, so the DAC's ip
        # leg takes its current through the sumn cascode.
        f"xtrim_{half} {code_nodes(trim)} dacn_{half} dacp_{half} vdd 0 vbias trim_dac",
    ]
    if half == "monitor":
        lines += ["* threshold at mid code, its ip leg on dacp",
                  f"xthreshold {code_nodes('thr')} dacp_{half} dacn_{half} vdd 0 vbias steer_dac iunit={THRESHOLD_UNIT}"]
    else:
        lines += [f"xlevel_{half} dacp_{half} dacn_{half} vdd 0 vbias threshold_sink"]
    lines += ["* demultiplexer input stand-in, one latch data pair",
              f"xdemux_{half} outp_{half} outn_{half} vcc 0 vbias tap_dummy"]
    for net, load in (("fbp", 20), ("fbn", 20), ("outp", 16), ("outn", 16), ("dacp", 10), ("dacn", 10), ("itap", 10)):
        lines += ["* wire", f"cw{net}_{half} {net}_{half} 0 {load}f"]
    return lines


def master_loads() -> list[str]:
    """Tap pairs on each master beyond the halves' own: every master drives two."""
    return [
        "* The odd master drives the even and monitor tap pairs, the even master the odd pair and a",
        "* dummy, and the monitor master, whose decision feeds no tap, two dummies.",
        "xdummy_even fbp_even fbn_even vcc 0 vbias tap_dummy",
        "xdummy_monitor fbp_monitor fbn_monitor vcc 0 vbias tap_dummy",
        "xdummy_monitor2 fbp_monitor fbn_monitor vcc 0 vbias tap_dummy",
    ]


def slicer_deck(env: dict, vdd: float, options: str = "", bias: str = "") -> str:
    lines = [
        f"* offset: even, odd and monitor dfe_half with their DACs and loads at {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "xbias vbias vcc vdd 0 bias",
        "* wire",
        "cwvbias vbias 0 120f",
        "",
        "* sender at the summer inputs, 50 ohm a side, one for each half",
        "* Each half has its own level so that the split searches run side by side. prbs, send and",
        "* the centre nodes are control nodes, not circuit.",
    ]
    lines += pwl_source("bprbs", "prbs", prbs_points())
    lines += control("send", 0) + ["vmid mid 0 {vcc-0.4}"]
    for half in HALVES:
        lines += control(f"centre_{half}", 0)
        lines += [
            f"bsendp_{half} sendp_{half} mid v = 0.5 * (v(send) * v(prbs) + v(centre_{half}))",
            f"bsendn_{half} sendn_{half} mid v = -0.5 * (v(send) * v(prbs) + v(centre_{half}))",
            f"rsendp_{half} sendp_{half} inp_{half} 50",
            f"rsendn_{half} sendn_{half} inn_{half} 50",
            "* wire",
            f"cwinp_{half} inp_{half} 0 24f",
            "* wire",
            f"cwinn_{half} inn_{half} 0 24f",
        ]

    lines += [
        "",
        "* 8 GHz clock at level K, 0.6 Vppd from 50 ohm",
        "* The npn13G2 thermal nodes (about 5 ns) keep a latch's state at the operating point as an",
        "* offset of a few mV. A held master is latched there, so each half's clock starts with its",
        "* master tracking, and the odd clock differs from the receiver's only before its first edge.",
    ]
    lines += pwl_source("bckp_even", "sckp_even", clock_points(1))
    lines += pwl_source("bckn_even", "sckn_even", clock_points(-1))
    lines += pwl_source("bckp_odd", "sckp_odd", clock_points(1, True))
    lines += pwl_source("bckn_odd", "sckn_odd", clock_points(-1, True))
    for half, source in (("even", "even"), ("odd", "odd"), ("monitor", "even")):
        for leg in "pn":
            lines += [f"rck{leg}_{half} sck{leg}_{source} ck{leg}_{half} 50", "* wire",
                      f"cwck{leg}_{half} ck{leg}_{half} 0 30f"]

    lines += ["", "* logic outputs: calibration mode and trims, tap and threshold held"]
    # cal drives the calibration switches of three halves
    lines += driven_bit("cal", 0, wide=True)
    for half in HALVES:
        for bit in range(6):
            lines += driven_bit(f"trim_{half}{bit}", vdd * ((MID_CODE >> bit) & 1))
    lines += ["vtapen tapen 0 0"] + held_code("tap", MID_CODE, vdd) + held_code("thr", MID_CODE, vdd)

    lines += ["", "* halves as in the receiver, the odd one on the inverted clock"]
    lines += half_lines("even", "inp_even inn_even", "fbp_odd fbn_odd", "ckp_even ckn_even", "trim_even")
    lines += half_lines("odd", "inp_odd inn_odd", "fbp_even fbn_even", "ckn_odd ckp_odd", "trim_odd")
    lines += half_lines("monitor", "inp_monitor inn_monitor", "fbp_odd fbn_odd", "ckp_monitor ckn_monitor",
                        "trim_monitor")
    lines += master_loads()
    lines += ["", "* summer guesses",
              "* Without them the operating point sent the bias core to NaN at ss, in every strategy, and at ff."]
    lines += summer_guesses() + [bias, options, ".end"]
    return "\n".join(lines) + "\n"


def summer_guesses() -> list[str]:
    guesses = []
    for half in HALVES:
        guesses += [f"v(x{half}.emitp)={{vcc-1.25}}", f"v(x{half}.emitn)={{vcc-1.25}}", f"v(x{half}.footp)=0.3",
                    f"v(x{half}.footn)=0.3", f"v(sump_{half})={{vcc-0.3}}", f"v(sumn_{half})={{vcc-0.3}}",
                    f"v(dacp_{half})={{0.8*vcc-0.9}}", f"v(dacn_{half})={{0.8*vcc-0.9}}", f"v(itap_{half})={{vcc}}"]
    return [".nodeset " + " ".join(guesses[i:i + 9]) for i in range(0, len(guesses), 9)]


def frontend_deck(env: dict, vdd: float, bias: str = "") -> str:
    lines = [
        f"* offset: front end with mismatch, CTLE code {CTLE_CODE}, into three summers at {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "xbias vbias vcc vdd 0 bias",
        "* wire",
        "cwvbias vbias 0 120f",
        "",
        "* sender, no differential signal, 50 ohm a side",
        f"vcm sendcm 0 {SENDER_COMMON_MODES[0]}",
        "rsendp sendcm padp 50",
        "rsendn sendcm padn 50",
        "xterm padp padn ct vcc 0 rx_term",
        "xshift padp padn basep basen vcc vdd 0 vbias cm_shift",
        "xctle1 basep basen c1p c1n ctle3 ctle2 ctle1 ctle0 vcc vdd 0 vbias ctle_stage rcm=96 rload=33",
        "xctle2 c1p c1n c2p c2n ctle3 ctle2 ctle1 ctle0 vcc vdd 0 vbias ctle_stage rcm=33 rload=70",
    ]
    lines += [f"vctle{bit} ctle{bit} 0 {vdd * ((CTLE_CODE >> bit) & 1)}" for bit in range(4)]
    lines += ["", "* summers as loads, clock held, calibration off, taps off",
              "vckp ckp 0 {vcc-1.05}", "vckn ckn 0 {vcc-0.75}", "vcal cal 0 0", "vtapen tapen 0 0"]
    lines += held_code("tap", MID_CODE, vdd) + held_code("trim", MID_CODE, vdd) + held_code("thr", MID_CODE, vdd)
    lines += half_lines("even", "c2p c2n", "fbp_odd fbn_odd", "ckp ckn", "trim")
    lines += half_lines("odd", "c2p c2n", "fbp_even fbn_even", "ckn ckp", "trim")
    lines += half_lines("monitor", "c2p c2n", "fbp_odd fbn_odd", "ckp ckn", "trim")
    lines += master_loads()
    for net, load in (("basep", 10), ("basen", 10), ("c1p", 12), ("c1n", 12), ("c2p", 24), ("c2n", 24)):
        lines += ["* wire", f"cw{net} {net} 0 {load}f"]

    # The CTLE code level shifters are latches, and Newton finds their set state only from a guess
    level = {1: "{vcc}", 0: "0"}
    guesses = [f"v(xctle{stage}.on{bit})={level[(CTLE_CODE >> bit) & 1]} "
               f"v(xctle{stage}.off{bit})={level[1 - ((CTLE_CODE >> bit) & 1)]}"
               for stage in (1, 2) for bit in range(4)]
    lines += [".nodeset " + " ".join(guesses), bias, ".end"]
    return "\n".join(lines) + "\n"


# Ways to the operating point, tried in turn. Plain Newton with ngspice's own gmin and source
# stepping fails in some mismatch samples; 1 Gohm on every node moves a summer by microvolts.
STRATEGIES = ("", ".option rshunt=1e9", ".option noopiter gmin=1e-10 rshunt=1e9")


def operating_point_failed(failure: SpiceError) -> bool:
    text = str(failure).lower()
    return "op failed" in text or "operating point" in text


class Slicers:
    """The slicer deck in an ngspice session, run as one transient that stops at every step."""

    def __init__(self, folder: Path, env: dict, vdd: float, bias: str, strategy: int):
        self.folder = folder
        self.vdd = vdd
        deck = folder / f"slicers{strategy}.sp"
        deck.write_text(slicer_deck(env, vdd, STRATEGIES[strategy], bias))
        self.session = Session(deck, folder / f"slicers{strategy}.log")
        self.running = False
        self.reads = 0

    def codes(self, codes: dict[str, int]) -> list[str]:
        commands = []
        for half, code in codes.items():
            if not 0 <= code <= offset.LAST_CODE:
                raise measure.MeasureError(f"trim code {code} out of 0..63")
            commands += [f"alter vtrim_{half}{bit} dc = {self.vdd * ((code >> bit) & 1)}" for bit in range(6)]
        return commands

    def mode(self, cal: bool, sending: bool, centres: dict[str, float]) -> list[str]:
        commands = [f"alter vcal dc = {self.vdd if cal else 0}", f"alter vsend dc = {int(sending)}"]
        return commands + [f"alter vcentre_{half} dc = {level:.6e}" for half, level in centres.items()]

    def summers(self, commands: list[str]) -> dict[str, float]:
        """Summer output differential of each half at the operating point."""
        if self.running:
            raise SpiceError("an operating point would end the transient")
        lets = [f"let sum_{half} = v(sump_{half}) - v(sumn_{half})" for half in HALVES]
        found = self.session.values(commands + ["op"] + lets + [f"print sum_{half}" for half in HALVES],
                                    [f"sum_{half}" for half in HALVES])
        return {half: found[f"sum_{half}"] for half in HALVES}

    def start(self, until: float):
        """Start the transient from the operating point of the present sources, and stop at until."""
        self.session.call(["save " + " ".join(PROBES), f"stop when time > {until:.5e}", f"tran {STEP:.1e} {STOP:.4e}"])
        self.running = True

    def advance(self, commands: list[str], until: float) -> dict[str, np.ndarray]:
        """Apply the commands, run the transient on to until, and read it from its start."""
        if not self.running:
            raise SpiceError("the transient has not started")
        self.session.call(commands + ["delete all", f"stop when time > {until:.5e}", "resume"])
        self.reads += 1
        name = "run.txt"
        self.session.call(["set wr_singlescale", "set wr_vecnames", f"wrdata {name} {' '.join(PROBES)}"])
        wave = measure.read_wrdata(self.folder / name, PROBES)
        if wave["time"][-1] < until:
            raise SpiceError(f"the transient ended at {wave['time'][-1]:.4e} s, before {until:.4e} s")
        return wave

    def finish(self):
        """End the transient, so that operating points can follow."""
        self.session.call(["delete all"])
        self.running = False

    def close(self):
        self.session.close()


def decided(wave: dict[str, np.ndarray], step: int) -> tuple[dict[str, int], int]:
    """Majority of the counted decisions of each half in a step, and how many were undecided."""
    found, undecided = {}, 0
    for half in HALVES:
        difference = wave[f"v(outp_{half})"] - wave[f"v(outn_{half})"]
        bits = offset.decisions(wave["time"], difference, STEPS.strobes(step, DELAYS[half]), UNDECIDED, TOLERATED)
        found[half] = offset.majority(bits)
        undecided += int(np.count_nonzero(bits == 0.5))
    return found, undecided


def lowest_foot(wave: dict[str, np.ndarray], steps: range) -> tuple[str, float]:
    """The lowest summer foot of any half over the counted cycles of the given steps."""
    feet = {}
    for half in HALVES:
        for leg in ("footp", "footn"):
            probe = f"v(x{half}.{leg})"
            feet[f"{half} {leg}"] = min(offset.window_mean(wave["time"], wave[probe], *STEPS.window(step))
                                        for step in steps)
    name = min(feet, key=feet.get)
    return name, feet[name]


def search(slicers: Slicers) -> dict:
    """The logic's calibration and then the split search, side by side in all three halves."""
    quiet = {half: 0.0 for half in HALVES}
    low = slicers.summers(slicers.mode(False, False, quiet))
    high = slicers.summers(slicers.mode(False, False, {half: GAIN_STEP for half in HALVES}))
    gain = {half: offset.summer_gain(low[half], high[half], GAIN_STEP) for half in HALVES}

    # live data, then calibration with cal asserted, taps off and the sender sending
    # The transient starts with the sender quiet, because its operating point failed at tt with
    # the sender on, and the sender starts ahead of the first clock edge.
    slicers.start(SENDER_START)
    slicers.advance(slicers.mode(False, True, quiet), STEPS.change(0))
    searches = {half: offset.TrimSearch() for half in HALVES}
    commands = [f"alter vcal dc = {slicers.vdd}"]
    step = undecided = 0
    while not all(search.done for search in searches.values()):
        codes = {half: search.code if search.done else search.next_code() for half, search in searches.items()}
        wave = slicers.advance(commands + slicers.codes(codes), STEPS.change(step + 1))
        found, unsure = decided(wave, step)
        undecided += unsure
        print(f"calibration step {step}: " + ", ".join(f"{half} {codes[half]} gives {found[half]}" for half in HALVES)
              + f", {unsure} undecided")
        for half, ones in found.items():
            if not searches[half].done:
                searches[half].record(ones)
        commands = []
        step += 1
    cal_steps = range(step)
    final = {half: search.code for half, search in searches.items()}

    # split of each half at its final code, in normal operation with the sender quiet
    step += SETTLE_STEPS
    slicers.advance(slicers.codes(final) + ["alter vcal dc = 0", "alter vsend dc = 0"], STEPS.change(step))
    splits = {half: offset.SplitSearch(-SPLIT_RANGE, SPLIT_RANGE, SPLIT_RESOLUTION) for half in HALVES}
    commands = []
    split_first = step
    while not all(split.done for split in splits.values()):
        levels = {half: split.low if split.done else split.next_level() for half, split in splits.items()}
        commands += [f"alter vcentre_{half} dc = {level / gain[half]:.6e}" for half, level in levels.items()]
        wave = slicers.advance(commands, STEPS.change(step + 1))
        found, unsure = decided(wave, step)
        undecided += unsure
        print(f"split step {step}: " + ", ".join(f"{half} {1e3 * levels[half]:+.2f} mV gives {found[half]}"
                                                 for half in HALVES) + f", {unsure} undecided")
        for half, ones in found.items():
            if not splits[half].done:
                splits[half].record(ones)
        commands = []
        step += 1
    after, unresolved = {}, {}
    for half, split in splits.items():
        try:
            after[half] = split.split
        except measure.MeasureError as failure:
            unresolved[half] = str(failure)
    cal_foot = lowest_foot(wave, cal_steps)
    live_foot = lowest_foot(wave, range(split_first, step))
    slicers.finish()

    # trim shift at the operating point, calibration off, sender quiet
    at_final = slicers.summers(slicers.mode(False, False, quiet) + slicers.codes(final))
    at_middle = slicers.summers(slicers.codes({half: MID_CODE for half in HALVES}))
    shift = {half: at_final[half] - at_middle[half] for half in HALVES}
    return {"searches": searches, "gain": gain, "after": after, "unresolved": unresolved, "shift": shift,
            "cal_foot": cal_foot, "live_foot": live_foot, "steps": step, "undecided": undecided}


def slicer_figures(folder: Path, env: dict, vdd: float, bias: str) -> tuple[dict, int]:
    """The whole search, from the start with the next strategy wherever ngspice fails."""
    for strategy in range(len(STRATEGIES)):
        slicers = Slicers(folder, env, vdd, bias, strategy)
        try:
            return search(slicers), strategy
        except SpiceError as failure:
            if strategy + 1 == len(STRATEGIES):
                raise
            print(f"slicers: {failure}; again with {STRATEGIES[strategy + 1]}")
        finally:
            slicers.close()
    raise SpiceError("no strategy left")


def frontend(folder: Path, env: dict, vdd: float, bias: str = "") -> dict[float, float]:
    """Differential offset at the second CTLE output for each sender common mode."""
    for strategy, options in enumerate(STRATEGIES):
        deck = folder / f"frontend{strategy}.sp"
        deck.write_text(frontend_deck(env, vdd, bias).replace(".end\n", f"{options}\n.end\n"))
        found = {}
        try:
            with Session(deck, folder / f"frontend{strategy}.log") as session:
                for common_mode in SENDER_COMMON_MODES:
                    values = session.values([f"alter vcm dc = {common_mode}", "op", "let ctle_out = v(c2p) - v(c2n)",
                                             "print ctle_out"], ["ctle_out"])
                    found[common_mode] = values["ctle_out"]
            return found
        except SpiceError as failure:
            if strategy + 1 == len(STRATEGIES) or not operating_point_failed(failure):
                raise
            print(f"front end: operating point failed ({failure}); again with {STRATEGIES[strategy + 1]}")
    raise SpiceError("no strategy left")


def main() -> int:
    env = bench_environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    vdd = float(env["SIGNOFF_VDD"])
    start = cpu_seconds()

    bias = bias_guess(folder, Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]))
    found, strategy = slicer_figures(folder, env, vdd, bias)
    searches, gain, after, shift = found["searches"], found["gain"], found["after"], found["shift"]
    before = {half: after[half] + shift[half] for half in after}
    ahead = frontend(folder, env, vdd, bias)

    for half in HALVES:
        trim = searches[half]
        result = (f"offset {1e3 * before[half]:.2f} mV before and {1e3 * after[half]:.2f} mV after" if half in after
                  else found["unresolved"][half])
        print(f"{half}: end code {trim.code}, tried {trim.tried}, gain {gain[half]:.3f}, "
              f"trim shift {1e3 * shift[half]:.2f} mV, {result}")
    for label, (where, volts) in (("calibration", found["cal_foot"]), ("normal operation", found["live_foot"])):
        print(f"lowest summer foot in {label}: {volts:.3f} V at {where}")
    for common_mode, value in ahead.items():
        print(f"sender common mode {common_mode} V: {1e3 * value:.3f} mV at the second CTLE output")
    for half in HALVES:
        print(f"code_{half} = {searches[half].code}")
    print(f"out_of_range = {sum(trim.out_of_range for trim in searches.values())}")
    for half in HALVES:
        print(f"gain_{half} = {gain[half]:.4f}")
    if not found["unresolved"]:
        print(f"before_mv = {1e3 * offset.worst(before)[1]:.3f}")
        print(f"after_mv = {1e3 * offset.worst(after)[1]:.3f}")
    print(f"foot_cal_v = {found['cal_foot'][1]:.4f}")
    print(f"foot_normal_v = {found['live_foot'][1]:.4f}")
    worst_gain = max(gain.values())
    print(f"frontend_mv = {1e3 * worst_gain * offset.worst({str(cm): v for cm, v in ahead.items()})[1]:.3f}")
    print(f"search_steps = {found['steps']}")
    print(f"undecided = {found['undecided']}")
    print(f"operating_point_strategy = {strategy}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")
    if found["unresolved"]:
        print("offset failed: no split after calibration in " + ", ".join(found["unresolved"]), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, measure.MeasureError) as failure:
        print(f"offset failed: {failure}", file=sys.stderr)
        sys.exit(1)
