#!/usr/bin/env python3
"""Stirna lane: PRBS-7 from the sender through cable and pads into the whole receiver."""

from __future__ import annotations

import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from stirna import decode, flop_timing, measure, model, netlist, prbs, sender, spice, transfer  # noqa: E402

import flop  # noqa: E402

UI = 62.5e-12
BIT_RATE = 1 / UI
# Time-step cap: against a 0.5 ps cap, a 3 ns lane at tt kept its summer within 4 mV rms (1.5 to
# 2 mV in the middle of the UI) and every line and clock edge within 0.7 ps
STEP = 5e-12
PULSE_UI = 60
LANE_UI = int(os.environ.get("STIRNA_LANE_UI", "296"))
SETTLE = 4e-9
LEVELS_ABOVE = ["circuits/cml_demux.sp", "circuits/cml_demux4.sp", "circuits/cmos_tree.sp",
                "circuits/receiver.sp"]
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TRIM_ZERO = 32
SENDER_CM = 0.95


class LaneError(RuntimeError):
    """A lane step that failed; the bench must exit non-zero."""


@dataclass
class Setup:
    corner: str
    header: Path
    cells: Path
    folder: Path
    vdd: float
    vcc: float
    library: Path | None = None
    bias: str = ""


def setup() -> Setup:
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcc = float(os.environ["SIGNOFF_VCC"])
    except KeyError as missing:
        raise LaneError(f"run under signoff: {missing} is not set") from None
    for path in (header, cells):
        if not path.is_file():
            raise LaneError(f"no file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    init += [f"osdi {kit / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    return Setup(corner, header, cells, folder, vdd, vcc)


STANDINS = ROOT / "benches/behavioural/blocks.sp"


def subcircuit_texts(path: Path) -> dict[str, str]:
    """Text of every .subckt in a file, by lower-case name."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", path.read_text(),
                             re.MULTILINE | re.DOTALL | re.IGNORECASE):
        found[match.group(1).lower()] = match.group(0)
    return found


def cell_library(run: Setup) -> Path:
    """The cells signoff gave, the levels above them and any behavioural stand-ins asked for.

    STIRNA_STANDINS names blocks (or "all") to take from benches/behavioural instead of their
    transistors; the lane is run that way only while a block is being brought up.
    """
    cells = subcircuit_texts(run.cells)
    for level in LEVELS_ABOVE[:-1]:
        if (ROOT / level).is_file():
            cells.update(subcircuit_texts(ROOT / level))
    wanted = [name.strip().lower() for name in os.environ.get("STIRNA_STANDINS", "").split(",") if name.strip()]
    if wanted:
        standins = subcircuit_texts(STANDINS)
        for name in standins if wanted == ["all"] else wanted:
            if name not in standins:
                raise LaneError(f"no behavioural stand-in for {name}")
            if name != "blatch" and name != "bbuffer":
                cells[name] = standins[name]
        cells["blatch"] = standins["blatch"]
        cells["bbuffer"] = standins["bbuffer"]
        print(f"behavioural stand-ins: {', '.join(sorted(set(standins) - {'blatch', 'bbuffer'}) if wanted == ['all'] else wanted)}")
    library = run.folder / "cells_lane.sp"
    library.write_text("\n\n".join(cells.values()) + "\n")
    return library


def includes(run: Setup, receiver: Path | None = None) -> list[str]:
    return [f".include {run.header}", f".include {run.library}",
            f".include {os.path.expandvars(STDCELLS)}", f".include {ROOT / 'channel/cable.sp'}",
            f".include {receiver or ROOT / LEVELS_ABOVE[-1]}"]


# Operating point in three steps
#
# Newton finds no operating point for the whole receiver from scratch: the AC-coupled 1 GHz clock
# sits balanced at DC, so cmos_clock and the trees start at their switching points while the
# HBT latches are balanced too. We solve the CML part alone (gmin and a 1 Gohm shunt on every
# node), then the CMOS part with its inputs held at those voltages, and give both to the whole
# deck as .nodeset, from which plain Newton converges in a few iterations.

CMOS_BLOCKS = ("xconv", "xclock_cmos", "xtree", "xfirst")
CML_OPTIONS = ".option noopiter gmin=1e-10 rshunt=1e9"

# Ways to the CML part's operating point, tried in turn until one converges
NEWTON = (".option rshunt=1e9", "")
RAMP = (CML_OPTIONS, "optran 1 1 1 1n 5u 0")
STEPPING = (CML_OPTIONS, "")

# The whole CML part reaches its operating point by gmin and source stepping alone at all four
# corners in about 30 s, while plain Newton and the ramp, when they fail, go on to ngspice's own
# transient operating point, which cost 6 minutes at ff and 12 at ss_cold. The smaller decks try
# plain Newton first.
CML_STRATEGIES = (NEWTON, RAMP, STEPPING)
LANE_STRATEGIES = (STEPPING, NEWTON, RAMP)
LANE_OPTIONS = ".option klu gminsteps=0 itl1=50"

# ngspice starts each npn13G2 at a base-emitter voltage set by the nominal saturation current and
# the device's own temperature (1.16 V at 105 C), far above its working point, and its
# self-heating runs away through the first Newton pass into NaN at every corner. At ss the dynamic
# gmin stepping after that pass failed where it converges alone, so the transfer decks skip it.
GMIN_FIRST = (".option noopiter rshunt=1e9", "")
TRANSFER_STRATEGIES = (GMIN_FIRST, RAMP, STEPPING)

# At ss the all-zeros operating point stalls in dynamic gmin stepping and falls back on true gmin
# stepping. With gmin cut by 3 a step instead of 10 it gets there sooner, and the decks took 35
# to 50% less time. At ss_cold with the model-row fault's CTLE loads the same factor failed in 9
# of 16 decks, after about 2 minutes each, so only ss tries it, with the usual strategies behind.
FINE_GMIN_FIRST = (".option noopiter rshunt=1e9 gminfactor=3", "")
FINE_GMIN_CORNERS = ("ss",)


def transfer_strategies(corner: str) -> tuple:
    return ((FINE_GMIN_FIRST,) if corner in FINE_GMIN_CORNERS else ()) + TRANSFER_STRATEGIES


def simulate_cml(run: Setup, name: str, body: list[str], control: list[str],
                 strategies: tuple = CML_STRATEGIES) -> tuple[str, float]:
    """Run a deck of the CML part with each operating-point strategy in turn."""
    failures = []
    for options, ramp in strategies:
        deck = body + [options, ".control"] + ([ramp] if ramp else []) + control + [".endc", ".end"]
        try:
            return simulate(run, name, "\n".join(deck) + "\n")
        except LaneError as failure:
            failures.append(str(failure))
    raise LaneError(f"{name}: no operating point with any strategy: {failures[-1]}")


def split_receiver(run: Setup, drop: tuple[str, ...] = ()) -> tuple[Path, Path, list[str]]:
    """receiver.sp without its CMOS side, and the CMOS side alone with the nets it shares.

    drop names more instances (by prefix) to leave out of the CML part.
    """
    text = (ROOT / LEVELS_ABOVE[-1]).read_text()
    lines = netlist.logical_lines(text)
    header = lines[0]
    body = lines[1:-1]
    ports = netlist.before_parameters(header.split()[2:])
    cmos = [line for line in body if line.startswith(CMOS_BLOCKS)]
    cmos_nets = {net for line in cmos for net in netlist.instance_nodes(line)[1]}
    cml = [line for line in body if not line.startswith(CMOS_BLOCKS)]
    cml_nets = {net for line in cml if line.startswith("x") for net in netlist.instance_nodes(line)[1]}
    wires = [line for line in cml if line.startswith("c")]
    cmos_wires = [line for line in wires if line.split()[1] in cmos_nets and line.split()[1] not in cml_nets]
    cml = [line for line in cml if line not in cmos_wires and not (drop and line.startswith(drop))]
    shared = sorted(cmos_nets & (cml_nets | set(ports)))
    cml_file = run.folder / (f"receiver_without_{'_'.join(name.lstrip('x') for name in drop)}.sp" if drop
                             else "receiver_cml.sp")
    cml_file.write_text("\n".join([header] + cml + [".ends"]) + "\n")
    cmos_file = run.folder / "receiver_cmos.sp"
    cmos_file.write_text("\n".join([f".subckt receiver_cmos {' '.join(shared)}"] + cmos + cmos_wires
                                    + [".ends"]) + "\n")
    return cml_file, cmos_file, shared


def operating_point(run: Setup, lines: list[str], codes: model.Codes) -> list[str]:
    """Nodesets for the whole lane deck, from the CML part and then the CMOS part."""
    cml_file, cmos_file, shared = split_receiver(run)
    body = [f"* operating point of the CML part at {run.corner}"] + includes(run, cml_file)
    body += [line for line in lines if not line.startswith("Xcap_")]

    body.append(ctle_guess(run, codes.ctle))
    body.append(bias_guess(run))
    simulate_cml(run, "op_cml", body, ["op", "print all > op_cml.txt"], LANE_STRATEGIES)
    cml = node_voltages(run.folder / "op_cml.txt")

    receiver_ports = netlist.before_parameters(netlist.logical_lines((ROOT / LEVELS_ABOVE[-1]).read_text())[0].split()[2:])
    top = dict(zip(receiver_ports, receiver_instance_nodes(codes)))
    body = [f"* operating point of the CMOS part at {run.corner}"] + includes(run, cmos_file) + supplies()
    nodes = []
    for net in shared:
        if net in top and net not in ("vcc", "vdd", "vdd_tree", "vdd_first", "vss"):
            nodes.append(top[net])
        elif net in top:
            nodes.append(top[net] if net != "vss" else "0")
        else:
            value = cml.get(f"xrx.{net}")
            if value is None:
                raise LaneError(f"operating point: no voltage for xrx.{net}")
            body.append(f"Vshared_{net} shared_{net} 0 {value:.9e}")
            nodes.append(f"shared_{net}")
    body.append(f"Xrx {' '.join(nodes)} receiver_cmos")
    body += [line for line in lines if line.startswith("Xcap_")]
    body += [CML_OPTIONS, ".control", "op", "print all > op_cmos.txt", ".endc", ".end"]
    simulate(run, "op_cmos", "\n".join(body) + "\n")
    cmos = node_voltages(run.folder / "op_cmos.txt")

    guess = dict(cml)
    guess.update({name: value for name, value in cmos.items() if not name.startswith("shared_")})
    # The cable's nodes are left out. Some sit between two controlled sources with no conductance
    # of their own, where KLU can place no nodeset, and the linear cable needs no guess.
    pairs = [f"v({name})={value:.9e}" for name, value in guess.items() if not name.startswith("xcable.")]
    return [".nodeset " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]


def ctle_guess(run: Setup, code: int) -> str:
    """A .nodeset line for the CTLE code level shifters, which are latches: Newton finds their
    set state only from a guess."""
    level = {1: f"{run.vcc}", 0: "0"}
    guesses = [f"v(xrx.{stage}.on{bit})={level[(code >> bit) & 1]} v(xrx.{stage}.off{bit})={level[1 - ((code >> bit) & 1)]}"
               for stage in ("xctle1", "xctle2") for bit in range(4)]
    return ".nodeset " + " ".join(guesses)


def bias_guess(run: Setup) -> str:
    """A .nodeset line for the bias block, from its own operating point, solved once a run.

    At -40 C the bias loop's operating point is lost inside the whole CML part unless Newton
    starts from the bias block's own solution.
    """
    if run.bias:
        return run.bias
    body = [f"* bias alone at {run.corner}", f".include {run.header}", f".include {run.library}",
            "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Xbias vbias vcc vdd 0 bias",
            ".control", "op", "print all > op_bias.txt", ".endc", ".end"]
    simulate(run, "op_bias", "\n".join(body) + "\n")
    found = node_voltages(run.folder / "op_bias.txt")
    pairs = [f"v(xrx.{name})={value:.9e}" for name, value in found.items()
             if name.startswith("xbias.") or name == "vbias"]
    if not pairs:
        raise LaneError("bias operating point: no node of the bias block")
    run.bias = ".nodeset " + " ".join(pairs)
    return run.bias


def node_voltages(path: Path) -> dict[str, float]:
    """Node voltages of an ngspice 'print all' listing."""
    if not path.is_file():
        raise LaneError(f"no operating point listing {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\S+) = (\S+)$", line.strip())
        if match and "#" not in match.group(1) and not match.group(1).startswith(("i(", "@")):
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise LaneError(f"no node voltage in {path}")

    # After a Newton pass that ran into the HBT temperature NaN, ngspice can report its transient
    # operating point as found and list NaN at every node.
    broken = [name for name, value in found.items() if not np.isfinite(value)]
    if broken:
        raise LaneError(f"{path}: no finite voltage at {broken[0]} and {len(broken) - 1} more nodes")
    return found


def simulate(run: Setup, name: str, text: str) -> tuple[str, float]:
    """Run one deck; returns ngspice's log and the CPU seconds it took."""
    try:
        return spice.run_batch(run.folder, name, text)
    except spice.SpiceError as failure:
        raise LaneError(str(failure)) from None


def code_sources(prefix: str, code: int, bits: int, supply: str = "vdd") -> list[str]:
    return [f"V{prefix}{bit} {prefix}{bit} 0 {{{supply} * {(code >> bit) & 1}}}" for bit in range(bits)]


def code_nodes(prefix: str, bits: int) -> str:
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(bits)))


