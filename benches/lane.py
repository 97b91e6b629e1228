#!/usr/bin/env python3
"""Stirna lane: PRBS-7 from the sender through cable and pads into the whole receiver."""

from __future__ import annotations

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from stirna import decode, measure, netlist, prbs, sender  # noqa: E402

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

# The pulse and tap-step decks converge by plain Newton at every corner. The whole CML part
# reaches its operating point by gmin and source stepping alone at all four corners in about
# 30 s, while plain Newton and the ramp, when they fail, go on to ngspice's own transient
# operating point, which cost 6 minutes at ff and 12 at ss_cold.
CML_STRATEGIES = (NEWTON, RAMP, STEPPING)
LANE_STRATEGIES = (STEPPING, NEWTON, RAMP)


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
    cml_file = run.folder / ("receiver_front.sp" if drop else "receiver_cml.sp")
    cml_file.write_text("\n".join([header] + cml + [".ends"]) + "\n")
    cmos_file = run.folder / "receiver_cmos.sp"
    cmos_file.write_text("\n".join([f".subckt receiver_cmos {' '.join(shared)}"] + cmos + cmos_wires
                                    + [".ends"]) + "\n")
    return cml_file, cmos_file, shared


def operating_point(run: Setup, lines: list[str], codes: "Codes") -> list[str]:
    """Nodesets for the whole lane deck, from the CML part and then the CMOS part."""
    cml_file, cmos_file, shared = split_receiver(run)
    body = [f"* operating point of the CML part at {run.corner}"] + includes(run, cml_file)
    body += [line for line in lines if not line.startswith("Xcap_")]

    # The CTLE code level shifters are latches, and Newton finds their set state only from a guess
    level = {1: f"{run.vcc}", 0: "0"}
    guesses = [f"v(xrx.{stage}.on{bit})={level[(codes.ctle >> bit) & 1]} v(xrx.{stage}.off{bit})={level[1 - ((codes.ctle >> bit) & 1)]}"
               for stage in ("xctle1", "xctle2") for bit in range(4)]
    body.append(".nodeset " + " ".join(guesses))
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
    pairs = [f"v({name})={value:.9e}" for name, value in guess.items()]
    return [".nodeset " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]


def bias_guess(run: Setup) -> str:
    """A .nodeset line for the bias block, from its own operating point.

    At -40 C the bias loop's operating point is lost inside the whole CML part unless Newton
    starts from the bias block's own solution.
    """
    body = [f"* bias alone at {run.corner}", f".include {run.header}", f".include {run.library}",
            "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Xbias vbias vcc vdd 0 bias",
            ".control", "op", "print all > op_bias.txt", ".endc", ".end"]
    simulate(run, "op_bias", "\n".join(body) + "\n")
    found = node_voltages(run.folder / "op_bias.txt")
    pairs = [f"v(xrx.{name})={value:.9e}" for name, value in found.items()
             if name.startswith("xbias.") or name == "vbias"]
    if not pairs:
        raise LaneError("bias operating point: no node of the bias block")
    return ".nodeset " + " ".join(pairs)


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
    return found


def simulate(run: Setup, name: str, text: str) -> tuple[str, float]:
    """Run one deck; returns ngspice's log and the CPU seconds it took."""
    deck = run.folder / f"{name}.sp"
    log = run.folder / f"{name}.log"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run.folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    log.write_text(output)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    failed = [line for line in output.splitlines()
              if re.search(r"\berror\b|singular|timestep too small|aborted", line, re.IGNORECASE)
              and "warning" not in line.lower()]
    if result.returncode != 0 or failed:
        raise LaneError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(failed[:3])}; see {log}")
    return output, cpu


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


