"""Training alone: the logic trains on the link model from a pulse set and its codes are written out."""

from __future__ import annotations

import json
import os
from pathlib import Path

import cocotb

from harness import Bench, read_codes
from stirna.model import Link, PulseSet, best_setting


@cocotb.test()
async def train(dut):
    pulses = PulseSet.load(os.environ["STIRNA_TRAIN_PULSES"])
    given = os.environ.get("STIRNA_TRAIN_PHASE_S")
    phase = float(given) if given else best_setting(pulses).phase_s
    link = Link(pulses, phase, pattern=os.environ.get("STIRNA_TRAIN_PATTERN", "prbs7"),
                seed=int(os.environ.get("STIRNA_TRAIN_SEED", "1")))
    bench = Bench(dut, link)
    await bench.start()
    await bench.train()
    codes = await read_codes(bench)
    status = await bench.status()
    bench.mismatches = 0
    errors, words, locked = await bench.prbs_check(2000)
    result = {"pulses": str(os.environ["STIRNA_TRAIN_PULSES"]), "phase_s": phase, **codes,
              "cal_status": status["cal_status"], "words": bench.words, "prbs_locked": locked,
              "prbs_errors": errors, "prbs_words": words, "link_errors": bench.mismatches}
    Path(os.environ["STIRNA_TRAIN_OUTPUT"]).write_text(json.dumps(result, indent=1) + "\n")
