"""Cases of the logic bench: the training logic closes its loops around the link model."""

from __future__ import annotations

import functools
import os

import numpy as np
import cocotb
from cocotb.triggers import ClockCycles, ReadOnly

from harness import (ALIGN, CENTRE, CENTRE_SCALE_RESET, CODES, CONTROL, ERRORS, FROZEN, HALTED, ID,
                     IDENTITY, LEVELS, OUTPUTS, SCAN, SCRATCH, STATUS, TRIMS, WATCHDOG_CYCLES, WORDS,
                     Bench, pulse_file, read_codes, record)
from stirna.model import Link, PulseSet, Setting, best_setting, monitor_bathtub

SCAN_SAMPLES = 32 * 16

# Slicer offsets before trim (even, odd, monitor) of the specification's 12 mV size, and an
# offset ahead of the summer, both fixed for each corner
SLICER_OFFSETS = {"tt": (9.5e-3, -12.0e-3, 6.5e-3), "ss": (-11.0e-3, 7.0e-3, -12.0e-3)}
FRONTEND_OFFSETS = {"tt": 8e-3, "ss": -8e-3}

# Trim codes of the offset that each slicer can't reach (bit 2s of cal_status)
BEYOND_TRIMS = 45


@functools.lru_cache(maxsize=None)
def pulses_of(corner: str) -> PulseSet:
    return PulseSet.load(pulse_file(corner))


@functools.lru_cache(maxsize=None)
def optimum(corner: str) -> Setting:
    """The model's peak-distortion code, tap and phase."""
    return best_setting(pulses_of(corner))


def new_link(corner: str = "tt", **options) -> Link:
    options.setdefault("seed", int(os.environ.get("STIRNA_LOGIC_SEED", "1")))
    return Link(pulses_of(corner), optimum(corner).phase_s, **options)


def tap_optimum(pulses: PulseSet, ctle: int, phase: float) -> int:
    return best_setting(pulses, ctles=[ctle], phases=[phase]).tap


def ctle_optimum(pulses: PulseSet, phase: float) -> float:
    """CTLE code, between whole codes, where the second post-cursor h2 crosses zero.

    The CTLE vote correlates the monitor's error with the bit two back, so sign-sign LMS
    settles where h2 at the sampling phase is zero.
    """
    h2 = np.array([pulses.cursors(code, phase, 3)[2] for code in range(16)])
    for code in range(15):
        if h2[code] > 0 >= h2[code + 1]:
            return code + h2[code] / (h2[code] - h2[code + 1])
    raise AssertionError(f"h2 does not fall through zero over the CTLE codes: {h2}")


def calibration_limit(pulses: PulseSet) -> float:
    """Offset that calibration may leave at a slicer: half the latch's sensitivity and a trim step (V)."""
    return pulses.sensitivity_v / 2 + pulses.trim_lsb_v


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
    assert codes["tap_enable"] == 0, codes
    assert int(dut.codes.value) & 0xFFFFFFFFF == (40 << 28 | 21 << 22 | 10 << 16 | 63 << 10 | 17 << 4 | 3)

    # a halt leaves the tap DAC off until tap_enable is written
    await bench.write(CODES, 1 << 25 | 0x00281103)
    codes = await read_codes(bench)
    assert codes["tap_enable"] == 1 and codes["cal_mode"] == 0, codes
    assert int(dut.codes.value) >> 34 & 3 == 1


@cocotb.test()
async def calibration(dut):
    """Three slicers with fixed-seed offsets are trimmed to within half the latch's sensitivity and a step."""
    offsets = tuple(float(value) for value in np.random.default_rng(11).normal(0.0, 8e-3, 3))
    link = new_link(offsets_v=offsets)
    bench = Bench(dut, link)
    await bench.start()
    status = await bench.until_state({ALIGN, HALTED}, 2000, every=16)
    trims = (await read_codes(bench))["trims"]
    left = calibration_residuals(link, trims)
    limit = calibration_limit(link.pulses)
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
    """Each slicer's offset beyond either end of the trim range sets its bit and keeps the end code."""
    pulses = pulses_of("tt")
    beyond = BEYOND_TRIMS * pulses.trim_lsb_v

    def link(sign: int) -> Link:
        # totals of exactly +-45 trim steps, whatever offsets the pulse set carries
        totals = (sign * beyond, -sign * beyond, sign * beyond)
        return new_link(offsets_v=tuple(total - own for total, own in zip(totals, pulses.offsets_v)))

    bench = Bench(dut, link(1))
    await bench.start()
    results = []
    for sign in (1, -1):
        if sign < 0:
            bench.link = link(-1)
            await bench.write(CONTROL, 1 << 8 | 8 << 4)
            await bench.run_words(16)
        status = await bench.until_state({ALIGN, HALTED}, 2000, every=16)
        await bench.run_words(16)
        trims = (await read_codes(bench))["trims"]
        results.append({"offsets_mv": [1e3 * value for value in
                                       np.add(bench.link.extra_offsets_v, pulses.offsets_v)],
                        "trims": trims, "cal_status": status["cal_status"]})
    record("calibration_out_of_range", {"runs": results})

    # a positive offset takes the trim to 0, a negative one to 63
    expected = [[0, 63, 0], [63, 0, 63]]
    for run, trims in zip(results, expected):
        assert run["cal_status"] == 0b010101, f"offsets {run['offsets_mv']} mV: cal_status {run['cal_status']:06b}"
        assert run["trims"] == trims, f"offsets {run['offsets_mv']} mV: trims {run['trims']}, expected {trims}"


