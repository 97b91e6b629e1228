#!/usr/bin/env python3
"""Stirna offset: slicer offset before and after calibration, and the offset ahead of the summer."""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from stirna import measure, offset, prbs  # noqa: E402
from stirna.spice import Session, SpiceError, bench_environment, bias_guess, cpu_seconds, write_spiceinit  # noqa: E402
from stirna.spice import powered_up as spice_powered_up  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 25e-12
FIRST_EDGE = 100e-12
STROBE = 100e-12
STEP = 5e-12
HALVES = ("even", "odd")

# The search runs as one transient from one power-up, and the codes and levels change between
# steps inside it, as the logic changes them. A step skips STEP_SKIPPED decisions after the change
# and counts the next STEP_COUNTED (2 ns), long enough for the masters' thermal nodes (about 5 ns)
# to carry one step's decisions into the next. The clocks run for CLOCKED_STEPS steps and then
# stop, and the search ends inside them.
SETTLING = 1
STEP_SKIPPED = 4
STEP_COUNTED = 16
STEP_PERIODS = STEP_SKIPPED + STEP_COUNTED
CLOCKED_STEPS = 20

# The sender keeps sending PRBS-7 during calibration, 160 mVppd around the second CTLE stage's
# output common mode, which is the cursor the dfe bench uses at the summer input.
SWING = 0.08

# Bisection for the 50/50 split, in summer output volts, in normal operation with the sender
# quiet, after SETTLE_STEPS steps at the final codes
SPLIT_RANGE = 24e-3
SPLIT_RESOLUTION = 0.5e-3
SETTLE_STEPS = 2

GAIN_STEP = 2e-3
MID_CODE = 32
CTLE_CODE = 8
SENDER_COMMON_MODES = (0.95, 1.45)

# A strobe closer to zero than this is undecided. At ss the masters regenerate slowly, and in
# sample 1 the odd half was left undecided at levels from -6.0 to -4.4 mV, around a split that
# decided trials put near -4.6 mV.
DECIDED = 0.05


def even_edge(k: int) -> float:
    """Crossing of the k-th rising clock edge, where the even master starts to hold."""
    return FIRST_EDGE + EDGE / 2 + k * PERIOD


def strobe_times(half: str, count: int, first: int = SETTLING) -> np.ndarray:
    """Slave strobes after the sampling edges of a half; the odd half holds on the falling edge."""
    return even_edge(first) + np.arange(count) * PERIOD + (UI if half == "odd" else 0.0) + STROBE