# Receiver instance, as the lane and the pulse runs wire it

def receiver_instance_nodes(codes=None) -> list[str]:
    outputs = " ".join(f"d{bit}" for bit in reversed(range(8)))
    firsts = " ".join(f"f{line}a f{line}b" for line in range(1, 8))
    return (f"rxp rxn ckp ckn {code_nodes('ctle', 4)} {code_nodes('tap', 6)} tap_enable "
            f"{code_nodes('trime', 6)} {code_nodes('trimo', 6)} cal {outputs} {firsts} clk250m "
            "vcc vdd vdd_tree vdd_first 0").split()


def receiver_instance(tap_code: int, ctle_code: int, tap_enable: int = 1, cal: int = 0,
                      trims: tuple[int, int] = (TRIM_ZERO, TRIM_ZERO)) -> list[str]:
    lines = code_sources("ctle", ctle_code, 4) + code_sources("tap", tap_code, 6)
    lines += code_sources("trime", trims[0], 6) + code_sources("trimo", trims[1], 6)
    lines += [f"Vtapen tap_enable 0 {{vdd * {tap_enable}}}", f"Vcal cal 0 {{vdd * {cal}}}"]
    lines.append(f"Xrx {' '.join(receiver_instance_nodes())} receiver")
    # Each tree output drives one capture register of the logic. An sg13g2_inv_1 input, of about
    # the same capacitance as its D pin, stands in for it, because 22 flip-flops would add about
    # 600 transistors to the run.
    for node in [f"d{bit}" for bit in range(8)] + [f"f{line}{half}" for line in range(1, 8) for half in "ab"]:
        lines.append(f"Xcap_{node} cap_{node} {node} vdd_cap 0 sg13g2_inv_1")
    return lines


def supplies() -> list[str]:
    return ["Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Vtree vdd_tree 0 {vdd}", "Vfirst vdd_first 0 {vdd}",
            "Vcapture vdd_cap 0 {vdd}"]


def clock_source(crossing: float) -> list[str]:
    """8 GHz bench clock, 0.6 Vppd behind 50 ohm a side; ckp - ckn rises through zero at crossing.

    A sine at 8 GHz has 25.6 ps 20-80 edges. A PULSE source would put four breakpoints in
    every clock period, and ngspice cuts its step to a fraction of a picosecond after each.

    The sines start from their mean at the first crossing and hold it before, so the operating
    point charges the clock buffer's input coupling (3.9 ns) to its settled value. Started at
    another phase, the coupling carried up to 0.15 V of error into the run, and the duty cycle
    was still 4 to 5 ps off at 4 ns.
    """
    period = 2 * UI
    delay = crossing % period
    return [f"Vckp ckp_src 0 SIN(0.95 0.15 {1 / period:.6e} {delay:.6e} 0 0)",
            f"Vckn ckn_src 0 SIN(0.95 -0.15 {1 / period:.6e} {delay:.6e} 0 0)",
            "Rckp ckp_src ckp 50", "Rckn ckn_src ckn 50"]


def channel(bits: np.ndarray, start: float, name: str, noise: bool = True) -> list[str]:
    """Sender with 200 fF of pad and ESD a side, through the cable (bulk delay cut to one UI) into the pads."""
    pwl = run_folder() / f"{name}_sender.inc"
    sender.write_sources(pwl, bits, nodes=("txp", "txn"), ui=UI, start=start, common_mode=SENDER_CM,
                         noise=noise)
    return [f".include {pwl}", "Cpad_txp txp 0 200f", "Cpad_txn txn 0 200f",
            f"Xcable txp txn rxp rxn cable delay={UI:.4e}"]


_FOLDER: Path | None = None


def run_folder() -> Path:
    if _FOLDER is None:
        raise LaneError("setup has not run")
    return _FOLDER


