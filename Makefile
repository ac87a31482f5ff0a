# EMRIX install and test

SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c
PYTHON := python3
BUILD_LIMIT_BYTES := 1000000000

.PHONY: characterize test install library paths mapping

# Install, then characterise the tt library into build/lib/sky130_fd_sc_hd/tt
characterize: install library

library:
	$(PYTHON) -m emrix characterize --corner tt

# Run the tests, the CCS proofs, then signoff, then list the open items
test: library
	$(PYTHON) -m pytest -q
	$(PYTHON) -m emrix playback --corner tt
	$(PYTHON) -m emrix receivers --corner tt
	$(PYTHON) -m emrix lint --strict build/lib/sky130_fd_sc_hd/tt/*.lib
	$(PYTHON) -m emrix paths --corner tt
	$(PYTHON) -m emrix map build/lib/sky130_fd_sc_hd/tt/*.lib
	signoff run signoff/emrix.toml | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "make: signoff ended without PASS or OPEN"; exit 1; }
	@if [ -f signoff/pending ]; then echo "Open items in signoff/pending:"; cat signoff/pending; else echo "make: signoff/pending is missing"; exit 1; fi
	@size=$$(du -sb build | cut -f1); echo "build/ holds $$size bytes"; \
	if [ "$$size" -gt $(BUILD_LIMIT_BYTES) ]; then echo "make: build/ passes 1 GB"; exit 1; fi

# Time the chains of chains/ in OpenSTA against ngspice; fails when a stage misses the bound
paths: library
	$(PYTHON) -m emrix paths --corner tt

# Map the adder onto every written library and check its function
mapping:
	$(PYTHON) -m emrix map build/lib/sky130_fd_sc_hd/tt/*.lib

# Install EMRIX and its test tools into the python3 on PATH
install:
	$(PYTHON) -m pip install -e ".[test]"