def code_sources(name: str, code: int, vdd: float) -> list[str]:
    return [f"v{name}{bit} {name}{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(6)]


def code_nodes(name: str) -> str:
    return " ".join(f"{name}{bit}" for bit in reversed(range(6)))


def clock_points(sign: int, tracking_start: bool = False, delay: float = 0.0) -> str:
    """PWL of one clock leg (sign 1 for ckp) with 25 ps edges; the first rising crossing is even_edge(0) + delay.

    The leg starts low, or with tracking_start high until its first falling edge. With a delay it
    ramps up from zero with the supplies and holds its first level until then.
    """
    stop = even_edge(SETTLING + CLOCKED_STEPS * STEP_PERIODS + 1)
    low, high = ("{vcc-1.05}", "{vcc-0.75}")[::sign]
    if tracking_start:
        points = [(0.0, high), (FIRST_EDGE + UI, high), (FIRST_EDGE + UI + EDGE, low)]
        edge = FIRST_EDGE + PERIOD
    else:
        points = [(0.0, low)]
        edge = FIRST_EDGE
    while edge < stop:
        points += [(edge, low), (edge + EDGE, high), (edge + UI, high), (edge + UI + EDGE, low)]
        edge += PERIOD
    if delay:
        # No corner at the delay itself. With one there, tt sample 5 under Gear integration lost
        # its time step 0.24 ps after it.
        points = [(0.0, "0"), (SLICER_RISE, points[0][1])] + [(time + delay, level) for time, level in points[1:]]
    return " ".join(f"{time * 1e12:.1f}p {level}" for time, level in points)


def prbs_points(delay: float = 0.0) -> str:
    bits = prbs.prbs7(int(even_edge(SETTLING + CLOCKED_STEPS * STEP_PERIODS + 1) / UI) + 1)
    levels = [SWING if bit else -SWING for bit in bits]
    points = [f"0 {levels[0]}"]
    for k in range(1, len(bits)):
        if levels[k] != levels[k - 1]:
            points += [f"{(delay + k * UI - EDGE / 2) * 1e12:.2f}p {levels[k - 1]}",
                       f"{(delay + k * UI + EDGE / 2) * 1e12:.2f}p {levels[k]}"]
    return " ".join(points)


def half_lines(half: str, other: str, clock: str, inputs: str, trim: str) -> list[str]:
    """A dfe_half as the receiver wires it, with its tap DAC, trim and loads."""
    return [
        f"x{half} {inputs} fbp_{other} fbn_{other} {clock} cal itap_{half} sump_{half} sumn_{half} "
        f"dacp_{half} dacn_{half} fbp_{half} fbn_{half} outp_{half} outn_{half} vcc vdd 0 vbias dfe_half",
        f"xdummy_{half} fbp_{half} fbn_{half} vcc 0 vbias tap_dummy",
        f"xtap_{half} {code_nodes('tap')} tapen itap_{half} vdd 0 vbias tap_dac",
        # A higher trim code raises sump - sumn, as the calibration logic assumes, so the DAC's ip
        # leg takes its current through the sumn cascode.
        f"xtrim_{half} {code_nodes(trim)} dacn_{half} dacp_{half} vdd 0 vbias trim_dac",
        f"xlevel_{half} dacp_{half} dacn_{half} vdd 0 vbias threshold_sink",
        # The slave's load only carries the decision that the master has made, so the demultiplexer
        # is stood in for by its input capacitance: two latch data-pair bases a leg, about 5 fF each
        # (the npn13G2's cbe, cbc and their parasitics on the slicer bench). A tap_dummy pair in its
        # place lost its time step 13 to 18 ns into the power-up, as the bias block started, in
        # tt sample 2 and ss_cold sample 1 under both integration methods and with either solver.
        "* demultiplexer input stand-in, two latch data-pair bases a leg",
        f"xdemuxp_{half} outp_{half} 0 cap_cmim w=2.5u l=2.5u",
        f"xdemuxn_{half} outn_{half} 0 cap_cmim w=2.5u l=2.5u",
    ] + [line for net, load in (("fbp", 20), ("fbn", 20), ("outp", 16), ("outn", 16), ("dacp", 10),
                                ("dacn", 10), ("itap", 10))
         for line in ("* wire", f"cw{net}_{half} {net}_{half} 0 {load}f")]


def control(name: str, level: str) -> list[str]:
    """A logic output or control level: a source altered between steps, behind 1 kohm and 25 fF."""
    return [f"v{name} set_{name} 0 {level}", f"r{name} set_{name} {name} 1k", f"c{name} {name} 0 25f"]


def wrapped_pwl(head: str, points: str, per_line: int = 8) -> list[str]:
    """A PWL source whose points run over continuation lines."""
    words = points.split()
    pairs = [" ".join(words[i:i + 2]) for i in range(0, len(words), 2)]
    lines = [f"{head} pwl("]
    lines += ["+ " + " ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return lines + ["+ )"]


def supply(name: str, node: str, level: str) -> str:
    return f"{name} {node} 0 pwl(0 0 {SLICER_RISE * 1e9:.1f}n {level})"


def hold_corners() -> str:
    """PWL points of vcc, ramping up over SLICER_RISE and then held, with a corner every HOLD_CORNERS."""
    times = np.arange(SLICER_RISE + HOLD_CORNERS, SLICER_START + slicer_end() + HOLD_CORNERS, HOLD_CORNERS)
    return " ".join(["0 0", f"{SLICER_RISE * 1e9:.1f}n {{vcc}}"] + [f"{time * 1e9:.1f}n {{vcc}}" for time in times])


def slicer_deck(env: dict, vdd: float, options: str = "") -> str:
    """The slicer deck powered up from zero, held until SLICER_START, when the clocks and the PRBS start."""
    delay = SLICER_START
    lines = [
        f"* offset: even and odd dfe_half with their loads, DACs and bias at {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
    ]
    lines += ["* A corner every few ns keeps the steps of the holds short."]
    lines += wrapped_pwl("vvcc vcc 0", hold_corners())
    lines += [
        supply("vvdd", "vdd", "{vdd}"),
        "xbias vbias vcc vdd 0 bias",
        "",
        "* sender at the summer input, 50 ohm a side, one for each half",
        "* Each half has its own level so that both split searches run at once. The PRBS and the",
        "* levels are separate sources, changed with alter and no reset; prbs, send and the centre",
        "* nodes are control nodes, not circuit.",
    ]
    lines += wrapped_pwl("vprbs prbs 0", prbs_points(delay))
    lines += control("send", "0") + [supply("vmid", "mid", "{vcc-0.4}")]
    for half in HALVES:
        lines += control(f"centre_{half}", "0") + [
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
        "* 8 GHz clock at level K, 0.6 Vppd from 50 ohm, a source for each half",
        "* The npn13G2 thermal nodes (about 5 ns) keep a latch's state during the hold as an offset of",
        "* a few mV through a run of 1 ns. A held master is latched there, so each half's clock starts",
        "* with its master tracking, and differs from the receiver's only before its first edge.",
    ]
    lines += wrapped_pwl("vckp_even sckp_even 0", clock_points(1, delay=delay))
    lines += wrapped_pwl("vckn_even sckn_even 0", clock_points(-1, delay=delay))
    lines += wrapped_pwl("vckp_odd sckp_odd 0", clock_points(1, True, delay))
    lines += wrapped_pwl("vckn_odd sckn_odd 0", clock_points(-1, True, delay))
    for half in HALVES:
        for leg in "pn":
            lines += [f"rck{leg}_{half} sck{leg}_{half} ck{leg}_{half} 50", "* wire",
                      f"cwck{leg}_{half} ck{leg}_{half} 0 30f"]
    lines += ["", "* calibration mode, tap enable and codes; the logic's outputs that change have 25 ps edges",
              "* A power-up starts in normal operation with the sender quiet, where the gain is read."]
    lines += control("cal", "0") + ["vtapen tapen 0 0"]
    lines += code_sources("tap", MID_CODE, vdd)
    for half in HALVES:
        for bit in range(6):
            lines += control(f"trim_{half}{bit}", f"{vdd * ((MID_CODE >> bit) & 1)}")
    lines += ["", "* halves as in the receiver, the odd one on the inverted clock"]
    lines += half_lines("even", "odd", "ckp_even ckn_even", "inp_even inn_even", "trim_even")
    lines += half_lines("odd", "even", "ckn_odd ckp_odd", "inp_odd inn_odd", "trim_odd")
    lines += [options, ".end"]
    return "\n".join(lines) + "\n"


def frontend_deck(env: dict, vdd: float, bias: str = "") -> str:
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
        "xctle2 c1p c1n c2p c2n ctle3 ctle2 ctle1 ctle0 vcc vdd 0 vbias ctle_stage rcm=33 rload=70",
    ]
    lines += [f"vctle{bit} ctle{bit} 0 {vdd * ((CTLE_CODE >> bit) & 1)}" for bit in range(4)]
    lines += ["", "* summers as loads, clock held, calibration off, taps off",
              "vckp ckp 0 {vcc-1.05}", "vckn ckn 0 {vcc-0.75}", "vcal cal 0 0", "vtapen tapen 0 0"]
    lines += code_sources("tap", MID_CODE, vdd) + code_sources("trim", MID_CODE, vdd)
    lines += half_lines("even", "odd", "ckp ckn", "c2p c2n", "trim")
    lines += half_lines("odd", "even", "ckn ckp", "c2p c2n", "trim")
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