# Pulse responses and the rule that sets the codes
#
# Each code's pulse response comes from one AC deck: the transfer from the sender's open-circuit
# voltage through the cable and pads to the even summer, times the spectrum of the sender's lone 1,
# back to time. The decks hold the sampling clock: the even master tracks and the odd one holds,
# driven at the clock buffer's level K through 50 ohm, so the summer carries the tracking master's
# load and no clock feedthrough. The clock buffer, dividers and demultiplexers load nothing on the
# way from the pads to the summer, so these decks leave them out.
#
# The front end is staged to be linear, but not quite: at tt the small-signal pulse at balance
# stood 11 to 17% above the transient pulse from the all-zeros level, and the model's eye stood
# 13% (tt) and 18% (ss) above the transistors'. We take each transfer at balance and at the
# sender's all-zeros level and weight them 2 to 1. For an odd compression that is Simpson's rule
# for the mean slope over the whole swing. It came within 1 to 4% of the transient pulses' peaks
# at every code at tt, and the eye within 1.2% (tt) and 3.8% (ss).

PULSE_BIT = 4
PULSE_UI = 64
LONG_UI = 304
LONG_CODE = 8
PULSE_CODES = tuple(range(16))
SAMPLES_PER_UI = 16
PULSE_DROPS = ("xdiv", "xdemux")
HELD_DROPS = PULSE_DROPS + ("xclock",)

# A log sweep covers the slow poles of the cable (136 ns) and of the level shift's common-mode loop
# (2 MHz), and reaches 120 GHz because the gain from the pads peaks near 30 GHz at code 0 and
# falls 3 dB only at 57 GHz (tt). A linear sweep in 20 MHz steps, which turn the path's phase by
# about a degree, takes its place from 20 MHz to 40 GHz. Above 40 GHz the output spectrum of a
# lone 1 was 99 dB under its peak at tt, code 8. Each ac command solves its own operating point,
# so the decks keep to three.
TRANSFER_SWEEPS = ("dec 40 1e4 1.2e11", "lin 2000 2e7 4e10")
NOISE_POINTS = 400


def held_clock() -> list[str]:
    return ["Vclk_p clk_hold_p 0 {vcc - 1.05}", "Vclk_n clk_hold_n 0 {vcc - 0.75}",
            "Rclk_p clk_hold_p xrx.clk_e_p 50", "Rclk_n clk_hold_n xrx.clk_e_n 50"]


def front_deck(run: Setup, title: str, code: int, guess: list[str]) -> list[str]:
    """The receiver up to the summers at one CTLE code, with the clock held and the tap off.

    Each code gets a deck of its own with its level shifters' guess. Stepped from code to code
    in one deck, the operating point failed at some codes (in the bias block's npn at ss_cold,
    after 15 good codes), and a failure cost the whole deck's rerun.
    """
    cml_file, _, _ = split_receiver(run, drop=HELD_DROPS)
    body = [f"* {title} at {run.corner}, CTLE code {code}"] + includes(run, cml_file) + supplies() + held_clock()
    body += [line for line in receiver_instance(0, code, tap_enable=0) if not line.startswith("Xcap_")]
    return body + guess + [ctle_guess(run, code)]


def front_guess(run: Setup) -> list[str]:
    """Nodesets for the code steps and the pulse operating point, from the front end's own
    operating point at LONG_CODE with the pads balanced.

    At ss_cold plain Newton from the bias guess alone failed on these decks, and each failure
    cost about 3 minutes of ngspice's own stepping. The level shifters' nodes are left to each
    deck's own guess.
    """
    body = front_deck(run, "front operating point", LONG_CODE, [bias_guess(run)])
    body += ["Vpad_p rxp 0 {:.3f}".format(SENDER_CM), "Vpad_n rxn 0 {:.3f}".format(SENDER_CM)]
    # At ff_hot_high every lane strategy and plain gmin stepping ended in a thermal node's NaN, and
    # gmin cut by 3 a step found it in 3 s.
    simulate_cml(run, "front_op", body, ["op", "print all > front_op.txt"], LANE_STRATEGIES + (FINE_GMIN_FIRST,))
    found = node_voltages(run.folder / "front_op.txt")
    return nodesets({name: value for name, value in found.items()
                     if name.startswith("xrx.") and not re.match(r"xrx\.xctle[12]\.(on|off)\d$", name)})


def nodesets(values: dict[str, float]) -> list[str]:
    if not values:
        raise LaneError("no node voltage for a guess")
    pairs = [f"v({name})={value:.9e}" for name, value in values.items()]
    return [".nodeset " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]


def sender_drive() -> list[str]:
    """The sender as an AC source of 1 V differential open-circuit, 50 ohm and 200 fF a side, and the cable.

    Vsend's DC level sets the sender's differential level, open-circuit, at twice its value.
    """
    return ["Vcm mid 0 {:.3f}".format(SENDER_CM), "Vsend sendp mid dc 0 ac 0.5", "Esend sendn mid mid sendp 1",
            "Rsendp sendp txp 50", "Rsendn sendn txn 50", "Cpad_txp txp 0 200f", "Cpad_txn txn 0 200f",
            f"Xcable txp txn rxp rxn cable delay={UI:.4e}"]


@dataclass
class Transfer:
    """Transfers from the sender to the summer at balance and at the all-zeros level, and the gain from the pads at balance."""

    frequency: np.ndarray
    balanced: np.ndarray
    zeros: np.ndarray
    gain: np.ndarray

    @property
    def large_signal(self) -> np.ndarray:
        return (2 * self.balanced + self.zeros) / 3


def summer_transfer(run: Setup, code: int) -> Transfer:
    """The even summer's complex transfers from the sender, and its gain from the pads, at one code.

    These decks take the level shifters' guess alone. With the summer's DACs behind cascodes, the
    front end's balanced operating point as a guess took an operating point at tt from 437 to 766
    iterations and from 3 to 11 s. The all-zeros operating point took about 3,000 iterations and
    14 s, so that level gets the dense sweep alone. Below and above it, its ratio to the balanced
    transfer is held at the sweep's ends; at tt that moved no sample of h by more than 2 uV.
    """
    columns = ["sender_re", "sender_im", "gain"]
    control = ["set wr_singlescale", "set wr_vecnames"]
    runs = [("balanced", 0.0, index) for index in range(len(TRANSFER_SWEEPS))] + [("zeros", -sender.SWING / 2, 1)]
    for level, drive, index in runs:
        control += [f"alter vsend dc = {drive}", f"ac {TRANSFER_SWEEPS[index]}",
                    "let summer = v(xrx.sum_e_p) - v(xrx.sum_e_n)",
                    "let sender_re = real(summer / (v(sendp) - v(sendn)))",
                    "let sender_im = imag(summer / (v(sendp) - v(sendn)))",
                    "let gain = mag(summer / (v(rxp) - v(rxn)))",
                    f"wrdata transfer_{code}_{level}_{index}.txt {' '.join(columns)}"]
    simulate_cml(run, f"transfer_{code}", front_deck(run, "transfer", code, []) + sender_drive(), control,
                 transfer_strategies(run.corner))

    found = {(level, index): measure.read_wrdata(run.folder / f"transfer_{code}_{level}_{index}.txt", columns,
                                                 scale="frequency")
             for level, _, index in runs}
    complex_of = {key: part["sender_re"] + 1j * part["sender_im"] for key, part in found.items()}
    balanced = joined_sweeps(found["balanced", 0], found["balanced", 1], ["frequency", "sender_re", "sender_im", "gain"])
    zeros = level_transfer(balanced["frequency"], balanced["sender_re"] + 1j * balanced["sender_im"],
                           found["balanced", 1]["frequency"], complex_of["balanced", 1],
                           found["zeros", 1]["frequency"], complex_of["zeros", 1])
    return Transfer(balanced["frequency"], balanced["sender_re"] + 1j * balanced["sender_im"], zeros, balanced["gain"])


def level_transfer(frequency, balanced, dense_frequency, dense_balanced, level_frequency, level) -> np.ndarray:
    """A transfer at another level on the balanced transfer's frequencies, from its dense sweep alone.

    Outside the dense sweep the level's ratio to the balanced transfer holds its value at the
    nearer end.
    """
    if not np.array_equal(dense_frequency, level_frequency):
        raise LaneError("transfer: the two levels' dense sweeps do not share their frequencies")
    if not np.all(np.abs(dense_balanced[[0, -1]]) > 0):
        raise LaneError("transfer: the balanced transfer is zero at an end of the dense sweep")
    ratio = level[[0, -1]] / dense_balanced[[0, -1]]
    found = balanced * np.where(frequency < dense_frequency[0], ratio[0], ratio[1])
    inside = (frequency >= dense_frequency[0]) & (frequency <= dense_frequency[-1])
    found[inside] = (np.interp(frequency[inside], dense_frequency, level.real)
                     + 1j * np.interp(frequency[inside], dense_frequency, level.imag))
    return found


