"""Cases of the logic bench: the training logic closes its loops around the link model."""

from __future__ import annotations

import functools

import numpy as np
import cocotb
from cocotb.triggers import ClockCycles, ReadOnly

from harness import (ALIGN, CENTRE, CODES, CONTROL, ERRORS, FROZEN, HALTED, ID, IDENTITY, LEVELS,
                     OUTPUTS, SCAN, SCRATCH, STATUS, TRIMS, WATCHDOG_CYCLES, WORDS, Bench,
                     pulse_file, read_codes, record)
from stirna.model import Link, PulseSet, Setting, best_setting, monitor_bathtub

SCAN_SAMPLES = 32 * 16


@functools.lru_cache(maxsize=None)
def pulses_of(corner: str) -> PulseSet:
    return PulseSet.load(pulse_file(corner))


@functools.lru_cache(maxsize=None)
def optimum(corner: str) -> Setting:
    """The model's peak-distortion code, tap and phase."""
    return best_setting(pulses_of(corner))


def new_link(corner: str = "tt", **options) -> Link:
    return Link(pulses_of(corner), optimum(corner).phase_s, **options)


def tap_optimum(pulses: PulseSet, ctle: int, phase: float) -> int:
    return best_setting(pulses, ctles=[ctle], phases=[phase]).tap


def unknown_bits(dut) -> int:
    count = 0
    for name in OUTPUTS:
        text = str(getattr(dut.logic_under_test, name).value)
        count += sum(character not in "01" for character in text)
    return count


def residuals(link: Link, trims) -> list[float]:
    """Offset left at each slicer (even, odd, monitor) with the given trims, front end included (V)."""
    pulses = link.pulses
    return [pulses.offsets_v[i] + link.extra_offsets_v[i] + link.frontend_offset_v
            + (trims[i] - 32) * pulses.trim_lsb_v for i in range(3)]


def calibration_residuals(link: Link, trims) -> list[float]:
    """Offset left at each slicer in cal_mode, where the front end's offset is absent (V)."""
    pulses = link.pulses
    return [pulses.offsets_v[i] + link.extra_offsets_v[i] + (trims[i] - 32) * pulses.trim_lsb_v
            for i in range(3)]


async def error_free(bench: Bench, words: int = 2000) -> tuple[int, int, bool]:
    bench.mismatches = 0
    errors, counted, locked = await bench.prbs_check(words)
    return errors, counted, locked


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
    assert await bench.read(ID) == IDENTITY


@cocotb.test()
async def registers(dut):
    """Read-write fields hold, read-only ones ignore writes, codes are written only when halted."""
    bench = Bench(dut, None)
    await bench.start()
    assert await bench.read(ID) == IDENTITY
    for value in (0xA5A55A5A, 0x5A5AA5A5, 0):
        await bench.write(SCRATCH, value)
        assert await bench.read(SCRATCH) == value
    await bench.write(CONTROL, 0xC1)
    assert await bench.read(CONTROL) == 0xC1
    await bench.write(CONTROL, 0x80)
    assert await bench.read(CONTROL) == 0x80
    await bench.write(CENTRE, 0x55)
    assert await bench.read(CENTRE) & 0xFF == 0x55
    await bench.write(ID, 0)
    assert await bench.read(ID) == IDENTITY
    before = await bench.read(STATUS)
    await bench.write(STATUS, 0xFFFFFFFF)
    assert await bench.read(STATUS) == before

    # during training a code write is ignored
    await bench.write(CODES, 0x00281103)
    codes = await read_codes(bench)
    assert (codes["ctle"], codes["tap"], codes["threshold"]) == (8, 0, 32), codes

    # With no toggling line the trainer halts, and then takes written codes.
    status = await bench.until_state(HALTED, 2 * WATCHDOG_CYCLES + 200)
    assert status["cal_status"] == 0b101010, f"cal_status {status['cal_status']:06b}"
    await bench.write(CODES, 0x00281103)
    await bench.write(TRIMS, 0x00150A3F)
    codes = await read_codes(bench)
    assert (codes["ctle"], codes["tap"], codes["threshold"]) == (3, 17, 40), codes
    assert codes["trims"] == [63, 10, 21], codes
    assert int(dut.codes.value) & 0xFFFFFFFFF == (40 << 28 | 21 << 22 | 10 << 16 | 63 << 10 | 17 << 4 | 3)