def numerical(failure: SpiceError) -> bool:
    """Whether a failure is one that another strategy can clear."""
    text = str(failure).lower()
    return any(words in text for words in ("op failed", "operating point", "timestep too small"))


# Slicers from one power-up
#
# On the cascoded summer tt samples 5 and 6 found no slicer operating point in any strategy,
# since Newton's first pass sets every npn13G2 junction to its critical voltage and the bias
# block's diode went to NaN there. The slicer deck therefore runs one transient with uic from
# zero: the supplies and clocks ramp up over SLICER_RISE and everything holds until SLICER_START,
# when the clocks and the PRBS start. One summer's differential settles over about 90 ns (tt
# sample 5, 4.65 mV at 400 ns and 4.67 mV at 600 ns). Inside the hold the summer gain is read at
# GAIN_READS, with the input level stepped by GAIN_STEP between them, and after the clocks stop the
# trim shift is read at the final and the middle codes. A power-up per trial, as the bench took
# before, lost its time step in some trials in a few percent of its holds (design notes, "Offset
# bench power-ups that lose their time step"); one power-up a sample takes one hold.
#
# While the clocks run the step is capped at STEP. In the holds nostepsizelimit lets it grow,
# and the supply's corners every HOLD_CORNERS keep it under about 0.8 ns: with steps of up to 2 ns
# the trapezoidal rule lost its time step in the hold of tt sample 2, and with 0.5 ns it ran
# through. A cap of 0.5 ns through the clocked steps also put ngspice's smallest step at 5e-21 s,
# and tt sample 1 lost its time step 2 ns into the clocks there, under both integration methods.
# Under Gear integration tt sample 1 settled its even trim at code 28 instead of 29 and its odd
# split 1.1 mV higher than under the trapezoidal rule, which goes first.
SLICER_START = 1e-6
SLICER_RISE = 10e-9
HOLD_CORNERS = 2e-9
SLICER_AHEAD = 0.5e-9
HELD_SPAN = 100e-9
GAIN_READS = (SLICER_START - 300e-9, SLICER_START - 150e-9)
SLICER_SAVED = SLICER_START - GAIN_READS[0] + HELD_SPAN + 5e-9
SLICER_DRIFT = 10e-6
POWERED_STRATEGIES = ("", ".option method=gear")


