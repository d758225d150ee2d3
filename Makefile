# ============================================================================
# Makefile   builds, simulates and signs off gulpix
# ============================================================================

PYTHON  ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= typical
JOBS    ?=
SIMJOBS := $(if $(JOBS),-j $(JOBS))

.PHONY: all ci test layout cosim plot curves signoff pending channel bench mismatch-corners mismatch-off crossings gmid logic flow lock clean
.PHONY: model-fit model-records model-thresholds model-dac model-staircase

all: test

# ---------------------------------------------------------------------------
# CI: unit tests, every configuration whole, then the open items
# ---------------------------------------------------------------------------

ci: test layout cosim pending signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# ---------------------------------------------------------------------------
# Layout: the drawn core, and its picture for the docs
# ---------------------------------------------------------------------------

layout:
	$(PYTHON) layout/core.py

plot: layout
	$(PYTHON_EXE) layout/plot.py

# datasheet curves from one sign-off run folder (needs matplotlib)
RUN ?= build/signoff/gulpix
curves:
	$(PYTHON) doc/plots.py $(RUN)

# ---------------------------------------------------------------------------
# Sequencer for the channel bench's co-simulation in Icarus
# ---------------------------------------------------------------------------

cosim: build/channel_seq.vvp

build/channel_seq.vvp: benches/channel_seq.sv rtl/gulpix_seq.sv
	@mkdir -p build
	iverilog -g2012 -s channel_seq -o $@ $^

# ---------------------------------------------------------------------------
# Design work: one bench at one corner
# ---------------------------------------------------------------------------

channel: layout cosim
	signoff sim signoff/gulpix.toml channel --corner $(CORNER)

bench: layout cosim
	signoff sim signoff/gulpix.toml $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------------------
# Mismatch of the ON threshold at the extreme corners, outside CI
# ---------------------------------------------------------------------------

mismatch-corners: layout
	@mkdir -p build
	@for corner in slow_cold fast_hot; do \
	    echo "mismatch at $$corner, log in build/mismatch_$$corner.log"; \
	    signoff sim signoff/gulpix.toml mismatch $(SIMJOBS) --corner $$corner --out build/mismatch_$$corner \
	        > build/mismatch_$$corner.log 2>&1; \
	    status=$$?; tail -n 4 build/mismatch_$$corner.log; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

# ---------------------------------------------------------------------------
# Mismatch of the OFF threshold at three corners, outside CI
# ---------------------------------------------------------------------------
# No row asks for these samples, so --samples draws them (seeds 1 to 30).

OFF_CORNERS := typical slow_cold fast_hot
OFF_SAMPLES := 30

mismatch-off: layout
	@mkdir -p build
	@for corner in $(OFF_CORNERS); do \
	    echo "OFF mismatch at $$corner, log in build/mismatch_off_$$corner.log"; \
	    signoff sim benches/records.toml mismatch_off $(SIMJOBS) --corner $$corner --samples $(OFF_SAMPLES) \
	        --out build/mismatch_off_$$corner > build/mismatch_off_$$corner.log 2>&1; \
	    status=$$?; tail -n 2 build/mismatch_off_$$corner.log; \
	    [ $$status -eq 0 ] || exit $$status; \
	done
	@for corner in $(OFF_CORNERS); do \
	    $(PYTHON) -m benches.ramps samples build/mismatch_off_$$corner mismatch_off $$corner off_pct $(OFF_SAMPLES) \
	        || exit 1; \
	done

# ---------------------------------------------------------------------------
# Each block's shortest bench at the crossed corners, outside CI
# ---------------------------------------------------------------------------

CROSSED := ss_hot,ff_hot_low,ff_cold,sf_cold,fs_hot,ss_small_cap,ff_large_cap
BLOCK_BENCHES := stability startup dac_startup disturbance latency forced_reset dac mismatch channel

crossings: layout cosim
	@mkdir -p build
	signoff sim benches/crossed.toml $(BLOCK_BENCHES) $(SIMJOBS) --corner $(CROSSED) --samples 0 \
	    --out build/crossings > build/crossings.log 2>&1; status=$$?; \
	    grep -E "^(row|[a-z_]+ [a-z_]+:)" build/crossings.log; exit $$status

# ---------------------------------------------------------------------------
# Long records of the model, fitted at typical, outside CI
# ---------------------------------------------------------------------------
# The sequence bench fits the model at typical and leaves its parameters in
# its run folder. Each record writes build/model_NAME.txt.

MODEL_FIT := build/model_fit/spec/sequence/typical/model_parameters.txt

model-fit: layout
	@mkdir -p build
	signoff sim signoff/gulpix.toml sequence --corner typical --out build/model_fit > build/model_fit.log 2>&1; \
	    status=$$?; tail -n 3 build/model_fit.log; exit $$status

$(MODEL_FIT):
	$(MAKE) model-fit

model-records: model-thresholds model-dac model-staircase

model-thresholds: $(MODEL_FIT)
	$(PYTHON) -m model.records thresholds $(MODEL_FIT) build/model_thresholds.txt

model-dac: $(MODEL_FIT)
	$(PYTHON) -m model.records dac $(MODEL_FIT) build/model_dac.txt

model-staircase: $(MODEL_FIT)
	$(PYTHON) -m model.records staircase $(MODEL_FIT) build/model_staircase.txt

gmid:
	$(PYTHON) scripts/gmid.py

# ---------------------------------------------------------------------------
# Sequencer: testbenches in Icarus, OpenROAD flow and its picture
# ---------------------------------------------------------------------------

logic:
	$(PYTHON) tb/run.py

flow:
	$(PYTHON) flow/run.py
	$(PYTHON_EXE) flow/plot.py

lock:
	signoff lock

clean:
	rm -rf build
