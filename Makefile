# EMRIX install and test

SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c
PYTHON := python3
BUILD_LIMIT_BYTES := 1000000000

.PHONY: characterize test install library paths mapping ihp ihp-library

# Install, then characterise the tt library into build/lib/sky130_fd_sc_hd/tt
characterize: install library

library:
	$(PYTHON) -m emrix characterize --corner tt

# Run the tests, the CCS proofs, then signoff, then list the open items
test: library ihp-library
	$(PYTHON) -m pytest -q
	$(PYTHON) -m emrix playback --corner tt
	$(PYTHON) -m emrix receivers --corner tt
	$(PYTHON) -m emrix lint --strict build/lib/sky130_fd_sc_hd/tt/*.lib
	$(PYTHON) -m emrix paths --corner tt
	$(PYTHON) -m emrix map build/lib/sky130_fd_sc_hd/tt/*.lib
	signoff run signoff/emrix.toml | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "make: signoff ended without PASS or OPEN"; exit 1; }
	$(MAKE) --no-print-directory ihp
	@if [ -f signoff/pending ]; then echo "Open items in signoff/pending:"; cat signoff/pending; else echo "make: signoff/pending is missing"; exit 1; fi
	@size=$$(du -sb build | cut -f1); echo "build/ holds $$size bytes"; \
	if [ "$$size" -gt $(BUILD_LIMIT_BYTES) ]; then echo "make: build/ passes 1 GB"; exit 1; fi

# Time the chains of chains/ in OpenSTA against ngspice; fails when a stage misses the bound
paths: library
	$(PYTHON) -m emrix paths --corner tt

# Map the adder onto every written library and check its function
mapping:
	$(PYTHON) -m emrix map build/lib/sky130_fd_sc_hd/tt/*.lib

# Characterise the sg13g2 CI sample, sg13g2_inv_8 and sg13g2_ebufn_2 at typ
IHP_SAMPLE := configs/ihp_typ_sample.toml
IHP_LIBRARY := build/lib/sg13g2_stdcell/typ_sample/emrix_sg13g2_stdcell_typ_1p20V_25C.lib

# make ihp JOBS=N runs N ngspice workers (default: the number of cores)
IHP_JOBS := $(if $(JOBS),--jobs $(JOBS),)

ihp-library:
	$(PYTHON) -m emrix characterize --config $(IHP_SAMPLE) $(IHP_JOBS)

# Prove the sg13g2 sample and sign it off whole, then print the core-seconds of the
# shell's children, which are every step of the target
ihp:
	$(PYTHON) -m emrix characterize --config $(IHP_SAMPLE) $(IHP_JOBS); \
	$(PYTHON) -m pytest -q tests/test_ihp.py tests/test_ihp_cache.py tests/test_ihp_current_unit.py tests/test_ihp_library.py tests/test_ihp_report.py; \
	$(PYTHON) -m emrix playback --config $(IHP_SAMPLE) $(IHP_JOBS); \
	$(PYTHON) -m emrix receivers --config $(IHP_SAMPLE) $(IHP_JOBS); \
	$(PYTHON) -m emrix lint --strict $(IHP_LIBRARY); \
	signoff run signoff/emrix_ihp_sample.toml | tee build/signoff_ihp.log; \
	tail -n 1 build/signoff_ihp.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "make: sg13g2 signoff ended without PASS or OPEN"; exit 1; }; \
	echo "make: ihp core-seconds of its steps (user and system, from bash times):"; times

# Install EMRIX and its test tools into the python3 on PATH
install:
	$(PYTHON) -m pip install -e ".[test]"