def joined_sweeps(wide: dict, dense: dict, names: list[str]) -> dict[str, np.ndarray]:
    """A wide sweep with a dense one in place of its points over the dense one's span."""
    low, high = dense["frequency"][0], dense["frequency"][-1]
    if not wide["frequency"][0] < low < high < wide["frequency"][-1]:
        raise LaneError("transfer: the dense sweep does not lie inside the wide one")
    below = wide["frequency"] < low
    above = wide["frequency"] > high
    return {name: np.concatenate((wide[name][below], dense[name], wide[name][above])) for name in names}


def pulse_responses(transfers: dict[int, Transfer]) -> tuple[dict[int, np.ndarray], np.ndarray]:
    """The even summer's h(t) at every CTLE code, and a long one at LONG_CODE, tap off."""
    dt = UI / SAMPLES_PER_UI

    def lone(code, length):
        found = transfers[code]
        return transfer.lone_pulse(found.frequency, found.large_signal.real, found.large_signal.imag, UI, dt,
                                   length - PULSE_BIT, PULSE_BIT)

    return {code: lone(code, PULSE_UI) for code in PULSE_CODES}, lone(LONG_CODE, LONG_UI)


def noise_bands(transfers: dict[int, Transfer]) -> tuple[dict[int, float], dict[int, float]]:
    """Each code's noise band, to where the gain from the pads falls 3 dB under its peak, and the
    summer's rms noise for 1 mV rms of white input noise over that band."""
    bands = {code: measure.band_edge(found.frequency, found.gain) for code, found in transfers.items()}
    summer = {code: 1e-3 * measure.noise_gain(found.frequency, found.gain, bands[code])
              for code, found in transfers.items()}
    return bands, summer


def front_input_noise(run: Setup, code: int, band: float) -> float:
    """The front end's own noise at the summer, referred to white noise over band at the pads (V rms).

    The pads are driven from a noiseless 50 ohm a side. This deck takes the level shifters' guess
    alone: with the input balanced its gmin stepping is short at every corner, while the front
    end's operating point as a guess made it three to four times as costly at ss.
    """
    drive = ["Vcm mid 0 {:.3f}".format(SENDER_CM), "Vdrive drivep mid dc 0 ac 0.5",
             "Emirror driven mid mid drivep 1", "Rdrivep drivep rxp 50 noisy=0", "Rdriven driven rxn 50 noisy=0",
             "Cpad_p rxp 0 200f", "Cpad_n rxn 0 200f"]
    top = 1.02 * band
    sweep = f"lin {NOISE_POINTS} {top / NOISE_POINTS:.6e} {top:.6e}"
    control = ["set wr_singlescale", "set wr_vecnames", f"ac {sweep}",
               "let gain = mag((v(xrx.sum_e_p) - v(xrx.sum_e_n)) / (v(rxp) - v(rxn)))",
               f"wrdata noise_gain_{code}.txt gain",
               f"noise v(xrx.sum_e_p, xrx.sum_e_n) vdrive {sweep}", "setplot noise1",
               f"wrdata noise_{code}.txt onoise_spectrum"]
    simulate_cml(run, f"noise_{code}", front_deck(run, "noise", code, []) + drive, control)
    return referred_noise(run.folder, code, band)


def referred_noise(folder: Path, code: int, band: float) -> float:
    """Input noise (V rms) over band from a noise deck's gain and output noise files."""
    gain = measure.read_wrdata(folder / f"noise_gain_{code}.txt", ["gain"], scale="frequency")
    own = measure.read_wrdata(folder / f"noise_{code}.txt", ["onoise_spectrum"], scale="frequency")
    if gain["frequency"].shape != own["frequency"].shape or not np.allclose(gain["frequency"], own["frequency"]):
        raise LaneError("noise: the AC and noise sweeps do not share their frequencies")
    return measure.input_noise(own["frequency"], own["onoise_spectrum"], gain["gain"], band)


THRESHOLD_UNIT = "6.25u"

# One DC sweep takes each DAC from its reference code to 63 and back in turn: the tap from 0 over
# 0 to 2, the trim from 32 over 2 to 4 and the threshold from 32 over 4 to 5, the code bits
# moving together as analog levels between.
STEP_LEGS = (("tap", 1.0, 6), ("trime", 3.0, 5), ("thr", 5.0, 5))
STEP_POINTS = {"zero": 0.0, "tap": 1.0, "trim": 3.0, "threshold": 5.0}
STEP_SIZE = 0.05


def step_drivers() -> list[str]:
    lines = ["Vsweep sweep 0 0"]
    for prefix, top, moving in STEP_LEGS:
        for bit in range(6):
            if bit < moving:
                lines.append(f"B{prefix}{bit} {prefix}{bit} 0 V = {{vdd}} * max(0, 1 - abs(v(sweep) - {top}))")
            else:
                lines.append(f"V{prefix}{bit} {prefix}{bit} 0 {{vdd}}")
    return lines


# Power-up run
#
# An operating point starts Newton with every junction at its critical voltage whatever the
# guess, and from there the npn13G2 temperatures have run to NaN. A transient from zero with
# "uic" never takes that iteration. Every source ramps up from zero over POWER_UP_RISE, and steps
# of up to 2 ns then settle the bias, thermal and common-mode loops before anything is measured.
POWER_UP_RISE = 2e-9
POWER_UP_STEP = 2e-9
STEPS_SETTLE = 600e-9
STEPS_RAMP = 20e-9
# The threshold's step moves the summer's common mode, which settles with a time constant of
# 47 to 93 ns (ff to ss). A hold of 150 ns left up to 216 uV of it, enough to move the trained
# codes at tt, so each code is held for six of the slowest.
STEPS_HOLD = 600e-9
# The sweep visits the reference codes again at 2 and 4, so the drift of the summer between
# the first and last visit shows how well the deck had settled.
STEPS_PATH = (1.0, 2.0, 3.0, 4.0, 5.0)
STEPS_DRIFT = 0.05
STEPS_SETTLED = 0.02


def powered_up(lines: list[str], rise: float = POWER_UP_RISE) -> list[str]:
    return spice.powered_up(lines, rise)


def steps_schedule() -> list[tuple[float, float]]:
    """(time, sweep value) at the end of each hold of the power-up code-step run."""
    found = [(STEPS_SETTLE, 0.0)]
    for value in STEPS_PATH:
        found.append((found[-1][0] + STEPS_RAMP + STEPS_HOLD, value))
    return found


def steps_pwl() -> str:
    points = [(0.0, 0.0), (STEPS_SETTLE, 0.0)]
    for (start, _), (end, value) in zip(steps_schedule(), steps_schedule()[1:]):
        points += [(start + STEPS_RAMP, value), (end, value)]
    return " ".join(f"{time * 1e9:.1f}n {value:g}" for time, value in points)


def code_steps_powered(run: Setup) -> measure.Steps:
    """The code steps as one transient from power-up, the sweep held at each code."""
    body = [line for line in steps_deck(run, [], True) if not re.match(r"V(tap|trime|thr)\d ", line)]
    body = powered_up(body + step_drivers()[1:]) + [f"Vsweep sweep 0 pwl({steps_pwl()})"]
    # Gear integration, because with the trapezoidal rule an idle tap-dummy HBT's temperature
    # went to NaN at ss (7 ns, just after the ramp) and at ff (in the threshold's ramp).
    body.append(".option rshunt=1e9 method=gear")
    stop = steps_schedule()[-1][0] + 10e-9
    control = ["set wr_singlescale", "set wr_vecnames",
               f"tran 10p {stop:.4e} 0 {POWER_UP_STEP:.1e} uic",
               "let summer = v(xrx.sum_e_p) - v(xrx.sum_e_n)", "wrdata steps_powered.txt v(sweep) summer"]
    control.append("let last = length(time) - 1")
    control += [f"print v(xrx.{stage}.on{bit})[last] v(xrx.{stage}.off{bit})[last]"
                for stage in ("xctle1", "xctle2") for bit in range(4)]
    (run.folder / "steps_powered.txt").unlink(missing_ok=True)
    log, _ = simulate(run, "steps_powered", "\n".join(body + [".control"] + control + [".endc", ".end"]) + "\n")
    level_shifters_at(log, 0, run.vcc)
    return steps_from_run(measure.read_wrdata(run.folder / "steps_powered.txt", ["v(sweep)", "summer"]))