@cocotb.test()
async def calibration(dut):
    """Three slicers with fixed-seed offsets are trimmed to within the latch's sensitivity and a step."""
    offsets = tuple(float(value) for value in np.random.default_rng(11).normal(0.0, 8e-3, 3))
    link = new_link(offsets_v=offsets)
    bench = Bench(dut, link)
    await bench.start()
    status = await bench.until_state({ALIGN, HALTED}, 2000, every=16)
    trims = (await read_codes(bench))["trims"]
    left = calibration_residuals(link, trims)
    limit = link.pulses.sensitivity_v + link.pulses.trim_lsb_v
    record("calibration", {"offsets_mv": [1e3 * value for value in offsets], "trims": trims,
                           "residual_mv": [1e3 * value for value in left], "limit_mv": 1e3 * limit,
                           "cal_status": status["cal_status"]})
    assert status["cal_status"] == 0, f"cal_status {status['cal_status']:06b}"
    assert max(abs(value) for value in left) <= limit, f"residual offsets {left} V with trims {trims}"


@cocotb.test()
async def calibration_conditions(dut):
    """While cal_mode is asserted the taps are disabled and the threshold sits at mid code."""
    link = new_link(offsets_v=(3e-3, -4e-3, 2e-3))
    bench = Bench(dut, link)
    seen = {"calibrating": 0, "wrong": 0}

    def watch(word, codes):
        if codes.cal_mode:
            seen["calibrating"] += 1
            if codes.tap_enable or codes.threshold != 32:
                seen["wrong"] += 1

    bench.watch = watch
    await bench.start()
    await bench.until_state(ALIGN, 2000, every=16)
    await bench.run_words(64)
    record("calibration_conditions", seen)
    assert seen["calibrating"] >= 6 * 16, f"cal_mode held for {seen['calibrating']} words"
    assert seen["wrong"] == 0, f"{seen['wrong']} words in cal_mode with the tap on or the threshold off 32"


@cocotb.test()
async def calibration_out_of_range(dut):
    """Offsets beyond the trim range set out of range, and the end codes 63 and 0 are kept."""
    pulses = pulses_of("tt")
    beyond = 45 * pulses.trim_lsb_v
    link = new_link(offsets_v=(0.0, -beyond, beyond))
    bench = Bench(dut, link)
    await bench.start()
    status = await bench.until_state({ALIGN, HALTED}, 2000, every=16)
    await bench.run_words(16)
    trims = (await read_codes(bench))["trims"]
    record("calibration_out_of_range", {"trims": trims, "cal_status": status["cal_status"]})
    assert status["cal_status"] == 0b010100, f"cal_status {status['cal_status']:06b}"
    assert trims[1:] == [63, 0], trims
    assert abs(calibration_residuals(link, trims)[0]) <= pulses.sensitivity_v + pulses.trim_lsb_v


@cocotb.test()
async def watchdog(dut):
    """A monitor line stuck at reset, or after calibration, sets the monitor's watchdog bit."""
    link = new_link()
    bench = Bench(dut, link)
    bench.hooks.stuck_monitor = 0
    await bench.start()
    status = await bench.until_state(HALTED, 2 * WATCHDOG_CYCLES + 200)
    first = status["cal_status"]
    unknown = unknown_bits(dut)

    bench.hooks.stuck_monitor = None
    await bench.write(CONTROL, 1 << 8 | 8 << 4)
    await bench.until_state(ALIGN, 2000, every=8)
    bench.hooks.stuck_monitor = 1
    status = await bench.until_state({HALTED, FROZEN}, 2 * WATCHDOG_CYCLES + 400)
    second = status["cal_status"]
    codes = await read_codes(bench)
    record("watchdog", {"at_reset": first, "after_calibration": second, "state": status["state"]})
    assert first == 0b100000, f"stuck from reset: cal_status {first:06b}"
    assert unknown == 0
    assert status["state"] == HALTED and second == 0b100000, \
        f"stuck after calibration: state {status['state']}, cal_status {second:06b}"
    assert codes["tap_enable"] == 1 and codes["cal_mode"] == 0


