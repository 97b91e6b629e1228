# Stirna receiver slice

CORNER ?= tt
PYTHON ?= python3
CONFIG := signoff/stirna.toml

.PHONY: setup lane model budget scan pulse-cases test pytest signoff crossed channel tables plots logic training-plot

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

model: setup
	signoff sim $(CONFIG) model --corner $(CORNER)

# The pulse set and trained setting of the model bench at this corner, made again when a circuit,
# the channel, the bench or the logic it trains has changed since
MODEL_RUN ?= build/signoff/stirna.sim.model/spec/model/$(CORNER)
MODEL_INPUTS := $(wildcard circuits/*.sp) channel/cable.sp benches/lane.py $(wildcard stirna/*.py) \
  $(wildcard rtl/*.sv) tb/bench_top.sv tb/harness.py tb/train.py tb/training_run.py

$(MODEL_RUN)/setting.json: $(MODEL_INPUTS)
	signoff sim $(CONFIG) model --corner $(CORNER)

budget: setup $(MODEL_RUN)/setting.json
	$(PYTHON) -m stirna.model budget $(MODEL_RUN)/pulses.json --setting $(MODEL_RUN)/setting.json

# The logic's threshold scan around the model, on the corner's pulse set from tests/cases
SCAN_PULSES ?= tests/cases/pulses_$(CORNER).json

scan: setup
	STIRNA_PULSES_TT=$(CURDIR)/$(SCAN_PULSES) STIRNA_LOGIC_CASES=scan_bathtub SIGNOFF_DIR=$(CURDIR)/build/scan $(PYTHON) tb/run.py
	$(PYTHON) tb/scan.py build/scan/results/scan_bathtub.json --pulses $(SCAN_PULSES) --corner $(CORNER) \
	  --output doc/plots/bathtub_$(CORNER).png

# The logic bench's pulse sets, copied from the model bench's runs at tt and ss
pulse-cases: setup
	for corner in tt ss; do \
	  signoff sim $(CONFIG) model --corner $$corner && \
	  cp build/signoff/stirna.sim.model/spec/model/$$corner/pulses.json tests/cases/pulses_$$corner.json || exit 1; \
	done

pytest: setup
	$(PYTHON) -m pytest -q tests

# The whole sign-off: SIGNOFF OPEN passes while everything that fails is listed in signoff/pending.
# signoff/crossed.toml is left to make crossed.
signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/crossed.toml) continue;; esac; \
	  signoff run $$config | tee build/signoff.$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff.$$(basename $$config .toml).log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$verdict"; exit 1;; esac; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The crossed corners, apart from the sign-off: the short benches at every crossing, the offset bench
# with three samples at each, the dfe bench at two and the whole lane at every one. One run at a
# time, so that several can go side by side with CROSSINGS split between them.
CROSSINGS ?= ff_hot_low ff_hot_high ss_high ss_bcs ff_wcs tt_wcs tt_bcs sf fs
CROSSED_DFE ?= ff_hot_low ss_high
CROSSED_BENCHES ?= ctle frontend dac offset dfe lane
CROSSED_TIME ?= /usr/bin/time -a -o build/crossed/cpu.txt -f "%U %S %C"

crossed:
	@mkdir -p build/crossed
	@missed=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSED_BENCHES); do \
	    [ $$bench = dfe ] && case " $(CROSSED_DFE) " in *" $$corner "*) ;; *) continue;; esac; \
	    samples=; [ $$bench = dac ] && samples="--samples 0"; [ $$bench = offset ] && samples="--samples 3"; \
	    $(CROSSED_TIME) signoff sim -j 1 --out build/crossed/$$bench/$$corner signoff/crossed.toml $$bench \
	      --corner $$corner $$samples > build/crossed/$$bench.$$corner.log 2>&1 || missed=$$((missed + 1)); \
	    grep -E "^(row|$$bench $$corner)" build/crossed/$$bench.$$corner.log; \
	  done; \
	done; \
	echo "crossed corners: $$missed runs missed a row or failed"; [ $$missed -eq 0 ]

test: pytest
	@mkdir -p build
	$(MAKE) signoff

channel:
	$(PYTHON) -m stirna.cable --output channel/cable.sp

tables:
	$(PYTHON) stirna/sweep_tables.py build/tables

# After make lane, or with LANE_RUN=build/signoff/stirna/spec/lane/tt after a whole sign-off
LANE_RUN ?= build/signoff/stirna.sim.lane/spec/lane/$(CORNER)

plots: setup
	$(PYTHON) -m stirna.plots $(LANE_RUN) $(CORNER)

# The logic bench in Icarus, and codes against time from its lms_tt case
logic: setup
	$(PYTHON) tb/run.py

training-plot: logic
	$(PYTHON) tb/plot_training.py build/logic/results/lms_tt.json --output doc/plots/training_tt.png