def level_shifters_at(log: str, code: int, vcc: float) -> None:
    """Fail unless every CTLE code level shifter printed in log holds its bit of code."""
    found = {name: float(value) for name, value in re.findall(r"^v\(xrx\.(xctle[12]\.o\w+)\)\[?\w*\]? = (\S+)$", log, re.MULTILINE)}
    for stage in ("xctle1", "xctle2"):
        for bit in range(4):
            on, off = found.get(f"{stage}.on{bit}"), found.get(f"{stage}.off{bit}")
            if on is None or off is None:
                raise LaneError(f"code steps: no level of {stage} bit {bit} in the log")
            if not (np.isfinite(on) and np.isfinite(off)) or ((code >> bit) & 1) != (on > off) or abs(on - off) < vcc / 2:
                raise LaneError(f"code steps: {stage} bit {bit} powered up at on {on:.3f} V, off {off:.3f} V")


def steps_from_run(data: dict) -> measure.Steps:
    """DAC steps from the summer at the end of each hold of the power-up run."""
    t = data["time"]
    found = {}
    moved = {}
    for end, value in steps_schedule():
        index = np.searchsorted(t, end, side="right") - 1
        if index < 0 or t[-1] < end:
            raise LaneError(f"code steps: the run stopped before {end * 1e9:.0f} ns")
        if abs(data["v(sweep)"][index] - value) > 1e-6:
            raise LaneError(f"code steps: the sweep is at {data['v(sweep)'][index]:.4f}, not {value}, at {end * 1e9:.0f} ns")
        found[value] = float(data["summer"][index])
        moved[value] = abs(found[value] - float(np.interp(end - STEPS_HOLD / 4, t, data["summer"])))
    zeros = [found[value] for value in (0.0, 2.0, 4.0)]
    steps = steps_from_sweep({"v-sweep": np.array(list(found)), "summer": np.array(list(found.values()))})
    smallest = min(abs(steps.tap_lsb), abs(steps.trim_lsb), abs(steps.threshold_lsb))
    drift = max(zeros) - min(zeros)
    print(f"code steps from the power-up run: reference level drifted {drift * 1e6:.1f} uV over the run")
    if drift > STEPS_DRIFT * smallest:
        raise LaneError(f"code steps: the reference level drifted {drift * 1e6:.1f} uV, over "
                        f"{STEPS_DRIFT:.0%} of the smallest LSB")

    # Over the last quarter of each hold
    value = max(moved, key=moved.get)
    if moved[value] > STEPS_SETTLED * smallest:
        raise LaneError(f"code steps: the summer still moved {moved[value] * 1e6:.1f} uV at the end of the "
                        f"hold at {value:g}, over {STEPS_SETTLED:.0%} of the smallest LSB")
    return steps


def code_steps(run: Setup, guess: list[str]) -> measure.Steps:
    """Summer output step (V differential) per code of the tap, the trim and the monitor threshold.

    The tap is stepped from code 0 to 63 and the offset-binary DACs from 32 to 63. The threshold
    DAC is the monitor half's, placed here on the even summer, which is the same cell. The steps
    come from one transient from power-up (code_steps_powered), which takes well under a
    minute where the DC sweep below took 1 to 4 minutes.

    Where that run fails, the codes move in one DC sweep, so only its first point costs a whole
    operating point. Separate operating points at each code took about 2 minutes at tt, each one
    stepping gmin and the sources anew.

    With the clock held, gmin and source stepping from the front end's own operating point find
    the first point at tt and ff but failed at ss_cold after about 7 minutes, where plain Newton
    behind the clock buffer's balanced output finds it (it took 28 minutes to fail at ff with
    every strategy). The two decks are tried in that order.

    Where a deck finds the sweep's first point and then loses the sweep (at ff with the CTLE
    loads of the model-row fault, where a step of 0.05 sent an HBT's temperature to NaN), the
    four codes get operating points of their own in that deck, each solved anew
    (code_steps_apart).
    """
    try:
        return code_steps_powered(run)
    except (LaneError, measure.MeasureError) as failure:
        print(f"code steps: no steps from the power-up run ({failure}), so the sweeps follow")
    failures = []
    for held in (True, False):
        body = steps_deck(run, guess, held)
        body = [line for line in body if not re.match(r"V(tap|trime|thr)\d ", line)]
        body += step_drivers()

        # A sweep point that Newton misses in 50 iterations falls back on gmin stepping, which
        # took the sweep at ff from 52 to 171 s.
        body.append(".option itl2=200")
        name = "steps_held" if held else "steps"
        # The threshold's thermometer MSBs switch half way through a ramp, where Newton lost the
        # sweep at tt, so its top code gets a sweep of its own from a fresh operating point.
        threshold = STEP_POINTS["threshold"]
        control = ["set wr_singlescale", "set wr_vecnames", f"dc vsweep 0 {STEP_POINTS['trim'] + 1} {STEP_SIZE}",
                   "let summer = v(xrx.sum_e_p) - v(xrx.sum_e_n)", f"wrdata {name}.txt summer",
                   f"dc vsweep {threshold} {threshold + STEP_SIZE} {STEP_SIZE}",
                   "let summer = v(xrx.sum_e_p) - v(xrx.sum_e_n)", f"wrdata {name}_threshold.txt summer"]
        for part in ("", "_threshold"):
            (run.folder / f"{name}{part}.txt").unlink(missing_ok=True)
        try:
            simulate_cml(run, name, body, control, (STEPPING,) if held else (NEWTON,))
        except LaneError as failure:
            failures.append(str(failure))

            # Once the sweep's first point is found, the deck's operating point holds and only
            # the sweep went astray, so the codes apart come next rather than the other deck.
            if sweep_started(run.folder / f"{name}.txt"):
                print(f"code steps from four operating points apart, the sweep having lost its way: {failure}")
                return code_steps_apart(run, guess, held)
            continue
        parts = [measure.read_wrdata(run.folder / f"{name}{part}.txt", ["summer"], scale="v-sweep")
                 for part in ("", "_threshold")]
        return steps_from_sweep({key: np.concatenate([part[key] for part in parts]) for key in ("v-sweep", "summer")})
    raise LaneError(f"code steps: no operating point with the clock balanced or held: {failures[-1]}")


def sweep_started(path: Path) -> bool:
    """Whether a sweep's data file holds at least one point."""
    try:
        return len(measure.read_wrdata(path, ["summer"], scale="v-sweep")["summer"]) > 0
    except (OSError, ValueError):
        return False


def steps_deck(run: Setup, guess: list[str], held: bool) -> list[str]:
    """The code-step deck with every DAC at its reference code: the tap at 0, the trim and the threshold at 32."""
    cml_file, _, _ = split_receiver(run, drop=HELD_DROPS if held else PULSE_DROPS)
    body = [f"* code steps at {run.corner}"] + includes(run, cml_file) + supplies()
    body += ["Vpad_p rxp 0 {:.3f}".format(SENDER_CM), "Vpad_n rxn 0 {:.3f}".format(SENDER_CM)]
    body += held_clock() if held else ["Vck_p ckp 0 1.1", "Vck_n ckn 0 0.8"]

    # The odd master's outputs are held at the master's own levels to switch the even tap
    # pair fully, because behind a balanced clock it splits the tap current equally.
    body += ["Vforce_p xrx.fbo_p 0 {vcc - 0.05}", "Vforce_n xrx.fbo_n 0 {vcc - 0.35}"]
    body += [line for line in receiver_instance(0, 0) if not line.startswith("Xcap_")]
    body += code_sources("thr", TRIM_ZERO, 6)
    body.append(f"Xthreshold {code_nodes('thr', 6)} xrx.sum_e_p xrx.sum_e_n vdd 0 xrx.vbias steer_dac "
                f"iunit={THRESHOLD_UNIT}")
    return body + (guess + [ctle_guess(run, 0)] if held else [bias_guess(run)])


def code_steps_apart(run: Setup, guess: list[str], held: bool) -> measure.Steps:
    """The code steps from four operating points, each solved anew: every DAC at its reference
    code, then the tap, the trim and the threshold each at 63 in turn.

    This costs about four times the sweep's first point, and is taken only where the sweep was
    lost after that point, in the same deck.
    """
    summer = "let summer = v(xrx.sum_e_p) - v(xrx.sum_e_n)"
    control = ["op", summer, 'echo "step zero $&summer"']
    for prefix, name, reference in (("vtap", "tap", 0), ("vtrime", "trim", TRIM_ZERO), ("vthr", "threshold", TRIM_ZERO)):
        control += [f"alter {prefix}{bit} dc = {run.vdd}" for bit in range(6)]
        control += ["op", summer, f'echo "step {name} $&summer"']
        control += [f"alter {prefix}{bit} dc = {run.vdd * ((reference >> bit) & 1)}" for bit in range(6)]
    name = "steps_apart_held" if held else "steps_apart"
    log, _ = simulate_cml(run, name, steps_deck(run, guess, held), control, (STEPPING,) if held else (NEWTON,))
    return steps_from_log(log)