def step_strobes(half: str, step: int) -> np.ndarray:
    """The counted strobes of a search step, from the start of the clocks."""
    return strobe_times(half, STEP_COUNTED, SETTLING + step * STEP_PERIODS + STEP_SKIPPED)


def step_change(step: int) -> float:
    """When a step's codes and levels change, from the start of the clocks: ahead of the first edge
    for the first step, and just after the last strobe of the one before for the others."""
    if step == 0:
        return -SLICER_AHEAD
    return float(step_strobes("odd", step - 1)[-1]) + 10e-12


def clocks_end() -> float:
    """The end of the clocks' last edge, from their start."""
    return even_edge(SETTLING + CLOCKED_STEPS * STEP_PERIODS + 1) + PERIOD


def slicer_end() -> float:
    """The end of the transient, from the clocks' start."""
    return shift_reads()[1] + 1e-9


def shift_reads() -> tuple[float, float]:
    """Times after the clocks' start at which the summers are read at the final codes, 200 ns after
    the clocks stop, and at the middle codes, 150 ns after the codes change."""
    return clocks_end() + 2 * HELD_SPAN, clocks_end() + 3.5 * HELD_SPAN


def held(time: np.ndarray, values: np.ndarray, name: str, at: float) -> float:
    """The value at time at, once the HELD_SPAN ahead of it shows no drift.

    At the power-up's long steps the trapezoidal rule rings by some microvolts from one step to
    the next (10.7 uV peak to peak at 2 ns steps in tt sample 2), so the drift is taken between
    the means of the span's first and last quarters.
    """
    t = measure.finite_vector("time", time)
    values = measure.finite_vector(name, values)
    inside = (t >= at - HELD_SPAN) & (t <= at)
    if np.count_nonzero(inside) < 8 or t[0] > at - HELD_SPAN or t[-1] < at - 1e-15:
        raise measure.MeasureError(f"{name}: the run saves {t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns, not the "
                                   f"{HELD_SPAN * 1e9:g} ns ahead of {at * 1e9:.2f} ns")
    quarter = HELD_SPAN / 4
    first = values[inside & (t <= at - HELD_SPAN + quarter)]
    last = values[inside & (t >= at - quarter)]
    if len(first) < 2 or len(last) < 2:
        raise measure.MeasureError(f"{name}: {len(first)} and {len(last)} points in the first and last "
                                   f"quarters of the {HELD_SPAN * 1e9:g} ns ahead of {at * 1e9:.2f} ns")
    moved = float(np.mean(last) - np.mean(first))
    if not abs(moved) <= SLICER_DRIFT:
        raise measure.MeasureError(f"{name} moved {1e6 * moved:.1f} uV over the {HELD_SPAN * 1e9:g} ns ahead "
                                   f"of {at * 1e9:.2f} ns")
    return float(np.interp(at, t, values))