@cocotb.test()
async def watchdog(dut):
    """Every slicer's lines held at 0 or at 1 from reset set its watchdog bit, as does the monitor after calibration."""
    bench = Bench(dut, new_link())
    halts = []
    lines = {0: (0, 1, 2, 3), 1: (4, 5, 6, 7)}
    for slicer in (0, 1, 2):
        for level in (0, 1):
            if slicer == 2:
                bench.hooks.stuck_monitor = level
            else:
                bench.hooks.stuck_lines = {line: level for line in lines[slicer]}
            if halts:
                await bench.write(CONTROL, 1 << 8 | 8 << 4)
            else:
                await bench.start()
            status = await bench.until_state(HALTED, 2 * WATCHDOG_CYCLES + 200)
            halts.append({"slicer": slicer, "level": level, "when": "reset", "cal_status": status["cal_status"],
                          "unknown_outputs": unknown_bits(dut)})
            bench.hooks.stuck_monitor = None
            bench.hooks.stuck_lines = {}

    # the monitor held after calibration stops the alignment
    for level in (0, 1):
        await bench.write(CONTROL, 1 << 8 | 8 << 4)
        await bench.until_state(ALIGN, 2000, every=8)
        bench.hooks.stuck_monitor = level
        status = await bench.until_state({HALTED, FROZEN}, 2 * WATCHDOG_CYCLES + 400)
        codes = await read_codes(bench)
        halts.append({"slicer": 2, "level": level, "when": "alignment", "state": status["state"],
                      "cal_status": status["cal_status"], "tap_enable": codes["tap_enable"],
                      "cal_mode": codes["cal_mode"], "unknown_outputs": unknown_bits(dut)})
        bench.hooks.stuck_monitor = None
    record("watchdog", {"halts": halts})

    for halt in halts:
        expected = 1 << (2 * halt["slicer"] + 1)
        assert halt["cal_status"] == expected, \
            f"slicer {halt['slicer']} held at {halt['level']} from {halt['when']}: cal_status {halt['cal_status']:06b}"
        assert halt["unknown_outputs"] == 0, halt
    for halt in halts[6:]:
        assert halt["state"] == HALTED and halt["tap_enable"] == 1 and halt["cal_mode"] == 0, halt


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


@cocotb.test()
async def dead_link(dut):
    """Data held at 0 after lock drops the PRBS lock and counts no clean word; live data relocks."""
    bench = Bench(dut, new_link())
    await bench.start()
    await bench.train()
    await bench.run_words(64)
    before = (await bench.status())["locked"]

    bench.hooks.stuck_lines = {line: 0 for line in range(8)}
    await bench.run_words(64)
    dead_errors, dead_words, dead_locked = await bench.prbs_check(2000)

    bench.hooks.stuck_lines = {}
    await bench.run_words(64)
    errors, counted, locked = await error_free(bench)
    record("dead_link", {"locked_before": before, "dead": {"locked": dead_locked, "errors": dead_errors,
                                                           "words": dead_words},
                         "revived": {"locked": locked, "errors": errors, "words": counted,
                                     "link_errors": bench.mismatches}})
    assert before, "checker not locked after training"
    assert not dead_locked and dead_words == 0, \
        f"dead link: locked {dead_locked}, {dead_words} words counted with {dead_errors} errors"
    assert locked and errors == 0 and counted > 900 and bench.mismatches == 0, \
        f"live again: locked {locked}, {errors} errors in {counted} words"


async def settle(dut, corner: str, name: str):
    link = new_link(corner, offsets_v=SLICER_OFFSETS[corner])
    bench = Bench(dut, link)
    bench.trace_every = 32
    await bench.start()
    await bench.train()
    codes = await read_codes(bench)
    best = tap_optimum(link.pulses, codes["ctle"], link.phase)
    ctle_best = ctle_optimum(link.pulses, link.phase)
    errors, counted, locked = await error_free(bench)
    overall = optimum(corner)
    record(name, {"pulses": str(pulse_file(corner)), "corner": link.pulses.corner, "codes": codes,
                  "offsets_mv": [1e3 * value for value in SLICER_OFFSETS[corner]],
                  "tap_optimum": best, "ctle_optimum": ctle_best,
                  "optimum": {"ctle": overall.ctle, "tap": overall.tap, "phase_ps": overall.phase_s * 1e12},
                  "errors": errors, "words_checked": counted, "link_errors": bench.mismatches,
                  "trace": bench.trace})
    dut._log.info(f"{name}: settled {codes}, CTLE optimum {ctle_best:.2f}, tap optimum {best} at CTLE {codes['ctle']}")
    assert abs(codes["ctle"] - ctle_best) < 1, f"CTLE code {codes['ctle']} against h2 = 0 at {ctle_best:.2f}"
    assert abs(codes["tap"] - best) <= 2, f"tap {codes['tap']} against the optimum {best}"
    assert locked and errors == 0 and bench.mismatches == 0, \
        f"after training: locked {locked}, {errors} errors counted, {bench.mismatches} made"


