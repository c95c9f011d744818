# uplift-mirror: `make` signs off the default variant, `make test` runs every test.
# EDA tools and $PDK_ROOT come with the machine; the Python venv and crates are installed here.

SHELL       := /bin/bash
VARIANT     ?= default
VARIANT_FILE ?= $(firstword $(wildcard variants/$(VARIANT).toml variants/family/$(VARIANT).toml variants/compare/$(VARIANT).toml tests/cases/variants/$(VARIANT).toml))
B           := build/$(VARIANT)
# Planted faults ([faults] tables) are test inputs: nlcm and the hand sizing refuse them unless told
# --test-faults, which is passed for the variant files under tests/cases/ only.
TEST_FAULTS  = $(if $(filter tests/cases/%,$(VARIANT_FILE)),--test-faults)
PY          := .venv/bin/python
NLCM        := target/release/nlcm
# The two-stage OTA (issue 11, topology two_stage) has its own hand sizing, cell prefix, class-A reference
# and specification table; everything else of the flow is shared.
TOPOLOGY    := $(if $(VARIANT_FILE),$(shell sed -n 's/^topology *= *"\([a-z_]*\)".*/\1/p' $(VARIANT_FILE)))
TWO_STAGE   := $(filter two_stage,$(TOPOLOGY))
CELL_PREFIX := $(if $(TWO_STAGE),ts_ota_,nlcm_ota_)
CELL        := $(CELL_PREFIX)$(VARIANT)
SPEC        := $(if $(TWO_STAGE),spec/two_stage.toml,spec/spec.toml)
NPROC       := $(shell nproc)
# ngspice processes per bench runner: make's own -jN when given (make -j3 runs three), else one per core
MAKE_JOBS   := $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS)))
# The Rust toolchain, found as .ci/run finds it (issue 31): rustup keeps its toolchains in root's home, so with
# HOME elsewhere (an empty HOME) `cargo` finds no default toolchain. When cargo does not run, RUSTUP_HOME (unless
# set) and PATH point at root's, and a cargo that still does not run stops make here, naming the fix.
ROOT_HOME   := $(shell getent passwd root | cut -d: -f6)
ifneq ($(shell cargo --version >/dev/null 2>&1 && echo ok),ok)
  ifeq ($(origin RUSTUP_HOME),undefined)
    ifneq ($(wildcard $(ROOT_HOME)/.rustup),)
      export RUSTUP_HOME := $(ROOT_HOME)/.rustup
    endif
  endif
  ifneq ($(wildcard $(ROOT_HOME)/.cargo/bin/cargo),)
    export PATH := $(ROOT_HOME)/.cargo/bin:$(PATH)
  endif
  ifneq ($(shell cargo --version >/dev/null 2>&1 && echo ok),ok)
    $(error cargo does not run (RUSTUP_HOME=$(RUSTUP_HOME), HOME=$(HOME)): set RUSTUP_HOME to the folder that holds the Rust toolchains (root's is $(ROOT_HOME)/.rustup) and put cargo on PATH, as .ci/run does)
  endif
endif

# no terminal colour codes in logs (OpenVAF colours even into a pipe)
export NO_COLOR := 1
PDK_ROOT    ?= /opt/pdk
export PDK_ROOT
# The machine's default PDK is sky130A; every ngspice run here needs the IHP kit.
export PDK  := ihp-sg13g2
IHP         := $(PDK_ROOT)/ihp-sg13g2

.PHONY: all signoff test venv generate sizing clean tools-check
.DELETE_ON_ERROR:

all: signoff

# ---------------------------------------------------------------- set-up
# Once per make command: the top-level make checks the tools; its sub-makes (MAKELEVEL > 0) were started by a make
# that already did (measured: 49 sub-makes of `make test` ran it again, 54 CPU-s; `make -C` from elsewhere is a
# top-level make and checks).
tools-check:
	@if [ "$(MAKELEVEL)" = "0" ]; then tools/tools_check.sh $(IHP); fi

venv: .venv/stamp
.venv/stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

$(NLCM): Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)
	cargo build --release --locked -q
	@touch $@

# ngspice init with absolute kit paths (the kit's own .spiceinit depends on $$PDK).
build/spiceinit: | tools-check
	@mkdir -p build
	sed 's#\$$PDK_ROOT/\$$PDK#$(IHP)#g' $(IHP)/libs.tech/ngspice/.spiceinit > $@.tmp
	@# one thread per ngspice: parallelism is across runs (make -j, --jobs); idle OpenMP threads spin
	echo 'set num_threads=1' >> $@.tmp && mv $@.tmp $@

# ---------------------------------------------------------------- hand analysis and netlists
build/char.json: sizing/characterise.py build/spiceinit .venv/stamp
	$(PY) sizing/characterise.py --spiceinit build/spiceinit --out $@

sizing: $(B)/sizing.toml
ifeq ($(TWO_STAGE),)
$(B)/sizing.toml: $(VARIANT_FILE) sizing/nlcm_hand.py build/char.json .venv/stamp $(NLCM)
	@test -n "$(VARIANT_FILE)" || { echo "no variant file for VARIANT=$(VARIANT)"; exit 1; }
	$(NLCM) check $(VARIANT_FILE) $(TEST_FAULTS) >/dev/null 2>&1 || $(NLCM) check $(VARIANT_FILE) $(TEST_FAULTS)
	$(PY) sizing/nlcm_hand.py --variant $(VARIANT_FILE) --char build/char.json --out $@ $(TEST_FAULTS)
else
# two_stage_hand.py sizes the OTA and its class-A reference at once (hand netlists kept in $(B)/hand for
# reference; the benches run the generator's netlists)
$(B)/sizing.toml: $(VARIANT_FILE) sizing/two_stage_hand.py build/char.json .venv/stamp $(NLCM)
	$(NLCM) check $(VARIANT_FILE) $(TEST_FAULTS) >/dev/null 2>&1 || $(NLCM) check $(VARIANT_FILE) $(TEST_FAULTS)
	@mkdir -p $(B)/hand $(B)/class_a
	$(PY) sizing/two_stage_hand.py --variant $(VARIANT_FILE) --char build/char.json --out-dir $(B)/hand \
	  --class-a-variant $(B)/class_a/$(VARIANT)_class_a.toml $(TEST_FAULTS)
	cp $(B)/hand/$(VARIANT)_class_a_sizing.toml $(B)/class_a/sizing.toml
	cp $(B)/hand/$(VARIANT)_sizing.toml $@
endif

generate: $(B)/$(CELL).spice
$(B)/$(CELL).spice: $(VARIANT_FILE) $(B)/sizing.toml $(NLCM)
	$(NLCM) generate $(VARIANT_FILE) --sizing $(B)/sizing.toml --out $(B) --area-max $(LAYOUT_AREA_MAX) $(TEST_FAULTS)

$(B)/.spiceinit: build/spiceinit
	@mkdir -p $(B); cp $< $@

# ---------------------------------------------------------------- parts owned by their folders
-include benches/benches.mk
-include flow/layout.mk
-include flow/pex.mk
-include tools/views.mk
-include tools/family.mk
-include tools/compare.mk
-include flow/tile.mk
-include tools/crosscheck.mk
-include flow/lvs_use.mk

# Sign-off: the preview first (seconds: the hand analysis's rows and the drawn area; a refusal ends it there,
# with a suggestion checked by the hand analysis and the drawn area), then every part, then the run's record
# ($(B)/signoff_run.json, tools/run_stamp.py, so that the datasheet stamps this run), then the datasheet, which is
# written even when a row fails (FAIL rows shown), then one verdict line (tools/verdict.py, last; it writes the
# record again with the verdict and the whole run's wall time). The parts' output passes tools/watch_fail.sh:
# the first step that breaks leaves $(B)/.stop, the bench runners stop between runs, and the verdict names it.
.PHONY: signoff-parts datasheet datasheet-build report-post-layout preview
# Nothing changed since the last sign-off (every file it measured up to date, its verdict newer than all of
# them): say so with that verdict and its exit code, and run nothing (issue 31).
SIGNOFF_FILES = $(B)/$(CELL).spice $(B)/results.json $(CA_DIR)/results.json $(LAYOUT_JSON) $(PEX_RES) \
                $(B)/$(CELL).osdi $(if $(TWO_STAGE),,$(XC_OUT))
signoff:
	@if [ -f $(B)/signoff.verdict ] && $(MAKE) -q -o tools-check --no-print-directory $(SIGNOFF_FILES) 2>/dev/null \
	    && [ -z "$$(find $(SIGNOFF_FILES) -newer $(B)/signoff.verdict 2>/dev/null)" ]; then \
	  read -r rc line < $(B)/signoff.verdict; \
	  echo "nothing changed since the sign-off of $$(date -r $(B)/signoff.verdict '+%Y-%m-%d %H:%M'): $$line"; exit $$rc; fi; \
	t0=$$(date +%s); mkdir -p $(B); rm -f $(B)/.stop $(B)/signoff.verdict; \
	echo "signoff of $(VARIANT): [1/3] set-up and preview (the first time also the generator's build and the kit's device characterisation, about 3 min)"; \
	if ! $(MAKE) --no-print-directory preview > $(B)/preview.log 2>&1; then cat $(B)/preview.log; \
	  $(PY) tools/verdict.py --variant $(VARIANT) --build $(patsubst %/,%,$(dir $(B))) --t0 $$t0 --preview $(B)/preview.log; \
	  exit 1; fi; \
	tail -n 3 $(B)/preview.log; rc=0; \
	echo "signoff of $(VARIANT): [2/3] benches, layout checks, extraction, cross-check, model (every line: $(B)/signoff-parts.log)"; \
	SIGNOFF_STOP=$(CURDIR)/$(B)/.stop $(MAKE) --no-print-directory signoff-parts 2>&1 \
	  | tools/watch_fail.sh $(B)/.stop | tee $(B)/signoff-parts.log | tools/terse.sh; rc=$${PIPESTATUS[0]}; \
	if [ $$rc -ne 0 ] && [ $(PEX_RES) -nt $(B)/$(CELL).gds ]; then $(MAKE) --no-print-directory report-post-layout || true; fi; \
	echo "signoff of $(VARIANT): [3/3] datasheet ($(B)/datasheet/)"; \
	$(PY) tools/run_stamp.py record --dir $(B) --t0 $$t0 --rc $$rc \
	  || echo "signoff of $(VARIANT): the run's record $(B)/signoff_run.json not written (the datasheet's stamp says not recorded)"; \
	$(MAKE) --no-print-directory datasheet-build > $(B)/datasheet.log 2>&1 || { rc=1; tail -n 5 $(B)/datasheet.log; }; \
	line=$$($(PY) tools/verdict.py --variant $(VARIANT) --build $(patsubst %/,%,$(dir $(B))) --t0 $$t0 --rc $$rc \
	  --log $(B)/signoff-parts.log --stop $(B)/.stop) \
	  || rc=1; echo "$$line"; echo "$$rc $$line" > $(B)/signoff.verdict; exit $$rc

# Fail fast (seconds, no bench): the hand analysis's predicted rows and the drawn area (tools/preview.py).
preview: build/char.json build/family_char.json $(NLCM) .venv/stamp
	@test -n "$(VARIANT_FILE)" || { echo "no variant file for VARIANT=$(VARIANT)"; exit 1; }
	@$(PY) tools/preview.py --variant $(VARIANT_FILE) $(TEST_FAULTS)

# Issue 31: the preview over K = 1 ... 4 in steps of 0.5 at each load class, never a traceback, every row
# printed, a refusal with a suggestion that passes its own preview (tests/preview_sweep.py)
preview-sweep: build/char.json build/family_char.json $(NLCM) .venv/stamp
	$(PY) tests/preview_sweep.py --out build/preview_sweep
TEST_DEPS += preview-sweep
.PHONY: preview-sweep

signoff-parts: generate $(SIGNOFF_DEPS)

# A schematic row that fails stops pex-check (it waits for bench-check), and its report would lack the
# post-layout column; when the post-layout benches did run on the current layout, the sign-off of a failing
# variant still reports both columns (the gate's verdict is the same FAIL).
report-post-layout:
	$(PY) tools/spec_check.py --variant $(VARIANT) --suffix "$(BENCH_SFX)" --spec $(SPEC) --post-layout $(PEX_RES)

datasheet-build:
	$(PY) tools/datasheet.py --variant $(VARIANT) --out $(B)/datasheet

# The committed datasheet (docs/datasheets/<variant>.md + small PNGs), after a sign-off.
datasheet:
	$(PY) tools/datasheet.py --variant $(VARIANT) --out docs/datasheets

# ---------------------------------------------------------------- tests
# Every step runs even when an earlier one failed, so that a failing run still ends with the unmet list;
# the test record (build/test_record.json: the parts that passed, for this tree) is written only when every
# part passed, and the unmet list's checks that need a test run are judged on it.
# The cargo tests and the unit tests are parts like the others: under -j they run beside the flow's parts (-k:
# one failing part does not stop the rest).
test: .venv/stamp $(NLCM) build/spiceinit build/char.json build/family_char.json generate
	@rm -f build/test_record.json; rc=0; \
	$(MAKE) --no-print-directory -k test-parts || rc=1; \
	if [ $$rc -eq 0 ]; then $(PY) tools/unmet.py record --passed "cargo unittest $(TEST_DEPS)"; \
	  echo "make test: every part passed (cargo, unittest, $(TEST_DEPS))"; else echo "make test: FAILED"; fi; \
	$(PY) tools/unmet.py check --ci --test-deps "$(TEST_DEPS)" || rc=1; exit $$rc

# Each folder's .mk adds its CI checks to TEST_DEPS (short benches, DRC/LVS, planted faults).
# The default variant's short-form results are read by the bench, layout, PEX and tile parts. One make
# builds them (ci-default) and every part that reads them waits for it: two makes writing build/default
# at once under make -j$(nproc) broke a CI run (stop 16: layout.json written by three makes at once).
# The tile's chains need only the class-A reference (ci-default-class-a), so they start at once.
.PHONY: test-parts ci-default ci-default-class-a ci-ts-generate
ci-default-class-a: build/char.json
	$(MAKE) --no-print-directory VARIANT=default BENCH_MODE=short generate build/default/class_a/results_short.json

ci-default: ci-default-class-a
	$(MAKE) --no-print-directory VARIANT=default BENCH_MODE=short generate pex-check pex-compare layout-signoff

# the two-stage's netlists (ts_cl160), written once; its benches, xschem check and model check then run
# beside each other (each writes its own files)
ci-ts-generate: build/char.json
	$(MAKE) --no-print-directory VARIANT=ts_cl160 generate

# the longest serial chains first (the tile's), so that under -j the short parts fill the other cores
.PHONY: cargo-tests unit-tests
cargo-tests: $(NLCM)
	cargo test --release --locked -q
unit-tests: .venv/stamp $(NLCM) build/spiceinit build/char.json build/family_char.json generate
	$(PY) tools/run_unittests.py
test-parts: $(filter tile-ci,$(TEST_DEPS)) $(filter test-model-ts,$(TEST_DEPS)) unit-tests cargo-tests \
  $(filter-out tile-ci test-model-ts,$(TEST_DEPS))
	@echo "all test parts passed: $(TEST_DEPS)"

clean:
	rm -rf build

# ---------------------------------------------------------------- the unmet list (tools/unmet.py, spec/unmet.toml)
.PHONY: unmet release print-test-deps
print-test-deps:
	@echo $(TEST_DEPS)

unmet: .venv/stamp
	$(PY) tools/unmet.py check

release: .venv/stamp
	$(PY) tools/unmet.py release