def steps_from_log(log: str) -> measure.Steps:
    """DAC steps from the summer levels that code_steps_apart's deck echoes."""
    values = dict(re.findall(r"^step (\w+) (\S+)$", log, re.MULTILINE))
    if set(values) != set(STEP_POINTS):
        raise LaneError(f"code steps: results missing from the log ({sorted(values)})")
    try:
        return measure.code_steps(**{name: float(value) for name, value in values.items()})
    except ValueError as failure:
        raise LaneError(f"code steps: {failure}") from None


def steps_from_sweep(data: dict) -> measure.Steps:
    """DAC steps from the summer over the code-step sweep."""
    sweep = data["v-sweep"]
    found = {}
    for name, point in STEP_POINTS.items():
        index = np.flatnonzero(np.abs(sweep - point) < 1e-6)
        if index.size != 1:
            raise LaneError(f"code steps: the sweep holds {index.size} points at {point}")
        found[name] = float(data["summer"][index[0]])
    try:
        return measure.code_steps(**found)
    except ValueError as failure:
        raise LaneError(f"code steps: {failure}") from None


def clock_delay(run: Setup) -> float:
    """Delay from the bench clock's rising zero crossing to the even clock pins' (s)."""
    cml_file, _, _ = split_receiver(run, drop=PULSE_DROPS)
    body = [f"* clock delay at {run.corner}"] + includes(run, cml_file) + supplies()
    body += ["Vpad_p rxp 0 0.95", "Vpad_n rxn 0 0.95"] + clock_source(0.0)
    body += [line for line in receiver_instance(0, 0, tap_enable=0) if not line.startswith("Xcap_")]
    body.append(bias_guess(run))
    probes = "v(xrx.clk_e_p) v(xrx.clk_e_n) v(ckp) v(ckn)"
    control = ["set wr_singlescale", "set wr_vecnames", f"save {probes}", f"tran {STEP:.1e} {24 * UI:.4e}",
               f"wrdata clock.txt {probes}"]
    simulate_cml(run, "clock", body, control)
    wave = measure.read_wrdata(run.folder / "clock.txt", probes.split())
    pins = rising(wave["time"], wave["v(xrx.clk_e_p)"] - wave["v(xrx.clk_e_n)"])
    source = rising(wave["time"], wave["v(ckp)"] - wave["v(ckn)"])
    pins = pins[pins > 8 * UI]
    if pins.size < 3 or source.size < 3:
        raise LaneError("clock delay: too few clock edges")
    return float(np.median([pin - source[source <= pin][-1] for pin in pins]))


# The latch's sensitivity and sampling window, from the architecture's budgets (5 mV, and 0.08 UI of
# the horizontal budget), because the dfe bench gives neither figure on the final summer yet.
SENSITIVITY = 5e-3
WINDOW_UI = 0.08


def measure_blocks(run: Setup) -> model.PulseSet:
    """This corner's pulse set for the model."""
    guess = front_guess(run)
    steps = code_steps(run, guess)
    transfers = {code: summer_transfer(run, code) for code in PULSE_CODES}
    short, long = pulse_responses(transfers)
    bands, summer_noise = noise_bands(transfers)
    pulses = model.PulseSet(
        generator=f"benches/lane.py, pulse step of the model bench at {run.corner}", corner=run.corner,
        ui_s=UI, dt_s=UI / SAMPLES_PER_UI, codes=short, long_code=LONG_CODE, long=long,
        offsets_v=model.slicer_offsets(),
        tap_lsb_v=steps.tap_lsb, trim_lsb_v=steps.trim_lsb, threshold_lsb_v=steps.threshold_lsb,
        summer_noise_v=summer_noise, noise_band_hz=bands, sensitivity_v=SENSITIVITY, window_ui=WINDOW_UI)
    pulses.save(run.folder / "pulses.json")
    return pulses


@dataclass
class Training:
    codes: model.Codes
    phase: float
    source: str
    logic_codes: model.Codes
    trained_phase: float


PHASE_TOLERANCE = 1e-12


def train(run: Setup, pulses: model.PulseSet) -> Training:
    """Codes from the logic, trained in Icarus on this corner's model, and the phase the lane samples at.

    The first training runs at the phase of the peak-distortion search over every code. The lane
    samples at the centre of the 1e-12 opening at the trained codes, and the logic trains once
    more there if that centre lies more than PHASE_TOLERANCE away.
    """
    sys.path.insert(0, str(ROOT / "tb"))
    import train as logic  # noqa: E402
    from summary import SummaryError  # noqa: E402

    phase = model.best_setting(pulses).phase_s
    for attempt in range(2):
        try:
            found = logic.train(run.folder / "pulses.json", run.folder / "training", phase)
        except (SummaryError, OSError, ValueError, KeyError) as failure:
            raise LaneError(f"training: {failure}") from None
        trims = found["trims"]
        codes = model.Codes(ctle=found["ctle"], tap=found["tap"], trim_even=trims[0], trim_odd=trims[1],
                            trim_monitor=trims[2], threshold=found["threshold"])
        centre = model.sampling_phase(pulses, codes.ctle, codes.tap)
        print(f"training at {phase * 1e12:.2f} ps: {found['words']} words, status {found['cal_status']}, "
              f"{found['prbs_errors']} PRBS errors in {found['prbs_words']} words after freezing, "
              f"CTLE code {codes.ctle}, tap code {codes.tap}, opening centred at {centre * 1e12:.2f} ps")
        if abs(centre - phase) <= PHASE_TOLERANCE or attempt == 1:
            break
        phase = centre
    return Training(model.trims_for_transistors(pulses, codes), centre,
                    "the logic, trained in Icarus on this corner's model", codes, phase)


def rising(t: np.ndarray, v: np.ndarray) -> np.ndarray:
    edges = decode.crossings(t, v, 0.0)
    slope = np.interp(edges + 1e-13, t, v) - np.interp(edges - 1e-13, t, v)
    return edges[slope > 0]


# The whole lane

# Clock pins of the trees' first-stage flops that sample on the falling edge of clk1g, behind
# each first stage's own inverter
FLOP_CLOCKS = ["xrx.xtree0.xs1.clkn"] + [f"xrx.xfirst{line}.clkn" for line in range(1, 8)]


def lane(run: Setup, training: Training, clock_delay: float,
         hbts: list[netlist.Transistor]) -> tuple[dict, list[str], float]:
    codes = training.codes
    start = 2 * UI
    bits = prbs.prbs7(LANE_UI)
    stop = start + LANE_UI * UI
    crossing = (start + training.phase - clock_delay) % (2 * UI)
    devices = supplies() + channel(bits, start, "lane") + clock_source(crossing)
    devices += receiver_instance(codes.tap, codes.ctle, trims=(codes.trim_even, codes.trim_odd))
    body = [f"* lane at {run.corner}"] + includes(run) + devices + operating_point(run, devices, codes)
    probes = ["v(xrx.sum_e_p)", "v(xrx.sum_e_n)", "v(xrx.sum_o_p)", "v(xrx.sum_o_n)",
              "v(xrx.clk_e_p)", "v(xrx.clk_e_n)", "v(xrx.clk1g)", "v(clk250m)",
              "i(vvcc)", "i(vvdd)", "i(vtree)", "i(vfirst)"]
    probes += [f"v(xrx.line{line})" for line in range(8)]
    probes += [f"v({pin})" for pin in FLOP_CLOCKS]
    probes += [f"v(xrx.{clock}_{leg})" for clock in ("c4i", "c4q", "c2i", "c2q", "oute", "outo") for leg in "pn"]
    probes += [f"v(xrx.xdemux_{half}.{branch}{leg})" for half in "eo" for branch in "ab" for leg in "pn"]
    probes += [f"v(d{bit})" for bit in range(8)]
    probes += [f"v(f{line}{half})" for line in range(1, 8) for half in "ab"]
    nodes = sorted({node for q in hbts for node in (q.collector, q.emitter) if node != "0"})
    currents = [measure.current_probe(q.path) for q in hbts]
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               "save " + " ".join(probes + [f"v({node})" for node in nodes] + currents),
               f"tran {STEP:.1e} {stop + 1e-9:.4e}", "wrdata lane.txt " + " ".join(probes)]
    for q in hbts:
        control += measure.vce_control(q.path, q.collector, q.emitter, SETTLE)
    control += ["rusage all", ".endc", ".end"]

    # KLU takes about a quarter off the lane's transient. Newton converges from the guess in
    # 20 to 30 iterations at tt, ss_cold and ff. At ss it fails, at about 1 s an iteration, so it
    # is given 50 rather than 100. Gmin stepping then spent some 1,300 iterations of 0.3 s before
    # it failed too, while source stepping from the guess finds the operating point in under
    # 1,000 of 0.03 s, so the deck skips gmin stepping. Source stepping without Newton first
    # failed at ss_cold and ff. KLU can miss an HBT operating point, so a failed run is repeated
    # with ngspice's own solver and its whole sequence of steppings.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        log, _ = simulate(run, "lane", "\n".join(body + [LANE_OPTIONS] + control) + "\n")
    except LaneError as failure:
        print(f"lane with KLU failed, run again without: {failure}", file=sys.stderr)
        log, _ = simulate(run, "lane", "\n".join(body + control) + "\n")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    data = measure.read_wrdata(run.folder / "lane.txt", probes)
    return data, log.splitlines(), cpu


