"""Cases of the logic bench: the training logic closes its loops around the link model."""

from __future__ import annotations

import numpy as np
import cocotb
from cocotb.triggers import ClockCycles, ReadOnly

from harness import (ALIGN, CALIBRATE, CENTRE, CHECK, CODES, CONTROL, ERRORS, FROZEN, HALTED,
                     ID, IDENTITY, LEVELS, LIVE, OUTPUTS, SCAN, SCRATCH, SKIP_CYCLES, STATUS,
                     TRIMS, WATCHDOG_CYCLES, WORDS, Bench, main_cursor_phase, pulse_file, record)
from stirna.model import Link, PulseSet


def new_link(corner: str = "tt", **options) -> Link:
    pulses = PulseSet.load(pulse_file(corner))
    return Link(pulses, main_cursor_phase(pulses), **options)


def unknown_bits(dut) -> int:
    count = 0
    for name in OUTPUTS:
        text = str(getattr(dut.logic_under_test, name).value)
        count += sum(character not in "01" for character in text)
    return count


@cocotb.test()
async def reset_outputs_known(dut):
    """No output bit is X or Z after reset, and none turns so while training starts."""
    bench = Bench(dut, new_link())
    await bench.start()
    counts = []
    for _ in range(8):
        await ClockCycles(dut.clk_125, 16)
        await ReadOnly()
        counts.append(unknown_bits(dut))
    record("reset_outputs_known", {"unknown_outputs": max(counts), "samples": len(counts)})
    assert max(counts) == 0, f"unknown output bits after reset: {counts}"