def receiver_instance(tap_code: int, ctle_code: int, tap_enable: int = 1, cal: int = 0) -> list[str]:
    lines = code_sources("ctle", ctle_code, 4) + code_sources("tap", tap_code, 6)
    lines += code_sources("trime", TRIM_ZERO, 6) + code_sources("trimo", TRIM_ZERO, 6)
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
    """
    frequency = 1 / (2 * UI)
    phase = (-360 * frequency * crossing) % 360
    return [f"Vckp ckp_src 0 SIN(0.95 0.15 {frequency:.6e} 0 0 {phase:.4f})",
            f"Vckn ckn_src 0 SIN(0.95 -0.15 {frequency:.6e} 0 0 {phase:.4f})",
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

PULSE_BIT = 4
PULSE_CODES = (0, 3, 6, 9, 12, 15)
PULSE_DROPS = ("xdiv", "xdemux")


def pulse_responses(run: Setup) -> dict[int, tuple[np.ndarray, np.ndarray]]:
    """Summer output of the even half for a lone 1, at six CTLE codes, tap off.

    The dividers and demultiplexers are left out of this deck: they load nothing on the way
    from the pads to the summer, and they cost most of the run.
    """
    bits = np.zeros(PULSE_UI, dtype=np.uint8)
    bits[PULSE_BIT] = 1
    stop = PULSE_UI * UI
    cml_file, _, _ = split_receiver(run, drop=PULSE_DROPS)
    body = [f"* pulse responses at {run.corner}"] + includes(run, cml_file) + supplies()
    body += channel(bits, 0.0, "pulse", noise=False) + clock_source(0.0)
    body += [line for line in receiver_instance(0, 0, tap_enable=0) if not line.startswith("Xcap_")]
    body.append(bias_guess(run))
    probes = "v(xrx.sum_e_p) v(xrx.sum_e_n) v(xrx.clk_e_p) v(xrx.clk_e_n) v(ckp) v(ckn)"
    control = ["set wr_singlescale", "set wr_vecnames", f"save {probes}"]
    for code in PULSE_CODES:
        for bit in range(4):
            control.append(f"alter vctle{bit} dc = {run.vdd * ((code >> bit) & 1)}")
        control += [f"tran {STEP:.1e} {stop:.4e}", f"wrdata pulse_{code}.txt {probes}", "destroy all"]
    simulate_cml(run, "pulse", body, control)
    found = {}
    for code in PULSE_CODES:
        data = measure.read_wrdata(run.folder / f"pulse_{code}.txt",
                                   ["v(xrx.sum_e_p)", "v(xrx.sum_e_n)", "v(xrx.clk_e_p)", "v(xrx.clk_e_n)",
                                    "v(ckp)", "v(ckn)"])
        found[code] = data
    return found


@dataclass
class Codes:
    ctle: int
    tap: int
    delay: float
    clock_delay: float
    h0_mv: float
    h1_mv: float
    eye_mv: float
    rule: str


def cursors(t: np.ndarray, h: np.ndarray, at: float, before: int = 2, after: int = 30) -> np.ndarray:
    times = at + UI * np.arange(-before, after + 1)
    times = times[(times >= t[0]) & (times <= t[-1])]
    return np.interp(times, t, h)


def choose_codes(run: Setup, data: dict, tap_lsb_mv: float) -> Codes:
    """One-tap DFE peak distortion on each code's pulse; best code, its phase and tap."""
    launch = PULSE_BIT * UI
    best = None
    for code, wave in data.items():
        t = wave["time"]
        summer = wave["v(xrx.sum_e_p)"] - wave["v(xrx.sum_e_n)"]
        base = np.mean(summer[t < launch])
        h = (summer - base) / 2
        peak = t[np.argmax(h)]
        for at in np.arange(peak - UI / 2, peak + UI / 2, 1e-12):
            c = cursors(t, h, at)
            main, post = c[2], c[3]
            cancelled = np.clip(post, 0.0, 63 * tap_lsb_mv * 1e-3)
            residual = np.sum(np.abs(c[:2])) + abs(post - cancelled) + np.sum(np.abs(c[4:]))
            eye = main - residual
            if best is None or eye > best[0]:
                best = (eye, code, at, main, post)
    eye, code, at, main, post = best
    wave = data[code]
    clock = wave["v(xrx.clk_e_p)"] - wave["v(xrx.clk_e_n)"]
    source = wave["v(ckp)"] - wave["v(ckn)"]
    rise_pin = rising(wave["time"], clock)
    rise_src = rising(wave["time"], source)
    clock_delay = float(np.median([pin - rise_src[rise_src <= pin][-1] for pin in rise_pin[2:]]))
    tap = int(np.clip(round(1e3 * post / tap_lsb_mv), 0, 63)) if post > 0 else 0
    rule = ("CTLE code (of 0, 3, 6, 9, 12, 15) and phase maximise the one-tap DFE peak-distortion eye "
            "h0 - sum|h_k| (k = -2, -1, 2..30) - |h1 - tap| of the even summer's pulse; tap = h1 / tap LSB, 0 to 63")
    return Codes(code, tap, at - launch, clock_delay, 1e3 * main, 1e3 * post, 1e3 * eye, rule)


