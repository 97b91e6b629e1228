"""Drives the training logic from the link model in a cocotb simulation."""

from __future__ import annotations

import json
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from stirna.model import Codes, Link, PulseSet

ROOT = Path(__file__).resolve().parents[1]

# Register map
ID, CONTROL, CODES, TRIMS, STATUS = 0x00, 0x04, 0x08, 0x0C, 0x10
ERRORS, WORDS, SCAN, CENTRE, LEVELS, SCRATCH = 0x14, 0x18, 0x1C, 0x20, 0x24, 0x28
IDENTITY = 0x5354524E

# Trainer states
LIVE, CALIBRATE_LOW, CALIBRATE_HIGH, ALIGN, LMS = 0, 1, 2, 3, 4
CENTRE_PLUS, CENTRE_MINUS, APPLY, FROZEN, SCANNING, SCAN_HOLD, HALTED = 5, 6, 7, 8, 9, 10, 11

# Line check and alignment time-out of rtl/trainer.sv (clk_125 cycles)
WATCHDOG_CYCLES = 1024

# Reset value of the centring scale in rtl/registers.sv
CENTRE_SCALE_RESET = 89

# Training from reset to freeze takes about 17,000 words.
TRAINING_WORD_LIMIT = 24000

OUTPUTS = ("ctle_code", "tap_code", "trim_even", "trim_odd", "trim_monitor", "threshold",
           "cal_mode", "tap_enable", "clk_125", "reg_rdata", "cal_status")