class Slicers:
    """The slicer deck in an ngspice session: one transient from power-up, stopped at each change.

    Times given to the methods count from the start of the clocks (SLICER_START).
    """

    PROBES = ([f"v({leg}_{half})" for half in HALVES for leg in ("outp", "outn", "sump", "sumn")]
              + [f"v(x{half}.foot{leg})" for half in HALVES for leg in "pn"])

    def __init__(self, folder: Path, env: dict, vdd: float, strategy: int = 0):
        self.folder = folder
        self.vdd = vdd
        self.strategy = strategy
        name = f"slicers{strategy}"
        deck = folder / f"{name}.sp"
        deck.write_text(slicer_deck(env, vdd, POWERED_STRATEGIES[strategy]))
        self.session = Session(deck, folder / f"{name}.log")
        self.running = False
        self.reads = 0
        self.reached = -np.inf

    @staticmethod
    def tran() -> list[str]:
        """The one transient, from zero with uic; the step cap follows nostepsizelimit."""
        return [f"tran {STEP:.1e} {SLICER_START + slicer_end():.6e} {SLICER_START - SLICER_SAVED:.6e} uic"]

    def advance(self, commands: list[str], until: float) -> dict[str, np.ndarray]:
        """Apply the commands, run on to until, and read the run from its saved start.

        A run inside the clocked stretch, from SLICER_AHEAD ahead of the start to the clocks' end,
        takes steps of at most STEP; a run outside it the long steps of a hold. No run may cross
        either end of the stretch.
        """
        if until <= self.reached:
            raise measure.MeasureError(f"the run is at {self.reached * 1e9:.3f} ns, past {until * 1e9:.3f} ns")
        clocked = -SLICER_AHEAD <= self.reached and until <= clocks_end()
        held_run = until <= -SLICER_AHEAD or self.reached >= clocks_end()
        if not clocked and not held_run:
            raise measure.MeasureError(f"a run from {self.reached * 1e9:.3f} to {until * 1e9:.3f} ns crosses an end "
                                       f"of the clocked stretch")
        cap = ["unset nostepsizelimit" if clocked else "set nostepsizelimit"]
        stop = [f"stop when time > {SLICER_START + until:.9e}"]
        run = ["delete all"] + cap + stop + (["resume"] if self.running else self.tran())
        self.session.call(commands + run)
        self.running = True
        self.reached = until
        self.reads += 1
        name = "run.txt"
        self.session.call(["set wr_singlescale", "set wr_vecnames", f"wrdata {name} {' '.join(self.PROBES)}"])
        wave = measure.read_wrdata(self.folder / name, self.PROBES)
        wave["time"] = wave["time"] - SLICER_START
        if wave["time"][-1] < until * (1 - 1e-9) - 1e-15:
            raise measure.MeasureError(f"the run stopped at {wave['time'][-1] * 1e9:.3f} ns of {until * 1e9:.3f} ns")
        return wave

    def summers(self, wave: dict[str, np.ndarray], at: float) -> dict[str, float]:
        """Each half's summer output differential at a time inside a hold."""
        return {half: held(wave["time"], wave[f"v(sump_{half})"] - wave[f"v(sumn_{half})"],
                           f"summer of the {half} half", at) for half in HALVES}

    def set_codes(self, codes: dict[str, int]) -> list[str]:
        commands = []
        for half, code in codes.items():
            if not 0 <= code <= offset.LAST_CODE:
                raise measure.MeasureError(f"trim code {code} out of 0..63")
            commands += [f"alter vtrim_{half}{bit} dc = {self.vdd * ((code >> bit) & 1)}" for bit in range(6)]
        return commands

    def mode(self, cal: bool, sending: bool) -> list[str]:
        return [f"alter vcal dc = {self.vdd if cal else 0}", f"alter vsend dc = {int(sending)}"]

    def centres(self, levels: dict[str, float]) -> list[str]:
        return [f"alter vcentre_{half} dc = {level:.6e}" for half, level in levels.items()]

    def close(self):
        self.session.close()


def step_decisions(wave: dict[str, np.ndarray], step: int) -> dict[str, np.ndarray]:
    """The bits each half decided at the counted strobes of a step."""
    return {half: offset.decisions(wave["time"], wave[f"v(outp_{half})"] - wave[f"v(outn_{half})"],
                                   step_strobes(half, step), DECIDED) for half in HALVES}


def step_feet(wave: dict[str, np.ndarray], step: int) -> dict[str, float]:
    """The lower of each half's two tail feet, as its mean over the counted strobes of a step."""
    strobes = step_strobes("even", step)
    t = wave["time"]
    inside = (t >= strobes[0]) & (t <= strobes[-1])
    if np.count_nonzero(inside) < 8:
        raise measure.MeasureError(f"step {step}: {np.count_nonzero(inside)} points inside its counted strobes")
    return {half: min(float(np.mean(wave[f"v(x{half}.foot{leg})"][inside])) for leg in "pn") for half in HALVES}