BENCHES = ("model", "lane")


def main(argv: list[str]) -> int:
    global _FOLDER
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise LaneError(f"usage: lane.py {' | '.join(BENCHES)}")
    run = setup()
    _FOLDER = run.folder
    run.library = cell_library(run)

    # Model bench
    pulses = measure_blocks(run)
    training = train(run, pulses)
    codes = training.codes
    model.save_setting(run.folder / "setting.json", run.corner, codes.ctle, codes.tap, training.phase)
    budget = model.budget(pulses, codes.ctle, codes.tap, training.phase)
    margin = budget.margin
    band = pulses.noise_band_hz[codes.ctle]
    input_noise = front_input_noise(run, codes.ctle, band)
    print(f"codes from {training.source}")
    print(f"{margin.describe()}")
    print(f"slicer offsets on the model (even, odd, monitor): "
          f"{', '.join(f'{1e3 * value:.2f}' for value in pulses.offsets_v)} mV")
    print(f"tap_lsb_mv = {pulses.tap_lsb_v * 1e3:.3f}")
    print(f"trim_lsb_mv = {pulses.trim_lsb_v * 1e3:.3f}")
    print(f"threshold_lsb_mv = {pulses.threshold_lsb_v * 1e3:.3f}")
    print(f"sensitivity_mv = {pulses.sensitivity_v * 1e3:.2f} (budget)")
    print(f"window_ui = {pulses.window_ui:.4f} (budget)")
    print(f"summer_noise_mv = {pulses.noise_sigma(codes.ctle) * 1e3:.3f}")
    print(f"pulse_h0_mv = {budget.main_v * 1e3:.2f}")
    print(f"pulse_h1_mv = {model.peak_distortion(pulses, codes.ctle, codes.tap, training.phase).h1_v * 1e3:.2f}")
    print(f"trained_phase_ps = {training.trained_phase * 1e12:.2f}")
    print(f"sample_phase_ps = {training.phase * 1e12:.2f}")
    print(f"ctle_code = {codes.ctle}")
    print(f"tap_code = {codes.tap}")
    print(f"model_trim_even = {training.logic_codes.trim_even}")
    print(f"model_trim_odd = {training.logic_codes.trim_odd}")
    print(f"trim_even = {codes.trim_even}")
    print(f"trim_odd = {codes.trim_odd}")
    print(f"noise_band_ghz = {band / 1e9:.2f}")
    print(f"input_noise_uv = {input_noise * 1e6:.1f}")
    print(f"worst_eye_mv = {budget.setting.eye_v * 1e3:.2f}")
    print(f"vertical_spare_mv = {budget.spare_v * 1e3:.2f}")
    print(f"timing_margin_ui = {margin.margin_ui:.4f}")
    if argv[0] == "model":
        return 0
    print(f"lane codes from {training.source}")

    # The whole lane on transistors
    top = receiver_instance(0, 0)
    subcircuits = netlist.read_subcircuits([run.library, ROOT / LEVELS_ABOVE[-1]])
    hbts = netlist.transistors(top, subcircuits)
    if not hbts and not os.environ.get("STIRNA_STANDINS"):
        raise LaneError("no npn13G2 found in the receiver")
    delay = clock_delay(run)
    print(f"clock_delay_ps = {delay * 1e12:.2f}")
    data, log, cpu = lane(run, training, delay, hbts)
    early, late = clock_duty(data)
    print(f"clock_duty_error_start_ps = {early * 1e12:.2f}")
    print(f"clock_duty_error_end_ps = {late * 1e12:.2f}")
    report(run, pulses, training, data, log, cpu, hbts)
    return 0


def clock_duty(data: dict) -> tuple[float, float]:
    """Duty-cycle error (s) of the even clock pins over the first ns the lane counts and over its last ns."""
    t = data["time"]
    clock = data["v(xrx.clk_e_p)"] - data["v(xrx.clk_e_n)"]
    return (measure.duty_error(t, clock, SETTLE, SETTLE + 1e-9),
            measure.duty_error(t, clock, t[-1] - 1e-9, t[-1]))


LINE_PERIOD = 8 * UI
PATTERN = prbs.prbs7(127)


def summer_eye(data: dict, half: str, parity: int, start: float, delay: float, vdd: float) -> measure.Eye:
    t = data["time"]
    summer = data[f"v(xrx.sum_{half}_p)"] - data[f"v(xrx.sum_{half}_n)"]
    bits = prbs.prbs7(LANE_UI)
    index = np.arange(LANE_UI)
    centres = start + index * UI + delay
    keep = (index % 2 == parity) & (centres - UI > SETTLE) & (centres + UI < t[-1])
    return measure.eye(t, summer, centres[keep], bits[keep], UI)


# A tree output carries line bits from before its own edge: a word of the complete tree holds
# eight line bits and leaves the tree up to eight line bits after the last of them, and a first
# stage's pair holds two and leaves up to two after. Outputs are compared from SETTLE plus that
# span, so no output is charged with a bit that was on its line during start-up.
TREE_LAG = 16 * LINE_PERIOD
FIRST_LAG = 4 * LINE_PERIOD


def read_lines(data: dict, names: list[str], period: float, level: float,
               settle: float = SETTLE) -> list[np.ndarray]:
    """Bits of lines that change together, read at the centre of their common bit after settle."""
    t = data["time"]
    edges = np.concatenate([decode.crossings(t, data[name], level) for name in names])
    edges = edges[edges > settle]
    phase = decode.centre_phase(edges, period)
    return [decode.sample_bits(t, data[name], level, period, settle, t[-1] - period / 4, phase)[1]
            for name in names]


def best_alignment(received: list[np.ndarray], expected) -> tuple[int, int, int]:
    """Shift (of 127) with the fewest errors over a group of outputs; returns shift, errors, bits."""
    best = None
    for shift in range(127):
        errors = sum(measure.count_errors(bits, expected(line, shift, len(bits)))
                     for line, bits in enumerate(received))
        if best is None or errors < best[1]:
            best = (shift, errors)
    return best[0], best[1], sum(len(bits) for bits in received)


