# EMRIX install and test

SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c
PYTHON := python3
BUILD_LIMIT_BYTES := 1000000000

# make hdll JOBS=2 runs at most two ngspice processes (default: one a core)
JOBS_OPTION = $(if $(JOBS),--jobs $(JOBS))

.PHONY: characterize test install library paths mapping hdll hdll-corners ihp ihp-corners

# Install, then characterise the tt library into build/lib/sky130_fd_sc_hd/tt
characterize: install library

library:
	$(PYTHON) -m emrix characterize --corner tt

# Run the hdll and sg13g2 samples, the tests, the CCS proofs, then signoff, then list the open items
test: library
	$(MAKE) --no-print-directory hdll
	$(MAKE) --no-print-directory hdll-corners
	$(MAKE) --no-print-directory ihp
	$(MAKE) --no-print-directory ihp-corners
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

# Characterise, prove and lint the hdll samples of the corners given, sign off each
# signoff configuration given whole, then print the core-seconds of all it ran
define hdll_samples
	@mkdir -p build; \
	for corner in $(1); do \
	    config=configs/hdll_$${corner}_sample.toml; \
	    $(PYTHON) -m emrix characterize --config $$config $(JOBS_OPTION); \
	    $(PYTHON) -m emrix playback --config $$config $(JOBS_OPTION); \
	    $(PYTHON) -m emrix receivers --config $$config $(JOBS_OPTION); \
	    $(PYTHON) -m emrix lint --strict build/lib/sky130_fd_sc_hdll/$${corner}_sample/*.lib; \
	done; \
	for name in $(2); do \
	    signoff run signoff/$$name.toml | tee build/signoff_$$name.log; \
	    tail -n 1 build/signoff_$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' \
	        || { echo "make: signoff of $$name ended without PASS or OPEN"; exit 1; }; \
	done; \
	times > build/$@.times; \
	awk 'NR == 2 { split($$1, user_time, "m"); split($$2, system_time, "m"); \
	     printf "$@: %.0f core-seconds\n", user_time[1] * 60 + user_time[2] + system_time[1] * 60 + system_time[2] }' \
	    build/$@.times
endef

# The hdll sample at tt: clkinv_8 and ebufn_2, signed off by signoff/emrix_hdll.toml
hdll:
	$(call hdll_samples,tt,emrix_hdll)

# The hdll sample at ff, signed off by signoff/emrix_hdll_corners.toml; ss stays out
# until its tables pass, as signoff/pending says
hdll-corners:
	$(call hdll_samples,ff,emrix_hdll_corners)

# Characterise, prove and lint the sg13g2 samples of the corners given, run the third
# argument, sign off each signoff configuration given whole, then print the core-seconds
# of all it ran
define ihp_samples
	@mkdir -p build; \
	for corner in $(1); do \
	    config=configs/ihp_$${corner}_sample.toml; \
	    $(PYTHON) -m emrix characterize --config $$config $(JOBS_OPTION); \
	    $(PYTHON) -m emrix playback --config $$config $(JOBS_OPTION); \
	    $(PYTHON) -m emrix receivers --config $$config $(JOBS_OPTION); \
	    $(PYTHON) -m emrix lint --strict build/lib/sg13g2_stdcell/$${corner}_sample/*.lib; \
	done; \
	$(3) \
	for name in $(2); do \
	    signoff run signoff/$$name.toml | tee build/signoff_$$name.log; \
	    tail -n 1 build/signoff_$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' \
	        || { echo "make: signoff of $$name ended without PASS or OPEN"; exit 1; }; \
	done; \
	times > build/$@.times; \
	awk 'NR == 2 { split($$1, user_time, "m"); split($$2, system_time, "m"); \
	     printf "$@: %.0f core-seconds\n", user_time[1] * 60 + user_time[2] + system_time[1] * 60 + system_time[2] }' \
	    build/$@.times
endef

IHP_TESTS := tests/test_ihp.py tests/test_ihp_cache.py tests/test_ihp_current_unit.py tests/test_ihp_library.py \
	tests/test_ihp_report.py

# The sg13g2 sample at typ: sg13g2_inv_8 and sg13g2_ebufn_2 with the sg13g2 tests,
# signed off by signoff/emrix_ihp.toml
ihp:
	$(call ihp_samples,typ,emrix_ihp,$(PYTHON) -m pytest -q $(IHP_TESTS);)

# The sg13g2 samples at slow and fast with their Z check, signed off by
# signoff/emrix_ihp_corners.toml
ihp-corners:
	$(call ihp_samples,slow fast,emrix_ihp_corners,$(PYTHON) -m pytest -q tests/test_ihp_corners.py;)

# Install EMRIX and its test tools into the python3 on PATH
install:
	$(PYTHON) -m pip install -e ".[test]"
