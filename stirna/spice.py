"""An ngspice session in pipe mode, for benches whose searches decide each next run in Python."""

from __future__ import annotations

import math
import os
import re
import resource
import subprocess
from pathlib import Path

DONE = "@@stirna-done@@"
FAILURE = re.compile(r"\berror\b|no such command|singular|timestep too small|aborted|no convergence|doesn't converge|"
                     r"can't find|unknown", re.IGNORECASE)


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed an error; the bench must exit non-zero."""


def bench_environment() -> dict[str, str]:
    """The settings that signoff gives a command bench, checked."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"run under signoff: {', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise SpiceError(f"no file {os.environ[name]}")
    return {name: os.environ[name] for name in names} | {"SIGNOFF_SEED": os.environ.get("SIGNOFF_SEED", "")}


def write_spiceinit(folder: Path) -> None:
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


BATCH_FAILURE = re.compile(r"\berror\b|singular|timestep too small|aborted", re.IGNORECASE)


def run_batch(folder: Path, name: str, text: str) -> tuple[str, float]:
    """Write folder/name.sp, run it with ngspice -b and keep its log; returns the log and the CPU
    seconds it took. A non-zero exit or an error line raises SpiceError."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    before = cpu_seconds()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    cpu = cpu_seconds() - before
    output = result.stdout + result.stderr
    log.write_text(output)
    failed = [line for line in output.splitlines() if BATCH_FAILURE.search(line) and "warning" not in line.lower()]
    if result.returncode != 0 or failed:
        raise SpiceError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(failed[:3])}; see {log}")
    return output, cpu


def cpu_seconds() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Session:
    """ngspice -p on one deck; each call sends commands and returns what they printed.

    ngspice keeps going after most errors in pipe mode, so every answer is scanned for one, and
    a session that has printed an error is not used again.
    """

    def __init__(self, deck: Path, log: Path):
        self.log = log.open("w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=deck.parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.broken = False
        self.call([])

    def call(self, commands: list[str]) -> list[str]:
        if self.broken:
            raise SpiceError("the session has already failed")
        for command in commands:
            self.process.stdin.write(command + "\n")
        self.process.stdin.write(f"echo {DONE}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.broken = True
                raise SpiceError(f"ngspice ended during: {'; '.join(commands)[:200]}; see {self.log.name}")
            self.log.write(line)
            if line.strip() == DONE:
                break
            lines.append(line.rstrip("\n"))
        self.log.flush()
        failed = [line for line in lines if FAILURE.search(line) and "warning" not in line.lower()
                  and not line.lstrip().startswith("ngspice")]
        if failed:
            self.broken = True
            raise SpiceError(f"ngspice: {failed[0].strip()}; see {self.log.name}")
        return lines

    def values(self, commands: list[str], names: list[str]) -> dict[str, float]:
        """Run commands and read 'name = number' lines for every name asked for."""
        lines = self.call(commands)
        found = {}
        for line in lines:
            match = re.match(r"^\s*(\S+)\s*=\s*(\S+)", line)
            if match and match.group(1) in names:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise SpiceError(f"unreadable value in {line!r}") from None
        missing = [name for name in names if name not in found]
        if missing:
            raise SpiceError(f"no value for {', '.join(missing)}; see {self.log.name}")
        return found

    def close(self) -> None:
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def bias_guess(folder: Path, header: Path, cells: Path) -> str:
    """.nodeset lines for the bias block, from an operating point of the block alone.

    Decks that hold the bias block went to NaN in its npn13G2 thermal nodes at some corners and
    mismatch samples unless Newton starts from the block's own solution.
    """
    deck = folder / "bias.sp"
    deck.write_text(f"* bias alone\n.include {header}\n.include {cells}\n"
                    "vcc vcc 0 {vcc}\nvdd vdd 0 {vdd}\nxbias vbias vcc vdd 0 bias\n.end\n")
    with Session(deck, folder / "bias.log") as session:
        found = node_voltages(session.call(["op", "print all"]))
    block = {name: value for name, value in found.items() if name.startswith("xbias.") or name == "vbias"}
    if "vbias" not in block or len(block) < 2 or not all(math.isfinite(value) for value in block.values()):
        raise SpiceError(f"bias operating point: {len(block)} voltages of the bias block, or not finite; see bias.log")
    pairs = [f"v({name})={value:.9e}" for name, value in block.items()]
    return "\n".join(".nodeset " + " ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6))


def node_voltages(lines: list[str]) -> dict[str, float]:
    """Node voltages of an ngspice 'print all' listing."""
    found = {}
    for line in lines:
        match = re.match(r"^(\S+) = (\S+)$", line.strip())
        if match and "#" not in match.group(1) and not match.group(1).startswith(("i(", "@")):
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"unreadable node voltage in {line!r}") from None
    return found


def powered_up(lines: list[str], rise: float) -> list[str]:
    """A deck's lines with every DC voltage source ramping up from zero over rise, and no guesses."""
    found = []
    for line in lines:
        words = line.split(None, 3)
        if line.startswith(".nodeset"):
            continue
        if line[:1].lower() == "v" and len(words) == 4 and not re.search(r"\w\s*\(", words[3]):
            found.append(f"{words[0]} {words[1]} {words[2]} pwl(0 0 {rise:.3e} {words[3].strip()})")
        else:
            found.append(line)
    return found