async def errors_counted(dut, pattern: str):
    link = new_link(pattern=pattern)
    bench = Bench(dut, link)
    await bench.start()
    if pattern == "prbs31":
        await bench.write(CONTROL, 8 << 4 | 1)
    await bench.train()
    await bench.run_words(64)
    assert (await bench.status())["locked"], "checker not locked after training"

    # flips from 40 to 400 words after the clear, one to three a word, none near its end
    await bench.write(CONTROL, (await bench.read(CONTROL)) | 1 << 9)
    start = bench.words
    bench.mismatches = 0
    rng = np.random.default_rng(5 if pattern == "prbs7" else 6)
    words = sorted(rng.choice(np.arange(start + 40, start + 400), size=40, replace=False))
    injected = 0
    for word in words:
        count = int(rng.integers(1, 4))
        bench.hooks.flips[int(word)] = set(int(bit) for bit in rng.choice(64, size=count, replace=False))
        injected += count
    await bench.run_words(480)
    errors = await bench.read(ERRORS)
    counted = await bench.read(WORDS)
    elapsed = bench.words - start
    record(f"{pattern}_errors", {"injected": injected, "counted": errors, "link_errors": bench.mismatches,
                                 "words_checked": counted, "words_run": elapsed})
    assert bench.mismatches == 0, f"the link itself made {bench.mismatches} errors"
    assert errors == injected, f"{errors} errors counted, {injected} injected"
    assert abs(2 * counted - elapsed) <= 16, f"{counted} 128-bit words checked in {elapsed} words"


@cocotb.test()
async def prbs7_errors(dut):
    """PRBS-7 locks after training and every injected bit error is counted exactly once."""
    await errors_counted(dut, "prbs7")


@cocotb.test()
async def prbs31_errors(dut):
    """PRBS-31 locks after training and every injected bit error is counted exactly once."""
    await errors_counted(dut, "prbs31")


async def settle(dut, corner: str, name: str):
    link = new_link(corner)
    bench = Bench(dut, link)
    bench.trace_every = 32
    await bench.start()
    await bench.train()
    codes = await read_codes(bench)
    best = tap_optimum(link.pulses, codes["ctle"], link.phase)
    errors, counted, locked = await error_free(bench)
    overall = optimum(corner)
    record(name, {"pulses": str(pulse_file(corner)), "corner": link.pulses.corner, "codes": codes,
                  "tap_optimum": best, "optimum": {"ctle": overall.ctle, "tap": overall.tap,
                                                   "phase_ps": overall.phase_s * 1e12},
                  "errors": errors, "words_checked": counted, "link_errors": bench.mismatches,
                  "trace": bench.trace})
    dut._log.info(f"{name}: settled {codes}, tap optimum {best} at CTLE {codes['ctle']}")
    assert abs(codes["tap"] - best) <= 2, f"tap {codes['tap']} against the optimum {best}"
    assert locked and errors == 0 and bench.mismatches == 0, \
        f"after training: locked {locked}, {errors} errors counted, {bench.mismatches} made"


@cocotb.test()
async def lms_tt(dut):
    """From a cold start the tap settles within 2 codes of the peak-distortion optimum (tt pulses)."""
    await settle(dut, "tt", "lms_tt")


@cocotb.test()
async def lms_ss(dut):
    """From a cold start the tap settles within 2 codes of the peak-distortion optimum (ss pulses)."""
    await settle(dut, "ss", "lms_ss")


@cocotb.test()
async def centring(dut):
    """The front end's offset comes off all three trims to within 2 mV as the monitor sees it."""
    frontend = 4e-3
    link = new_link(offsets_v=(1e-3, -2e-3, 1.5e-3), frontend_offset_v=frontend)
    bench = Bench(dut, link)
    await bench.start()
    await bench.until_state(ALIGN, 2000, every=16)
    calibrated = (await read_codes(bench))["trims"]
    await bench.train()
    centred = (await read_codes(bench))["trims"]
    moved = [before - after for before, after in zip(calibrated, centred)]
    monitor_before = frontend + calibration_residuals(link, calibrated)[2]
    monitor_after = residuals(link, centred)[2]
    levels = await bench.read(LEVELS)
    record("centring", {"frontend_mv": frontend * 1e3, "trims_calibrated": calibrated,
                        "trims_centred": centred, "monitor_before_mv": monitor_before * 1e3,
                        "monitor_after_mv": monitor_after * 1e3,
                        "level_plus": (levels & 0x3FF) / 16, "level_minus": (levels >> 16 & 0x3FF) / 16})
    assert len(set(moved)) == 1, f"trims moved unequally: {moved}"
    assert abs(monitor_after) <= 2e-3, \
        f"{monitor_after * 1e3:.2f} mV left at the monitor (before centring {monitor_before * 1e3:.2f} mV)"