@cocotb.test()
async def lms_tt(dut):
    """From a cold start the CTLE code brackets h2 = 0 and the tap is within 2 codes of its optimum (tt pulses)."""
    await settle(dut, "tt", "lms_tt")


@cocotb.test()
async def lms_ss(dut):
    """From a cold start the CTLE code brackets h2 = 0 and the tap is within 2 codes of its optimum (ss pulses)."""
    await settle(dut, "ss", "lms_ss")


async def centre(dut, corner: str, name: str):
    frontend = FRONTEND_OFFSETS[corner]
    link = new_link(corner, offsets_v=SLICER_OFFSETS[corner], frontend_offset_v=frontend)
    bench = Bench(dut, link)
    await bench.start()
    await bench.until_state(ALIGN, 2000, every=16)
    calibrated = (await read_codes(bench))["trims"]
    await bench.train()
    centred = (await read_codes(bench))["trims"]
    scale = (await bench.read(CENTRE)) & 0xFF
    moved = [before - after for before, after in zip(calibrated, centred)]
    frontend_left = frontend - moved[0] * link.pulses.trim_lsb_v
    before = [frontend + value for value in calibration_residuals(link, calibrated)]
    after = residuals(link, centred)
    limit = calibration_limit(link.pulses)
    levels = await bench.read(LEVELS)
    record(name, {"frontend_mv": frontend * 1e3, "offsets_mv": [1e3 * value for value in SLICER_OFFSETS[corner]],
                  "centre_scale": scale, "step_ratio": 16 * link.pulses.threshold_lsb_v / link.pulses.trim_lsb_v,
                  "trims_calibrated": calibrated, "trims_centred": centred,
                  "before_mv": [1e3 * value for value in before], "after_mv": [1e3 * value for value in after],
                  "frontend_left_mv": frontend_left * 1e3, "limit_mv": limit * 1e3,
                  "level_plus": (levels & 0x3FF) / 16, "level_minus": (levels >> 16 & 0x3FF) / 16})
    assert scale == CENTRE_SCALE_RESET, f"centring scale {scale}, reset value {CENTRE_SCALE_RESET}"
    assert len(set(moved)) == 1, f"trims moved unequally: {moved}"
    assert abs(frontend_left) <= 2e-3, \
        f"{frontend_left * 1e3:.2f} mV of the front end's {frontend * 1e3:.1f} mV left after centring"
    for slicer, value in zip(("even", "odd", "monitor"), after):
        assert abs(value) <= limit, \
            f"{slicer} slicer {value * 1e3:.2f} mV off after centring, limit {limit * 1e3:.2f} mV"


@cocotb.test()
async def centring_tt(dut):
    """With the reset centring scale the front end's offset comes off to 2 mV and every slicer is within its calibration limit (tt)."""
    await centre(dut, "tt", "centring_tt")


@cocotb.test()
async def centring_ss(dut):
    """With the reset centring scale the front end's offset comes off to 2 mV and every slicer is within its calibration limit (ss)."""
    await centre(dut, "ss", "centring_ss")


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
    """After the CTLE's codes move up by 4, a restart moves the CTLE code up by 4 and the tap to its optimum."""
    link = new_link()
    bench = Bench(dut, link)
    await bench.start()
    await bench.train()
    first = await read_codes(bench)
    ctle_before = ctle_optimum(link.pulses, link.phase)

    link.set_pulses(slower(link.pulses))
    await bench.run_words(200)
    await bench.write(CONTROL, 1 << 8 | 8 << 4)
    await bench.run_words(16)
    await bench.train()
    second = await read_codes(bench)
    best = tap_optimum(link.pulses, second["ctle"], link.phase)
    ctle_after = ctle_optimum(link.pulses, link.phase)
    errors, counted, locked = await error_free(bench)
    move = second["ctle"] - first["ctle"]
    record("retraining", {"first": first, "second": second, "ctle_optimum": [ctle_before, ctle_after],
                          "tap_optimum": best, "errors": errors})
    dut._log.info(f"retraining: {first} then {second}, CTLE optima {ctle_before:.2f} and {ctle_after:.2f}, "
                  f"tap optimum {best}")
    assert abs(move - round(ctle_after - ctle_before, 6)) <= 1, \
        f"CTLE code moved by {move}, its optimum by {ctle_after - ctle_before:+.2f}"
    assert abs(second["ctle"] - ctle_after) < 1, f"CTLE code {second['ctle']} against h2 = 0 at {ctle_after:.2f}"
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