def rising(t: np.ndarray, v: np.ndarray) -> np.ndarray:
    edges = decode.crossings(t, v, 0.0)
    slope = np.interp(edges + 1e-13, t, v) - np.interp(edges - 1e-13, t, v)
    return edges[slope > 0]


def tap_step(run: Setup) -> float:
    """Summer output step (mV differential) per tap code, from two operating points.

    As in the pulse decks, the dividers and demultiplexers are left out: nothing of the summer's
    DC levels depends on them.
    """
    cml_file, _, _ = split_receiver(run, drop=PULSE_DROPS)
    body = [f"* tap step at {run.corner}"] + includes(run, cml_file) + supplies()
    body += ["Vpad_p rxp 0 0.95", "Vpad_n rxn 0 0.95", "Vck_p ckp 0 1.1", "Vck_n ckn 0 0.8"]

    # The odd master sits balanced at DC behind its AC-coupled clock, so its outputs are held
    # at the master's own levels to switch the even tap pair fully.
    body += ["Vforce_p xrx.fbo_p 0 {vcc - 0.05}", "Vforce_n xrx.fbo_n 0 {vcc - 0.35}"]
    body += [line for line in receiver_instance(0, 0) if not line.startswith("Xcap_")]
    body.append(bias_guess(run))
    control = ["op", "let zero = v(xrx.sum_e_p) - v(xrx.sum_e_n)", 'echo "tapzero $&zero"']
    for bit in range(6):
        control.append(f"alter vtap{bit} dc = {run.vdd}")
    control += ["op", "let full = v(xrx.sum_e_p) - v(xrx.sum_e_n)", 'echo "tapfull $&full"']
    log, _ = simulate_cml(run, "tapstep", body, control)
    values = dict(re.findall(r"^(tapzero|tapfull)\s+(\S+)", log, re.MULTILINE))
    if set(values) != {"tapzero", "tapfull"}:
        raise LaneError("tap step: no result in the log")
    step = (float(values["tapfull"]) - float(values["tapzero"])) / 63
    return abs(step) * 1e3


# The whole lane