def search(slicers: Slicers) -> dict:
    """Gain in the hold, then the logic's calibration and the split search side by side in both
    halves, then the trim shift once the clocks have stopped."""
    quiet = {half: 0.0 for half in HALVES}
    middle = {half: MID_CODE for half in HALVES}
    # gain: normal operation, sender quiet, middle codes, the input level stepped inside the hold
    wave = slicers.advance([], GAIN_READS[0] - SLICER_START)
    low = slicers.summers(wave, GAIN_READS[0] - SLICER_START)
    wave = slicers.advance(slicers.centres({half: GAIN_STEP for half in HALVES}), GAIN_READS[1] - SLICER_START)
    high = slicers.summers(wave, GAIN_READS[1] - SLICER_START)
    gain = {half: (high[half] - low[half]) / GAIN_STEP for half in HALVES}
    for half in HALVES:
        if not 0.5 < gain[half] < 10:
            raise measure.MeasureError(f"summer gain of the {half} half is {gain[half]:.3f}")

    # calibration: cal asserted, taps off, the sender sending
    searches = {half: offset.TrimSearch() for half in HALVES}
    slicers.advance(slicers.centres(quiet) + slicers.mode(True, True), step_change(0))
    commands = []
    step, cal_feet = 0, []
    while not all(search.done for search in searches.values()):
        codes = {half: search.code if search.done else search.next_code() for half, search in searches.items()}
        wave = slicers.advance(commands + slicers.set_codes(codes), step_change(step + 1))
        found = step_decisions(wave, step)
        cal_feet.append(step_feet(wave, step))
        print(f"calibration step {step}: " + ", ".join(
            f"{half} code {codes[half]} gives {offset.majority(found[half])} of {''.join(map(str, found[half]))}"
            for half in HALVES))
        for half, search in searches.items():
            if not search.done:
                search.record(offset.majority(found[half]))
        commands = []
        step += 1
        if step >= CLOCKED_STEPS:
            raise measure.MeasureError(f"calibration took {step} steps, past the clocks' {CLOCKED_STEPS}")
    codes = {half: search.code for half, search in searches.items()}

    # split in normal operation, sender quiet, after the feet settle at the final codes
    commands = slicers.set_codes(codes) + slicers.mode(False, False)
    step += SETTLE_STEPS
    splits = {half: offset.SplitSearch(-SPLIT_RANGE, SPLIT_RANGE, SPLIT_RESOLUTION) for half in HALVES}
    normal_feet = []
    while not all(split.done for split in splits.values()):
        if step >= CLOCKED_STEPS:
            raise measure.MeasureError(f"the split search ran past the clocks' {CLOCKED_STEPS} steps")
        levels = {half: split.low if split.done else split.next_level() for half, split in splits.items()}
        commands += slicers.centres({half: level / gain[half] for half, level in levels.items()})
        wave = slicers.advance(commands, step_change(step + 1))
        found = step_decisions(wave, step)
        normal_feet.append(step_feet(wave, step))
        print(f"split step {step}: " + ", ".join(
            f"{half} {1e3 * levels[half]:+.3f} mV gives {offset.majority(found[half])} of {''.join(map(str, found[half]))}"
            for half in HALVES))
        for half, split in splits.items():
            if not split.done:
                split.record(offset.majority(found[half]))
        commands = []
        step += 1

    # trim shift with the clocks stopped, sender quiet, input level at zero
    at_final, at_middle = shift_reads()
    slicers.advance(slicers.centres(quiet), clocks_end())
    wave = slicers.advance([], at_final)
    final = slicers.summers(wave, at_final)
    wave = slicers.advance(slicers.set_codes(middle), at_middle)
    mid = slicers.summers(wave, at_middle)
    shift = {half: final[half] - mid[half] for half in HALVES}
    return {"searches": searches, "splits": splits, "gain": gain, "shift": shift, "steps": step,
            "cal_feet": {half: min(feet[half] for feet in cal_feet) for half in HALVES},
            "normal_feet": {half: min(feet[half] for feet in normal_feet) for half in HALVES}}


