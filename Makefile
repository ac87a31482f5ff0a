# EMRIX install and test

SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c
PYTHON := python3
BUILD_LIMIT_BYTES := 1000000000

# Time each step of the tests into build/ci_steps.jsonl
STEP := $(PYTHON) scripts/ci_step.py
STEP_RECORDS := build/ci_steps.jsonl

# Give JOBS=N to cap the ngspice workers of each step (default: the number of cores)
JOBS ?=
EMRIX_JOBS := $(if $(JOBS),--jobs $(JOBS))

.PHONY: characterize test install library paths mapping step-records corners

# Install, then characterise the tt library into build/lib/tt
characterize: install library

library:
	$(STEP) characterisation $(PYTHON) -m emrix characterize --corner tt $(EMRIX_JOBS)

# Start the step records of a test run afresh
step-records:
	rm -f $(STEP_RECORDS)

# Run the tests, the CCS proofs, then signoff, then list the open items
test: step-records library
	$(STEP) pytest $(PYTHON) -m pytest -q
	$(STEP) playback $(PYTHON) -m emrix playback --corner tt $(EMRIX_JOBS)
	$(STEP) receivers $(PYTHON) -m emrix receivers --corner tt $(EMRIX_JOBS)
	$(STEP) lint $(PYTHON) -m emrix lint --strict build/lib/tt/*.lib
	$(STEP) paths $(PYTHON) -m emrix paths --corner tt $(EMRIX_JOBS)
	$(STEP) mapping $(PYTHON) -m emrix map build/lib/tt/*.lib
	$(STEP) signoff signoff run signoff/emrix.toml | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "make: signoff ended without PASS or OPEN"; exit 1; }
	$(MAKE) corners
	@if [ -f signoff/pending ]; then echo "Open items in signoff/pending:"; cat signoff/pending; else echo "make: signoff/pending is missing"; exit 1; fi
	@size=$$(du -sb build | cut -f1); echo "build/ holds $$size bytes"; \
	if [ "$$size" -gt $(BUILD_LIMIT_BYTES) ]; then echo "make: build/ passes 1 GB"; exit 1; fi

# Characterise the ss and ff samples, prove them, and run signoff on both corners
corners:
	$(STEP) characterisation_ss_sample $(PYTHON) -m emrix characterize --config configs/ss_sample.toml $(EMRIX_JOBS)
	$(STEP) playback_ss_sample $(PYTHON) -m emrix playback --config configs/ss_sample.toml $(EMRIX_JOBS)
	$(STEP) receivers_ss_sample $(PYTHON) -m emrix receivers --config configs/ss_sample.toml $(EMRIX_JOBS)
	$(STEP) lint_ss_sample $(PYTHON) -m emrix lint --strict build/lib/ss_sample/*.lib
	$(STEP) characterisation_ff_sample $(PYTHON) -m emrix characterize --config configs/ff_sample.toml $(EMRIX_JOBS)
	$(STEP) playback_ff_sample $(PYTHON) -m emrix playback --config configs/ff_sample.toml $(EMRIX_JOBS)
	$(STEP) receivers_ff_sample $(PYTHON) -m emrix receivers --config configs/ff_sample.toml $(EMRIX_JOBS)
	$(STEP) lint_ff_sample $(PYTHON) -m emrix lint --strict build/lib/ff_sample/*.lib
	$(STEP) signoff_corners signoff run signoff/emrix_corners.toml | tee build/signoff_corners.log
	@tail -n 1 build/signoff_corners.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "make: signoff of the corners ended without PASS or OPEN"; exit 1; }

# Time the chains of chains/ in OpenSTA against ngspice; fails when a stage misses the bound
paths: library
	$(PYTHON) -m emrix paths --corner tt

# Map the adder onto every written library and check its function
mapping:
	$(PYTHON) -m emrix map build/lib/tt/*.lib

# Install EMRIX and its test tools into the python3 on PATH
install:
	$(PYTHON) -m pip install -e ".[test]"