def lane(run: Setup, codes: Codes, hbts: list[netlist.Transistor]) -> tuple[dict, list[str], float]:
    start = 2 * UI
    bits = prbs.prbs7(LANE_UI)
    stop = start + LANE_UI * UI
    crossing = (start + codes.delay - codes.clock_delay) % (2 * UI)
    devices = supplies() + channel(bits, start, "lane") + clock_source(crossing)
    devices += receiver_instance(codes.tap, codes.ctle)
    body = [f"* lane at {run.corner}"] + includes(run) + devices + operating_point(run, devices, codes)
    probes = ["v(xrx.sum_e_p)", "v(xrx.sum_e_n)", "v(xrx.sum_o_p)", "v(xrx.sum_o_n)",
              "v(xrx.clk_e_p)", "v(xrx.clk_e_n)", "v(xrx.clk1g)", "v(clk250m)",
              "i(vvcc)", "i(vvdd)", "i(vtree)", "i(vfirst)"]
    probes += [f"v(xrx.line{line})" for line in range(8)]
    probes += [f"v(xrx.{clock}_{leg})" for clock in ("c2i", "c2q") for leg in "pn"]
    probes += [f"v(xrx.xdemux_{half}.{branch}{leg})" for half in "eo" for branch in "ab" for leg in "pn"]
    probes += [f"v(d{bit})" for bit in range(8)]
    probes += [f"v(f{line}{half})" for line in range(1, 8) for half in "ab"]
    nodes = sorted({node for q in hbts for node in (q.collector, q.emitter) if node != "0"})
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               "save " + " ".join(probes + [f"v({node})" for node in nodes]),
               f"tran {STEP:.1e} {stop + 1e-9:.4e}", "wrdata lane.txt " + " ".join(probes)]
    for q in hbts:
        collector = f"v({q.collector})" if q.collector != "0" else "0"
        emitter = f"v({q.emitter})" if q.emitter != "0" else "0"
        control += [f"let vce = {collector} - {emitter}", "let most = vecmax(vce)", "let least = vecmin(vce)",
                    f'echo "vce {q.path} $&most $&least"']
    control += [".endc", ".end"]

    # KLU takes about a quarter off the lane's transient. It can miss an HBT operating point, so
    # the lane is run again with ngspice's own solver if the KLU run fails.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        log, _ = simulate(run, "lane", "\n".join(body + [".option klu"] + control) + "\n")
    except LaneError as failure:
        print(f"lane with KLU failed, run again without: {failure}", file=sys.stderr)
        log, _ = simulate(run, "lane", "\n".join(body + control) + "\n")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    data = measure.read_wrdata(run.folder / "lane.txt", probes)
    return data, log.splitlines(), cpu


def main() -> int:
    global _FOLDER
    run = setup()
    _FOLDER = run.folder
    top = receiver_instance(0, 0)
    run.library = cell_library(run)
    subcircuits = netlist.read_subcircuits([run.library, ROOT / LEVELS_ABOVE[-1]])
    hbts = netlist.transistors(top, subcircuits)
    if not hbts and not os.environ.get("STIRNA_STANDINS"):
        raise LaneError("no npn13G2 found in the receiver")

    lsb = tap_step(run)
    codes = choose_codes(run, pulse_responses(run), lsb)
    print(f"rule: {codes.rule}")
    print(f"ctle_code = {codes.ctle}")
    print(f"tap_code = {codes.tap}")
    print(f"tap_lsb_mv = {lsb:.3f}")
    print(f"pulse_h0_mv = {codes.h0_mv:.2f}")
    print(f"pulse_h1_mv = {codes.h1_mv:.2f}")
    print(f"sample_delay_ps = {codes.delay * 1e12:.2f}")

    data, log, cpu = lane(run, codes, hbts)
    report(run, codes, data, log, cpu, hbts)
    return 0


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
    """Errors on the eight 2 Gb/s lines and every simulated tree output."""
    level = vdd / 2
    lines: list[str] = []
    errors = bits = 0
    shifts = {}
    for half, parity, first in (("even", 0, 0), ("odd", 1, 4)):
        names = [f"v(xrx.line{first + q})" for q in range(4)]
        received = read_lines(data, names, LINE_PERIOD, level)
        shift, wrong, count = best_alignment(
            received, lambda q, s, n, parity=parity: decode.line_expected(PATTERN, n, 2 * q, 8, s))
        shifts[half] = shift
        errors += wrong
        bits += count
        lines.append(f"{half} lines: {wrong} errors in {count} bits, bit 8m + 2q + {shift} of the PRBS-7")

    def line_bits(line: int, count: int, offset: int, step: int, shift: int) -> np.ndarray:
        half, q = ("even", line) if line < 4 else ("odd", line - 4)
        index = (step * np.arange(count) + offset + shift) % 127
        return decode.line_expected(PATTERN, 127, 2 * q, 8, shifts[half])[index]

    tree = read_lines(data, [f"v(d{bit})" for bit in range(8)], 8 * LINE_PERIOD, level, SETTLE + TREE_LAG)
    shift, wrong, count = best_alignment(tree, lambda i, s, n: line_bits(0, n, i, 8, s))
    lines.append(f"tree of line 0: {wrong} errors in {count} bits over q0..q7")
    tree_errors = wrong
    tree_bits = count
    for line in range(1, 8):
        first = read_lines(data, [f"v(f{line}a)", f"v(f{line}b)"], 2 * LINE_PERIOD, level, SETTLE + FIRST_LAG)
        shift, wrong, count = best_alignment(first, lambda i, s, n, line=line: line_bits(line, n, i, 2, s))
        tree_errors += wrong
        tree_bits += count
    lines.append(f"tree outputs: {tree_errors} errors in {tree_bits} bits (complete tree and seven first stages)")
    return errors + tree_errors, bits, lines + [f"tree_bits = {tree_bits}"]