def slicer_figures(folder: Path, env: dict, vdd: float) -> dict:
    """The whole search, from a new power-up with the next strategy where ngspice fails."""
    for strategy in range(len(POWERED_STRATEGIES)):
        slicers = Slicers(folder, env, vdd, strategy)
        try:
            found = search(slicers)
            found["strategy"] = strategy
            return found
        except SpiceError as failure:
            if strategy + 1 == len(POWERED_STRATEGIES) or not numerical(failure):
                raise
            print(f"slicers: {failure}; again with {POWERED_STRATEGIES[strategy + 1]}")
        finally:
            slicers.close()
    raise SpiceError("no strategy left")


# Front end from power-up
#
# An operating point starts Newton from the junctions' critical voltages, and in ff sample 2 that
# first pass ran the npn13G2 temperatures to NaN, after which gmin, source and transient stepping
# all failed. A transient from zero with uic never takes that pass. The supplies and codes ramp up
# over POWER_UP_RISE, and each sender common mode is held for HOLD, about twice what the 2 MHz
# common-mode loop in cm_shift took to settle at ff. In ff sample 1 the ends of the holds matched
# the operating points to within 1 uV. Gear integration as in the lane bench, whose power-up run
# under the trapezoidal rule sent an idle HBT's temperature to NaN.
POWER_UP_RISE = 2e-9
POWER_UP_STEP = 2e-9
HOLD = 1.5e-6
COMMON_MODE_RAMP = 20e-9
DRIFT_WINDOW = 0.5e-6
SETTLED = 20e-6


def hold_ends() -> list[float]:
    return [HOLD + index * (HOLD + COMMON_MODE_RAMP) for index in range(len(SENDER_COMMON_MODES))]


def powered_up(lines: list[str]) -> list[str]:
    """Deck lines with every DC voltage source ramping up from zero, the sender's common mode
    stepping through its holds, and no guesses."""
    points = [(0.0, 0.0)]
    for index, (end, common_mode) in enumerate(zip(hold_ends(), SENDER_COMMON_MODES)):
        start = POWER_UP_RISE if index == 0 else end - HOLD
        points += [(start, common_mode), (end, common_mode)]
    sender = "vcm sendcm 0 pwl(" + " ".join(f"{time * 1e9:.3f}n {value}" for time, value in points) + ")"
    return spice_powered_up([sender if line.split(None, 1)[:1] == ["vcm"] else line for line in lines],
                            POWER_UP_RISE)


def frontend_powered(folder: Path, env: dict, vdd: float) -> dict[float, float]:
    """Differential offset at the second CTLE output at the end of each common-mode hold."""
    lines = powered_up(frontend_deck(env, vdd).splitlines()[:-1])
    deck = folder / "frontend_powered.sp"
    deck.write_text("\n".join(lines + [".option rshunt=1e9 method=gear", ".end"]) + "\n")
    data = folder / "frontend_powered.txt"
    data.unlink(missing_ok=True)
    shifters = [f"{leg}{stage}{bit}" for stage in (1, 2) for bit in range(4) for leg in ("on", "off")]
    with Session(deck, folder / "frontend_powered.log") as session:
        levels = session.values(
            ["set wr_singlescale", "set wr_vecnames",
             f"tran 10p {hold_ends()[-1]:.4e} 0 {POWER_UP_STEP:.1e} uic",
             "let ctle_out = v(c2p) - v(c2n)", f"wrdata {data.name} ctle_out v(sendcm)",
             "let last = length(time) - 1"]
            + [f"let {name} = v(xctle{name[-2]}.{name[:-2]}{name[-1]})[last]" for name in shifters]
            + [f"print {name}" for name in shifters], shifters)
    level_shifters(levels, float(env["SIGNOFF_VCC"]))
    return hold_values(measure.read_wrdata(data, ["ctle_out", "v(sendcm)"]))


def hold_values(wave: dict[str, np.ndarray]) -> dict[float, float]:
    """The second CTLE output at the end of each common-mode hold, once it has settled there."""
    t = measure.finite_vector("time", wave["time"])
    found = {}
    for end, common_mode in zip(hold_ends(), SENDER_COMMON_MODES):
        if t[-1] < end * (1 - 1e-9):
            raise measure.MeasureError(f"front end: the power-up run stopped at {t[-1]:.4e} s")
        sender = float(np.interp(end, t, measure.finite_vector("sender", wave["v(sendcm)"])))
        if abs(sender - common_mode) > 1e-6:
            raise measure.MeasureError(f"front end: sender at {sender:.4f} V, not {common_mode} V, at {end:.4e} s")
        output = measure.finite_vector("CTLE output", wave["ctle_out"])
        value = float(np.interp(end, t, output))
        drift = value - float(np.interp(end - DRIFT_WINDOW, t, output))
        if abs(drift) > SETTLED:
            raise measure.MeasureError(f"front end: still moving {1e6 * drift:.1f} uV over the last "
                                       f"{DRIFT_WINDOW * 1e9:.0f} ns of the {common_mode} V hold")
        found[common_mode] = value
    return found


