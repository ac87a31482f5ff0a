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

HD := build/lib/sky130_fd_sc_hd
HDLL := build/lib/sky130_fd_sc_hdll
SG13G2 := build/lib/sg13g2_stdcell

.PHONY: characterize test install library paths mapping step-records corners hdll hdll-corners ihp ihp-corners bench full shipped-decks extracted model-sets hdll-extracted

# Install, then characterise the tt library into build/lib/sky130_fd_sc_hd/tt
characterize: install library

library:
	$(STEP) characterisation $(PYTHON) -m emrix characterize --corner tt $(EMRIX_JOBS)

# Start the step records of a test run afresh
step-records:
	@mkdir -p build
	rm -f $(STEP_RECORDS)

# Characterise and prove the tt library, run the bench, whose kept templates the template fault reads, and
# sign the library off. Then the samples of the other libraries and corners, then the tests, which read every
# written library, and the list of open items
test: step-records library
	$(STEP) playback $(PYTHON) -m emrix playback --corner tt $(EMRIX_JOBS)
	$(STEP) receivers $(PYTHON) -m emrix receivers --corner tt $(EMRIX_JOBS)
	$(STEP) lint $(PYTHON) -m emrix lint --strict $(HD)/tt/*.lib
	$(STEP) paths $(PYTHON) -m emrix paths --corner tt $(EMRIX_JOBS)
	$(STEP) mapping $(PYTHON) -m emrix map $(HD)/tt/*.lib
	$(MAKE) --no-print-directory bench
	$(STEP) signoff signoff run signoff/emrix.toml | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "make: signoff ended without PASS or OPEN"; exit 1; }
	$(MAKE) --no-print-directory corners
	$(MAKE) --no-print-directory hdll
	$(MAKE) --no-print-directory hdll-corners
	$(MAKE) --no-print-directory ihp
	$(MAKE) --no-print-directory ihp-corners
	$(MAKE) --no-print-directory extracted
	$(MAKE) --no-print-directory hdll-extracted
	$(STEP) pytest $(PYTHON) -m pytest -q
	@if [ -f signoff/pending ]; then echo "Open items in signoff/pending:"; cat signoff/pending; else echo "make: signoff/pending is missing"; exit 1; fi
	@size=$$(du -sb build | cut -f1); echo "build/ holds $$size bytes"; \
	if [ "$$size" -gt $(BUILD_LIMIT_BYTES) ]; then echo "make: build/ passes 1 GB"; exit 1; fi

# Characterise, prove and lint one sample configuration: $(1) names it, $(2) is its library folder
define sample
	$(STEP) characterisation_$(1) $(PYTHON) -m emrix characterize --config configs/$(1).toml $(EMRIX_JOBS)
	$(STEP) playback_$(1) $(PYTHON) -m emrix playback --config configs/$(1).toml $(EMRIX_JOBS)
	$(STEP) receivers_$(1) $(PYTHON) -m emrix receivers --config configs/$(1).toml $(EMRIX_JOBS)
	$(STEP) lint_$(1) $(PYTHON) -m emrix lint --strict $(2)/*.lib
endef

# Run one signoff configuration whole; fails unless its last line is PASS or OPEN
define signoff_whole
	$(STEP) signoff_$(1) signoff run signoff/$(1).toml | tee build/signoff_$(1).log
	@tail -n 1 build/signoff_$(1).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "make: signoff of $(1) ended without PASS or OPEN"; exit 1; }
endef

# Run one signoff configuration whole that judges a corner left out of the others, whose
# verdict stays FAIL while that corner misses the kit median
define signoff_measured
	$(STEP) signoff_$(1) signoff run signoff/$(1).toml > build/signoff_$(1).log || true
	@tail -n 1 build/signoff_$(1).log
endef

# Every library at every corner on its full grid, proved and signed off, with the step
# records that the corner reports read. make test runs samples of these instead
full: step-records shipped-decks
	$(call sample,tt,$(HD)/tt)
	$(call sample,ss,$(HD)/ss)
	$(call sample,ff,$(HD)/ff)
	$(call sample,hdll_tt,$(HDLL)/tt)
	$(call sample,hdll_ss,$(HDLL)/ss)
	$(call sample,hdll_ff,$(HDLL)/ff)
	$(call sample,ihp_typ,$(SG13G2)/typ)
	$(call sample,ihp_slow,$(SG13G2)/slow)
	$(call sample,ihp_fast,$(SG13G2)/fast)
	$(call sample,tt_extracted,$(HD)/tt_extracted)
	$(call sample,ss_extracted,$(HD)/ss_extracted)
	$(call sample,ff_extracted,$(HD)/ff_extracted)
	$(call sample,hdll_tt_extracted,$(HDLL)/tt_extracted)
	$(call sample,hdll_ss_extracted,$(HDLL)/ss_extracted)
	$(call sample,hdll_ff_extracted,$(HDLL)/ff_extracted)
	$(call signoff_whole,emrix)
	$(call signoff_whole,emrix_corners_full)
	$(call signoff_whole,emrix_hdll_full)
	$(call signoff_whole,emrix_hdll_corners_full)
	$(call signoff_whole,emrix_ihp_full)
	$(call signoff_whole,emrix_ihp_corners_full)
	$(call signoff_whole,emrix_extracted_full)
	$(call signoff_whole,emrix_hdll_extracted_full)
	$(call signoff_measured,emrix_ss_full)
	$(call signoff_measured,emrix_hdll_ss_full)
	$(call signoff_measured,emrix_extracted_corners_full)
	$(call signoff_measured,emrix_hdll_extracted_corners_full)

# The model-set study: the hd cells on the extracted view at tt, ss and ff with the kit's older
# model set, benched against the combined set and measured against the kit. Run it after make
# full. The benches write both libraries of each corner again, so signoff runs after them.
# signoff's reference check exits 1 while a corner misses 10%, as the study expects, and 2 on an error
model-sets:
	$(STEP) characterisation_tt_extracted_ngspice $(PYTHON) -m emrix characterize --config configs/model_sets/tt_extracted_ngspice.toml $(EMRIX_JOBS)
	$(STEP) characterisation_ss_extracted_ngspice $(PYTHON) -m emrix characterize --config configs/model_sets/ss_extracted_ngspice.toml $(EMRIX_JOBS)
	$(STEP) characterisation_ff_extracted_ngspice $(PYTHON) -m emrix characterize --config configs/model_sets/ff_extracted_ngspice.toml $(EMRIX_JOBS)
	$(STEP) bench_tt_model_sets $(PYTHON) -m emrix bench configs/tt_extracted.toml configs/model_sets/tt_extracted_ngspice.toml $(EMRIX_JOBS)
	$(STEP) bench_ss_model_sets $(PYTHON) -m emrix bench configs/ss_extracted.toml configs/model_sets/ss_extracted_ngspice.toml $(EMRIX_JOBS)
	$(STEP) bench_ff_model_sets $(PYTHON) -m emrix bench configs/ff_extracted.toml configs/model_sets/ff_extracted_ngspice.toml $(EMRIX_JOBS)
	$(call signoff_whole,emrix_extracted_full)
	$(call signoff_measured,emrix_extracted_corners_full)
	$(STEP) signoff_study_model_sets signoff run signoff/study_model_sets.toml --only reference > build/signoff_study_model_sets.log || [ $$? -eq 1 ]
	@tail -n 1 build/signoff_study_model_sets.log
	$(STEP) report_model_sets $(PYTHON) -m emrix report model_sets

# The hd ss and ff samples, signed off by signoff/emrix_corners.toml
corners:
	$(call sample,ss_sample,$(HD)/ss_sample)
	$(STEP) mapping_ss_sample $(PYTHON) -m emrix map $(HD)/ss_sample/*.lib
	$(call sample,ff_sample,$(HD)/ff_sample)
	$(STEP) mapping_ff_sample $(PYTHON) -m emrix map $(HD)/ff_sample/*.lib
	$(call signoff_whole,emrix_corners)

# The hdll sample at tt: clkinv_8 and ebufn_2, signed off by signoff/emrix_hdll.toml. An inverter and a
# three-state buffer cannot form the adder, so emrix map maps the driver bus of synth/driver4.v onto them
hdll:
	$(call sample,hdll_tt_sample,$(HDLL)/tt_sample)
	$(STEP) mapping_hdll_tt_sample $(PYTHON) -m emrix map $(HDLL)/tt_sample/*.lib
	$(call signoff_whole,emrix_hdll)

# The hdll sample at ff, signed off by signoff/emrix_hdll_corners.toml; ss stays out
# until its tables pass, as signoff/pending says
hdll-corners:
	$(call sample,hdll_ff_sample,$(HDLL)/ff_sample)
	$(STEP) mapping_hdll_ff_sample $(PYTHON) -m emrix map $(HDLL)/ff_sample/*.lib
	$(call signoff_whole,emrix_hdll_corners)

# Time the chains of chains/ in OpenSTA against ngspice; fails when a stage misses the bound
paths: library
	$(PYTHON) -m emrix paths --corner tt

# Map the adder onto every full library written so far and check its function
mapping:
	$(PYTHON) -m emrix map $(wildcard build/lib/*/tt/*.lib build/lib/*/ss/*.lib build/lib/*/ff/*.lib build/lib/*/typ/*.lib build/lib/*/slow/*.lib build/lib/*/fast/*.lib)

# Keep the templates as shipped, which the bench and the template fault of the tt signoff compare with
shipped-decks:
	rm -rf build/bench/shipped_decks
	mkdir -p build/bench
	cp -r emrix/decks build/bench/shipped_decks

# Bench the CI sample against two option candidates, one corner candidate and the
# templates kept in build/bench/shipped_decks, which the template fault compares with
# emrix/decks; then prove the cache key on a copy of the kit
bench: shipped-decks
	$(STEP) bench_reltol $(PYTHON) -m emrix bench configs/bench_sample.toml configs/reltol_sample.toml $(EMRIX_JOBS)
	$(STEP) bench_maxstep $(PYTHON) -m emrix bench configs/bench_sample.toml configs/maxstep_sample.toml $(EMRIX_JOBS)
	$(STEP) bench_ss $(PYTHON) -m emrix bench configs/bench_sample.toml configs/ss_bench_sample.toml $(EMRIX_JOBS)
	$(STEP) bench_templates $(PYTHON) -m emrix bench configs/shipped_sample.toml configs/bench_sample.toml --name templates $(EMRIX_JOBS)
	$(STEP) cache_proof $(PYTHON) -m emrix cache-proof configs/bench_sample.toml $(EMRIX_JOBS)

# The sg13g2 sample at typ: sg13g2_inv_8 and sg13g2_ebufn_2, signed off by signoff/emrix_ihp.toml.
# Like the hdll samples, these two cells take the driver bus in place of the adder
ihp:
	$(call sample,ihp_typ_sample,$(SG13G2)/typ_sample)
	$(STEP) mapping_ihp_typ_sample $(PYTHON) -m emrix map $(SG13G2)/typ_sample/*.lib
	$(call signoff_whole,emrix_ihp)

# The extracted view's sample at tt, from the kit's layout, signed off by signoff/emrix_extracted.toml,
# where signoff simulates its own C-only extraction
extracted:
	$(STEP) extract_tt_extracted_sample $(PYTHON) -m emrix extract --config configs/tt_extracted_sample.toml $(EMRIX_JOBS)
	$(call sample,tt_extracted_sample,$(HD)/tt_extracted_sample)
	$(call signoff_whole,emrix_extracted)

# The hdll sample on the extracted view at tt, each cell cut from the library's GDS, signed off by
# signoff/emrix_hdll_extracted.toml, where signoff simulates its own C-only extraction
hdll-extracted:
	$(STEP) extract_hdll_tt_extracted_sample $(PYTHON) -m emrix extract --config configs/hdll_tt_extracted_sample.toml $(EMRIX_JOBS)
	$(call sample,hdll_tt_extracted_sample,$(HDLL)/tt_extracted_sample)
	$(call signoff_whole,emrix_hdll_extracted)

# The sg13g2 samples at slow and fast, signed off by signoff/emrix_ihp_corners.toml
ihp-corners:
	$(call sample,ihp_slow_sample,$(SG13G2)/slow_sample)
	$(STEP) mapping_ihp_slow_sample $(PYTHON) -m emrix map $(SG13G2)/slow_sample/*.lib
	$(call sample,ihp_fast_sample,$(SG13G2)/fast_sample)
	$(STEP) mapping_ihp_fast_sample $(PYTHON) -m emrix map $(SG13G2)/fast_sample/*.lib
	$(call signoff_whole,emrix_ihp_corners)

# Install EMRIX and its test tools into the python3 on PATH
install:
	$(PYTHON) -m pip install -e ".[test]"
