# EMRIX install and test

SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c
PYTHON := python3
BUILD_LIMIT_BYTES := 1000000000

# ngspice workers of the corner samples; empty takes every core
JOBS :=
jobs = $(if $(JOBS),--jobs $(JOBS))

# Print the processor time of a step, its own and that of every process it waited for
timed = TIMEFORMAT='core-seconds of $(1): %3U user + %3S system'; time

.PHONY: characterize test install library paths mapping corners

# Install, then characterise the tt library into build/lib/tt
characterize: install library

library:
	$(PYTHON) -m emrix characterize --corner tt

# Run the tests, the CCS proofs, then signoff, then list the open items
test: library
	$(PYTHON) -m pytest -q
	$(PYTHON) -m emrix playback --corner tt
	$(PYTHON) -m emrix receivers --corner tt
	$(PYTHON) -m emrix lint --strict build/lib/tt/*.lib
	$(PYTHON) -m emrix paths --corner tt
	$(PYTHON) -m emrix map build/lib/tt/*.lib
	signoff run signoff/emrix.toml | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "make: signoff ended without PASS or OPEN"; exit 1; }
	$(MAKE) corners
	@if [ -f signoff/pending ]; then echo "Open items in signoff/pending:"; cat signoff/pending; else echo "make: signoff/pending is missing"; exit 1; fi
	@size=$$(du -sb build | cut -f1); echo "build/ holds $$size bytes"; \
	if [ "$$size" -gt $(BUILD_LIMIT_BYTES) ]; then echo "make: build/ passes 1 GB"; exit 1; fi

# Characterise the ss and ff samples, prove them, and run signoff on both corners
corners:
	$(call timed,ss_sample characterisation) $(PYTHON) -m emrix characterize --config configs/ss_sample.toml $(jobs)
	$(call timed,ss_sample playback) $(PYTHON) -m emrix playback --config configs/ss_sample.toml $(jobs)
	$(call timed,ss_sample receivers) $(PYTHON) -m emrix receivers --config configs/ss_sample.toml $(jobs)
	$(PYTHON) -m emrix lint --strict build/lib/ss_sample/*.lib
	$(call timed,ff_sample characterisation) $(PYTHON) -m emrix characterize --config configs/ff_sample.toml $(jobs)
	$(call timed,ff_sample playback) $(PYTHON) -m emrix playback --config configs/ff_sample.toml $(jobs)
	$(call timed,ff_sample receivers) $(PYTHON) -m emrix receivers --config configs/ff_sample.toml $(jobs)
	$(PYTHON) -m emrix lint --strict build/lib/ff_sample/*.lib
	$(call timed,signoff of the samples) signoff run signoff/emrix_corners.toml | tee build/signoff_corners.log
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