def margins(data: dict, vdd: float) -> dict[str, tuple[float, float]]:
    """Setup- and hold-side sampling margins (s) of the 2 GHz second stages and of the trees' first stage."""
    t = data["time"]

    def edges(wave, level=0.0):
        found = decode.crossings(t, wave, level)
        return found[found > SETTLE]

    def differential(node):
        return data[f"v(xrx.{node}p)"] - data[f"v(xrx.{node}n)"]

    found = {}
    for half, clock in (("even", "c2i_"), ("odd", "c2q_")):
        inputs = np.concatenate([edges(differential(f"xdemux_{half[0]}.{branch}")) for branch in "ab"])
        found[f"{half} second stage"] = measure.sampling_margin(edges(differential(clock)), inputs)
    lines = np.concatenate([edges(data[f"v(xrx.line{line})"], vdd / 2) for line in range(8)])
    found["trees"] = measure.sampling_margin(edges(data["v(xrx.clk1g)"], vdd / 2), lines)
    return found


def report(run: Setup, codes: Codes, data: dict, log: list[str], cpu: float,
           hbts: list[netlist.Transistor]) -> None:
    start = 2 * UI
    t = data["time"]
    even = summer_eye(data, "e", 0, start, codes.delay, run.vdd)
    odd = summer_eye(data, "o", 1, start, codes.delay, run.vdd)
    errors, bits, lines = compare(data, run.vdd)
    for line in lines:
        print(line)
    sampling = margins(data, run.vdd)
    for name, (setup, hold) in sampling.items():
        print(f"{name}: sampling edge {1e12 * setup:.1f} ps after its data's transitions, {1e12 * hold:.1f} ps before")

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
        if len(words) == 4 and words[0] == "vce":
            found[words[1]] = np.array([float(words[2]), float(words[3])])
    missing = {q.path for q in hbts} - set(found)
    if missing:
        raise LaneError(f"no VCE for {len(missing)} transistors, e.g. {sorted(missing)[0]}")
    if found:
        highest, vce_max = measure.worst_vce(found)
        lowest, vce_min = measure.lowest_vce(found)

    print(f"eye_even_mv = {1e3 * even.height:.2f}")
    print(f"eye_odd_mv = {1e3 * odd.height:.2f}")
    print(f"eye_height_mv = {1e3 * min(even.height, odd.height):.2f}")
    print(f"eye_width_ui = {min(even.width_ui, odd.width_ui):.4f}")
    print(f"bits = {bits}")
    print(f"errors = {errors}")
    print(f"power_vcc_mw = {1e3 * power['vcc']:.2f}")
    print(f"power_vdd_mw = {1e3 * (power['vdd'] + power['trees']):.2f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    if found:
        print(f"highest VCE at {highest}, lowest VCE at {lowest}")
        print(f"vce_max_v = {vce_max:.4f}")
        print(f"vce_min_v = {vce_min:.4f}")
    print(f"sampling_margin_ps = {1e12 * min(min(pair) for pair in sampling.values()):.1f}")
    print(f"hbt_count = {len(hbts)}")
    print(f"simulated_ui = {LANE_UI}")
    print(f"cpu_s_per_ui = {cpu / LANE_UI:.3f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, measure.MeasureError, decode.DecodeError, netlist.NetlistError) as failure:
        print(f"lane failed: {failure}", file=sys.stderr)
        sys.exit(1)