def results_dir() -> Path:
    path = Path(os.environ.get("STIRNA_LOGIC_RESULTS", ROOT / "build" / "logic"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def record(name: str, values: dict) -> None:
    (results_dir() / f"{name}.json").write_text(json.dumps(values, indent=1) + "\n")


def pulse_file(corner: str) -> Path:
    """The corner's transistor pulse set, from the model bench (make pulse-cases)."""
    given = os.environ.get(f"STIRNA_PULSES_{corner.upper()}")
    return Path(given) if given else ROOT / "tests" / "cases" / f"pulses_{corner}.json"


def pack(bits: np.ndarray) -> int:
    return int.from_bytes(np.packbits(bits.astype(np.uint8), bitorder="little").tobytes(), "little")


@dataclass
class Hooks:
    """Changes made to the words on their way from the model to the logic."""
    stuck_monitor: int | None = None
    stuck_lines: dict = field(default_factory=dict)  # data line -> level it is held at
    flips: dict = field(default_factory=dict)        # word index -> data bit indices


class Bench:
    """Clocks, reset, the model loop on clk_250 and the register port on clk_125."""

    def __init__(self, dut, link: Link | None):
        self.dut = dut
        self.link = link
        self.hooks = Hooks()
        self.words = 0
        self.mismatches = 0            # decisions that differ from the sent bits, flips excluded
        self.trace: list[tuple] = []
        self.trace_every = 0
        self.watch = None              # called with the codes of every word
        self._codes: dict[int, Codes] = {}

    async def start(self) -> None:
        dut = self.dut
        dut.rst_n.value = 0
        dut.data.value = 0
        dut.monitor.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        Clock(dut.clk_250, 4, unit="ns").start()
        await ClockCycles(dut.clk_250, 4)
        await Timer(1, unit="ns")
        dut.rst_n.value = 1
        cocotb.start_soon(self._words())
        await ClockCycles(dut.clk_125, 4)

    def codes(self) -> Codes:
        bus = int(self.dut.codes.value)
        if bus not in self._codes:
            self._codes[bus] = Codes(ctle=bus & 0xF, tap=bus >> 4 & 63, trim_even=bus >> 10 & 63,
                                     trim_odd=bus >> 16 & 63, trim_monitor=bus >> 22 & 63,
                                     threshold=bus >> 28 & 63, cal_mode=bool(bus >> 35 & 1),
                                     tap_enable=bool(bus >> 34 & 1))
        return self._codes[bus]

    async def _words(self) -> None:
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_250)
            if self.link is None:
                self.words += 1
                continue
            codes = self.codes()
            if self.watch is not None:
                self.watch(self.words, codes)
            if self.trace_every and self.words % self.trace_every == 0:
                self.trace.append((self.words, codes.ctle, codes.tap, codes.threshold,
                                   codes.trim_even, codes.trim_odd, codes.trim_monitor))
            data, monitor = self.link.word(codes)
            sent = self.link.sent()
            flips = self.hooks.flips.get(self.words)
            if self.hooks.stuck_lines:
                data = data.copy()
                for line, level in self.hooks.stuck_lines.items():
                    data[8 * line:8 * line + 8] = level
            elif not codes.cal_mode:
                wrong = data != sent
                if flips:
                    wrong[list(flips)] = False
                self.mismatches += int(np.count_nonzero(wrong))
            if flips:
                data = data.copy()
                data[list(flips)] ^= 1
            if self.hooks.stuck_monitor is not None:
                monitor = np.full(8, self.hooks.stuck_monitor, dtype=np.uint8)
            dut.data.value = pack(data)
            dut.monitor.value = pack(monitor)
            self.words += 1

    # register port, synchronous to clk_125
    async def write(self, address: int, value: int) -> None:
        dut = self.dut
        await RisingEdge(dut.clk_125)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await RisingEdge(dut.clk_125)
        dut.reg_write.value = 0

    async def read(self, address: int) -> int:
        dut = self.dut
        await RisingEdge(dut.clk_125)
        dut.reg_addr.value = address
        await RisingEdge(dut.clk_125)
        await RisingEdge(dut.clk_125)
        await ReadOnly()
        value = int(dut.reg_rdata.value)
        return value

    async def status(self) -> dict:
        value = await self.read(STATUS)
        return {"state": value & 0xF, "cal_status": (value >> 4) & 0x3F, "shift": (value >> 12) & 7,
                "locked": bool(value >> 16 & 1), "scan_valid": bool(value >> 17 & 1)}

    async def run_words(self, count: int) -> None:
        target = self.words + count
        while self.words < target:
            await RisingEdge(self.dut.clk_250)

    async def until_state(self, states, limit_words: int, every: int = 64) -> dict:
        """Poll STATUS until the trainer reaches one of states; fails past limit_words."""
        states = {states} if isinstance(states, int) else set(states)
        start = self.words
        while True:
            status = await self.status()
            if status["state"] in states:
                return status
            assert self.words - start < limit_words, \
                f"trainer still in state {status['state']} after {self.words - start} words"
            await self.run_words(every)

    async def train(self, centre_scale: int | None = None) -> dict:
        """From reset to freeze, with the centring scale at its reset value unless one is given."""
        if centre_scale is not None:
            await self.write(CENTRE, centre_scale)
        status = await self.until_state({FROZEN, HALTED}, TRAINING_WORD_LIMIT)
        assert status["state"] == FROZEN, f"training halted, cal_status {status['cal_status']:06b}"
        return status

    async def prbs_check(self, pattern_words: int) -> tuple[int, int, bool]:
        """Clear the counters, run, and read (errors, words, locked)."""
        await self.write(CONTROL, (await self.read(CONTROL)) | 1 << 9)
        await self.run_words(pattern_words)
        errors = await self.read(ERRORS)
        words = await self.read(WORDS)
        locked = (await self.status())["locked"]
        return errors, words, locked


async def read_codes(bench: Bench) -> dict:
    codes = await bench.read(CODES)
    trims = await bench.read(TRIMS)
    return {"ctle": codes & 0xF, "tap": codes >> 8 & 63, "threshold": codes >> 16 & 63,
            "cal_mode": codes >> 24 & 1, "tap_enable": codes >> 25 & 1,
            "trims": [trims & 63, trims >> 8 & 63, trims >> 16 & 63]}