def slower(pulses: PulseSet, codes: int = 4) -> PulseSet:
    """The same link with the CTLE's codes moved up, as on a slower part."""
    moved = {code: pulses.codes[max(0, code - codes)] for code in range(16)}
    return PulseSet(generator=pulses.generator, corner=f"{pulses.corner}, codes moved up by {codes}",
                    ui_s=pulses.ui_s, dt_s=pulses.dt_s, codes=moved, long_code=pulses.long_code,
                    long=pulses.long, tap_lsb_v=pulses.tap_lsb_v, trim_lsb_v=pulses.trim_lsb_v,
                    threshold_lsb_v=pulses.threshold_lsb_v, summer_noise_v=pulses.summer_noise_v,
                    noise_band_hz=pulses.noise_band_hz, sensitivity_v=pulses.sensitivity_v,
                    window_ui=pulses.window_ui, offsets_v=pulses.offsets_v)


@cocotb.test()
async def retraining(dut):
    """After the pulse set changes mid-run, a restart trains to the new set's optimum."""
    link = new_link()
    bench = Bench(dut, link)
    await bench.start()
    await bench.train()
    first = await read_codes(bench)

    link.set_pulses(slower(link.pulses))
    await bench.run_words(200)
    await bench.write(CONTROL, 1 << 8 | 8 << 4)
    await bench.run_words(16)
    await bench.train()
    second = await read_codes(bench)
    best = tap_optimum(link.pulses, second["ctle"], link.phase)
    errors, counted, locked = await error_free(bench)
    record("retraining", {"first": first, "second": second, "tap_optimum": best, "errors": errors})
    dut._log.info(f"retraining: {first} then {second}, tap optimum {best}")
    assert second["ctle"] != first["ctle"], "the CTLE code did not move with the pulse set"
    assert abs(second["tap"] - best) <= 2, f"tap {second['tap']} against the optimum {best}"
    assert locked and errors == 0 and bench.mismatches == 0


@cocotb.test()
async def scan_bathtub(dut):
    """The threshold scan's disagreement rate follows the model's monitor bathtub."""
    link = new_link()
    bench = Bench(dut, link)
    await bench.start()
    await bench.train()
    codes = await read_codes(bench)
    await bench.write(CONTROL, (await bench.read(CONTROL)) | 1 << 10)

    counts = []
    for code in range(64):
        while True:
            value = await bench.read(SCAN)
            if value >> 31:
                break
            await bench.run_words(8)
        assert value >> 16 & 63 == code, f"scan result for code {value >> 16 & 63}, expected {code}"
        counts.append(value & 0xFFFF)
        await bench.write(SCAN, 1)
    after = await read_codes(bench)

    left = residuals(link, codes["trims"])
    setting = Setting(codes["ctle"], codes["tap"], link.phase, 0.0)
    model = monitor_bathtub(link.pulses, setting, data_offset_v=left[0], monitor_offset_v=left[2]).rate
    rate = np.array(counts) / SCAN_SAMPLES
    allowed = 4 * np.sqrt(np.maximum(model * (1 - model), 1e-3) / SCAN_SAMPLES) + 0.02
    worst = int(np.argmax(np.abs(rate - model) - allowed))

    def walls(values):
        inside = np.flatnonzero(values < 1e-2)
        return (int(inside.min()), int(inside.max())) if inside.size else (-1, -1)

    record("scan_bathtub", {"codes": codes, "rate": rate.tolist(), "model": model.tolist(),
                            "walls": walls(rate), "model_walls": walls(model)})
    assert after["threshold"] == codes["threshold"], "threshold not restored after the scan"
    assert np.all(np.abs(rate - model) <= allowed), \
        f"code {worst}: scan {rate[worst]:.3f} against the model's {model[worst]:.3f}"
    assert all(abs(a - b) <= 1 for a, b in zip(walls(rate), walls(model))), \
        f"walls {walls(rate)} against the model's {walls(model)}"