def level_shifters(levels: dict[str, float], vcc: float) -> None:
    """Fail unless every CTLE code level shifter powered up holding its bit of CTLE_CODE."""
    for stage in (1, 2):
        for bit in range(4):
            on, off = levels.get(f"on{stage}{bit}"), levels.get(f"off{stage}{bit}")
            if on is None or off is None:
                raise measure.MeasureError(f"front end: no level of CTLE stage {stage} bit {bit}")
            if not (np.isfinite(on) and np.isfinite(off)) or ((CTLE_CODE >> bit) & 1) != (on > off) \
                    or abs(on - off) < vcc / 2:
                raise measure.MeasureError(f"front end: CTLE stage {stage} bit {bit} powered up at "
                                           f"on {on:.3f} V, off {off:.3f} V")


def frontend(folder: Path, env: dict, vdd: float) -> dict[float, float]:
    """Differential offset at the second CTLE output for each sender common mode.

    The power-up run comes first, and the operating points follow where it fails.
    """
    try:
        return frontend_powered(folder, env, vdd)
    except (SpiceError, measure.MeasureError) as failure:
        print(f"front end: no result from the power-up run ({failure}); operating points follow")
    bias = bias_guess(folder, Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]))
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
            if strategy + 1 == len(STRATEGIES) or not numerical(failure):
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

    found = slicer_figures(folder, env, vdd)
    searches, splits, gain, shift = found["searches"], found["splits"], found["gain"], found["shift"]
    cal_feet, normal_feet = found["cal_feet"], found["normal_feet"]
    after = {half: split.split for half, split in splits.items()}
    before = {half: after[half] + shift[half] for half in HALVES}
    ahead = frontend(folder, env, vdd)

    for half in HALVES:
        search = searches[half]
        print(f"{half}: end code {search.code}, tried {dict(sorted(search.tried.items()))}, "
              f"gain {gain[half]:.3f}, trim shift {1e3 * shift[half]:.2f} mV, "
              f"tail foot {cal_feet[half]:.3f} V in calibration and {normal_feet[half]:.3f} V in operation, "
              f"offset {1e3 * before[half]:.2f} mV before and {1e3 * after[half]:.2f} mV after")
        if search.undecided:
            print(f"{half}: undecided at trim codes {search.undecided}, where the search kept the bit")
        if splits[half].undecided:
            print(f"{half}: undecided at {splits[half].listed()} mV in the split search, which ended between "
                  f"{1e3 * splits[half].low:.3f} and {1e3 * splits[half].high:.3f} mV")
    for common_mode, value in ahead.items():
        print(f"sender common mode {common_mode} V: {1e3 * value:.3f} mV at the second CTLE output")
    print(f"code_even = {searches['even'].code}")
    print(f"code_odd = {searches['odd'].code}")
    print(f"out_of_range = {sum(search.out_of_range for search in searches.values())}")
    print(f"gain_even = {gain['even']:.4f}")
    print(f"gain_odd = {gain['odd']:.4f}")
    print(f"before_mv = {1e3 * offset.worst(before)[1]:.3f}")
    print(f"after_mv = {1e3 * offset.worst({half: split.bound for half, split in splits.items()})[1]:.3f}")
    worst_gain = max(gain.values())
    print(f"frontend_mv = {1e3 * worst_gain * offset.worst({str(cm): v for cm, v in ahead.items()})[1]:.3f}")
    print(f"foot_cal_v = {min(cal_feet.values()):.4f}")
    print(f"foot_v = {min(normal_feet.values()):.4f}")
    print(f"undecided_steps = {sum(len(search.undecided) for search in searches.values())}")
    print(f"undecided_splits = {sum(len(split.undecided) for split in splits.values())}")
    print(f"search_steps = {found['steps']}")
    print(f"power_up_strategy = {found['strategy']}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, measure.MeasureError) as failure:
        print(f"offset failed: {failure}", file=sys.stderr)
        sys.exit(1)