def compare(data: dict, vdd: float) -> tuple[int, int, list[str]]:
    """Errors on the eight 2 Gb/s lines and every simulated tree output, against the bits sent in
    the capture stage's word order with one alignment for all eight lines."""
    level = vdd / 2
    names = [f"v(xrx.line{line})" for line in range(8)]
    received = read_lines(data, names, LINE_PERIOD, level)
    shift, errors, bits = best_alignment(
        received, lambda line, s, n: decode.line_expected(PATTERN, n, model.lane_offset(line), 8, s))
    lines = [f"lines: {errors} errors in {bits} bits, line L carrying bit 8m + position(L) + {shift} of the PRBS-7"]

    def line_bits(line: int, count: int, offset: int, step: int, tree_shift: int) -> np.ndarray:
        index = (step * np.arange(count) + offset + tree_shift) % 127
        return decode.line_expected(PATTERN, 127, model.lane_offset(line), 8, shift)[index]

    # The seven first stages share clk1g, so their pairs take one alignment too. The complete
    # tree's words start wherever the 250 MHz divider started, so its own alignment is searched.
    tree = read_lines(data, [f"v(d{bit})" for bit in range(8)], 8 * LINE_PERIOD, level, SETTLE + TREE_LAG)
    _, tree_errors, tree_bits = best_alignment(tree, lambda i, s, n: line_bits(0, n, i, 8, s))
    lines.append(f"tree of line 0: {tree_errors} errors in {tree_bits} bits over q0..q7")
    outputs = [f"v(f{line}{half})" for line in range(1, 8) for half in "ab"]
    first = read_lines(data, outputs, 2 * LINE_PERIOD, level, SETTLE + FIRST_LAG)
    _, wrong, count = best_alignment(first, lambda i, s, n: line_bits(1 + i // 2, n, i % 2, 2, s))
    lines.append(f"first stages of lines 1 to 7: {wrong} errors in {count} bits")
    tree_errors += wrong
    tree_bits += count
    lines.append(f"tree outputs: {tree_errors} errors in {tree_bits} bits (complete tree and seven first stages)")
    return errors + tree_errors, bits, lines + [f"tree_bits = {tree_bits}"]


def margins(data: dict, vdd: float) -> dict[str, tuple[float, float]]:
    """Setup- and hold-side sampling margins (s) of the 4 GHz first and 2 GHz second demultiplexer
    stages and of the trees' first stage."""
    t = data["time"]

    def edges(wave, level=0.0):
        found = decode.crossings(t, wave, level)
        return found[found > SETTLE]

    def differential(node):
        return data[f"v(xrx.{node}p)"] - data[f"v(xrx.{node}n)"]

    found = {}
    for half, clock in (("even", "c4q_"), ("odd", "c4i_")):
        found[f"{half} first stage"] = measure.sampling_margin(edges(differential(clock)),
                                                               edges(differential(f"out{half[0]}_")))
    for half, clock in (("even", "c2i_"), ("odd", "c2i_")):
        inputs = np.concatenate([edges(differential(f"xdemux_{half[0]}.{branch}")) for branch in "ab"])
        found[f"{half} second stage"] = measure.sampling_margin(edges(differential(clock)), inputs)
    lines = np.concatenate([edges(data[f"v(xrx.line{line})"], vdd / 2) for line in range(8)])
    found["trees"] = measure.sampling_margin(edges(data["v(xrx.clk1g)"], vdd / 2), lines)
    return found


def edge_rates(data: dict, vdd: float) -> dict[str, float]:
    """Median 20-80% times (s) of the lines' rising and falling edges and of each flop clock's
    rising edges, after SETTLE."""
    t = data["time"]

    def median(names: list[str], rising: bool) -> float:
        return float(np.median([flop_timing.transition_time(t, data[name], 0.0, vdd, rising, SETTLE)
                                for name in names]))

    lines = [f"v(xrx.line{line})" for line in range(8)]
    return {"rise": median(lines, True), "fall": median(lines, False),
            "clk1g": median(["v(xrx.clk1g)"], True), "clkn": median([f"v({pin})" for pin in FLOP_CLOCKS], True)}


def tree_slack(run: Setup, data: dict) -> flop_timing.Slack:
    """Smallest setup or hold slack of the trees' first-stage flops, each against the flop's own
    setup and hold at this corner and the lane's edge rates."""
    t = data["time"]
    rates = edge_rates(data, run.vdd)
    print(f"lines' edges {1e12 * rates['rise']:.1f} ps rising and {1e12 * rates['fall']:.1f} ps falling, "
          f"clk1g {1e12 * rates['clk1g']:.1f} ps and the inverted flop clocks {1e12 * rates['clkn']:.1f} ps (20-80%)")
    found = []
    for clock, pins in (("clk1g", ["xrx.clk1g"] * 8), ("clkn", FLOP_CLOCKS)):
        timing = flop.flop_timing(run.header, run.folder / f"flop_{clock}", run.vdd, rates[clock],
                                  rates["rise"], rates["fall"])
        pairs = {f"line {line} flop on {pin}": (data[f"v({pin})"], data[f"v(xrx.line{line})"])
                 for line, pin in enumerate(pins)}
        slacks = flop_timing.flop_slacks(t, pairs, run.vdd / 2, timing, SETTLE)
        print(f"flops on {clock}: smallest setup slack "
              f"{1e12 * min(slack.value for slack in slacks if slack.side == 'setup'):.1f} ps, smallest hold slack "
              f"{1e12 * min(slack.value for slack in slacks if slack.side == 'hold'):.1f} ps")
        found += slacks
    return min(found, key=lambda slack: slack.value)


def report(run: Setup, pulses: model.PulseSet, training: Training, data: dict, log: list[str], cpu: float,
           hbts: list[netlist.Transistor]) -> None:
    start = 2 * UI
    t = data["time"]
    even = summer_eye(data, "e", 0, start, training.phase, run.vdd)
    odd = summer_eye(data, "o", 1, start, training.phase, run.vdd)
    bits = prbs.prbs7(LANE_UI)
    modelled = [model.model_eye(pulses, bits, training.codes, training.phase, parity, start, SETTLE)
                for parity in (0, 1)]
    transistors = min(even, odd, key=lambda eye: eye.height)
    worst_model = min(modelled, key=lambda eye: eye.height)
    height_error, _ = model.eye_errors(worst_model, transistors)
    _, width_error = model.eye_errors(min(modelled, key=lambda eye: eye.width_ui),
                                      min(even, odd, key=lambda eye: eye.width_ui))
    errors, bits, lines = compare(data, run.vdd)
    for line in lines:
        print(line)
    sampling = margins(data, run.vdd)
    for name, (setup, hold) in sampling.items():
        print(f"{name}: sampling edge {1e12 * setup:.1f} ps after its data's transitions, {1e12 * hold:.1f} ps before")
    slack = tree_slack(run, data)
    print(f"smallest tree slack {1e12 * slack.value:.1f} ps, {slack.side} side of the {slack.name}")

    window = (SETTLE, float(t[-1]))
    power = {
        "vcc": measure.supply_power(t, data["i(vvcc)"], run.vcc, *window),
        "vdd": measure.supply_power(t, data["i(vvdd)"], run.vdd, *window),
        "trees": 8 * measure.supply_power(t, data["i(vtree)"], run.vdd, *window),
    }
    energy = measure.energy_pj_per_bit(power, BIT_RATE)
    print("energy counts vcc, vdd and eight trees scaled from the complete one "
          "(the seven first stages simulated are left out of it)")

    found = {}
    for line in log:
        words = line.split()
        if len(words) == 5 and words[0] == "vce":
            found[words[1]] = tuple(float(word) for word in words[2:])
    missing = {q.path for q in hbts} - set(found)
    if missing:
        raise LaneError(f"no VCE for {len(missing)} transistors, e.g. {sorted(missing)[0]}")
    if found:
        highest, vce_max, lowest, vce_min = measure.conducting_vce(found)
        idle = sorted(name for name, values in found.items() if values[2] == 0)

    print(f"eye_even_mv = {1e3 * even.height:.2f}")
    print(f"eye_odd_mv = {1e3 * odd.height:.2f}")
    print(f"eye_height_mv = {1e3 * min(even.height, odd.height):.2f}")
    print(f"eye_width_ui = {min(even.width_ui, odd.width_ui):.4f}")
    print(f"model_eye_mv = {1e3 * worst_model.height:.2f}")
    print(f"model_eye_width_ui = {min(eye.width_ui for eye in modelled):.4f}")
    print(f"height_error_pct = {abs(height_error):.2f}")
    print(f"width_error_pct = {abs(width_error):.2f}")
    print(f"bits = {bits}")
    print(f"errors = {errors}")
    print(f"power_vcc_mw = {1e3 * power['vcc']:.2f}")
    print(f"power_vdd_mw = {1e3 * (power['vdd'] + power['trees']):.2f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    if found:
        print(f"highest VCE at {highest}, lowest VCE of a conducting transistor at {lowest}")
        print(f"{len(idle)} transistors never carry over 10 uA after {SETTLE * 1e9:.0f} ns: {' '.join(idle)}")
        print(f"vce_max_v = {vce_max:.4f}")
        print(f"vce_min_v = {vce_min:.4f}")
    print(f"sampling_margin_ps = {1e12 * min(min(pair) for pair in sampling.values()):.1f}")
    print(f"tree_slack_ps = {1e12 * slack.value:.1f}")
    print(f"hbt_count = {len(hbts)}")
    print(f"simulated_ui = {LANE_UI}")
    print(f"cpu_s_per_ui = {cpu / LANE_UI:.3f}")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (LaneError, measure.MeasureError, model.ModelError, decode.DecodeError, netlist.NetlistError,
            sender.SenderError, flop.FlopError) as failure:
        print(f"lane failed: {failure}", file=sys.stderr)
        sys.exit(1)
