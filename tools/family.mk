# The variant family (issue 10): K in {1, 2, 4} x load class {10, 47, 160} pF. Included by the top Makefile.
#
#   make -jN family          choose 2Ib and lengths by hand analysis (sizing/family.py -> variants/family/),
#                            sign off all nine in parallel (each member: `make signoff`, build/<member>/),
#                            commit-ready datasheets (docs/datasheets/<member>.md) and the overview
#                            docs/family.md (tools/family.py); fails if any member fails a row.
#   make family-variants     only the variant files (hand analysis; seconds)
#   make family-ci           CI short form: one member per K and per load class (the diagonal) through
#                            generate, kit DRC, both LVS, GR.1, the short benches and the gate
# A member's bench runs use FAMILY_BENCH_JOBS ngspice processes (outside make's job server). With 1,
# the 8-core family run left its last-started member (k4_cl160) alone for its whole bench time on one
# core, 15 min after the other eight had finished; with 4 the stragglers finish on the cores the others
# freed, and while all nine run the oversubscription costs little (ngspice is CPU-bound, ~100 MB each).

FAMILY_K          := 1 2 4
FAMILY_CL         := 10 47 160
FAMILY_MEMBERS    := $(foreach k,$(FAMILY_K),$(foreach c,$(FAMILY_CL),k$(k)_cl$(c)))
FAMILY_CI_MEMBERS ?= k1_cl10 k2_cl47 k4_cl160
FAMILY_BENCH_JOBS ?= 4
FAMILY_DIR        := build/family

.PHONY: family family-variants family-variants-check family-signoffs family-report family-ci

build/family_char.json: sizing/family.py sizing/characterise.py build/spiceinit .venv/stamp
	$(PY) sizing/family.py char --spiceinit build/spiceinit --out $@

family-variants: build/char.json build/family_char.json .venv/stamp $(NLCM)
	@mkdir -p $(FAMILY_DIR)
	$(PY) sizing/family.py write --char build/char.json --lchar build/family_char.json \
	  --dir variants/family --json $(FAMILY_DIR)/choices.json

# All nine committed member files against the hand analysis of today (tests/test_family.py, in make test,
# re-derives only the diagonal).
family-variants-check: build/char.json build/family_char.json .venv/stamp $(NLCM)
	@rm -rf $(FAMILY_DIR)/check && mkdir -p $(FAMILY_DIR)/check
	$(PY) sizing/family.py write --char build/char.json --lchar build/family_char.json --dir $(FAMILY_DIR)/check
	diff -r variants/family $(FAMILY_DIR)/check && echo "family-variants-check: the nine member files are the hand analysis's choice"
	$(PY) -m unittest tests.test_family

# Each member's verdict is recorded (build/family/<m>.rc) and the others go on; family-report judges:
# a member without a report (its sign-off did not reach the gate) or whose datasheet was not written fails
# it, named, after the overview is written.
family-signoff-%:
	@mkdir -p $(FAMILY_DIR) build/$*; rm -f $(FAMILY_DIR)/$*.rc; t0=$$(date +%s); \
	$(MAKE) --no-print-directory -k signoff VARIANT=$* BENCH_JOBS=$(FAMILY_BENCH_JOBS) > build/$*/signoff.log 2>&1; \
	rc=$$?; echo "$$rc $$(( $$(date +%s) - t0 ))" > $(FAMILY_DIR)/$*.rc; \
	echo "family: $* signoff rc=$$rc in $$(( $$(date +%s) - t0 )) s (build/$*/signoff.log)"

family-signoffs: $(addprefix family-signoff-,$(FAMILY_MEMBERS))

family-report:
	@rc=0; for m in $(FAMILY_MEMBERS); do \
	  if [ ! -f build/$$m/report.json ]; then echo "family: FAIL: no datasheet for $$m (no build/$$m/report.json)"; rc=1; \
	  elif ! $(PY) tools/datasheet.py --variant $$m --out docs/datasheets >/dev/null; then \
	    echo "family: FAIL: no datasheet for $$m (tools/datasheet.py exited non-zero)"; rc=1; fi; done; \
	$(PY) tools/family.py --members "$(FAMILY_MEMBERS)" --out docs/family.md || rc=1; exit $$rc

family: 
	@t0=$$(date +%s); \
	$(MAKE) --no-print-directory family-variants && $(MAKE) --no-print-directory family-signoffs; \
	$(MAKE) --no-print-directory family-report; rc=$$?; \
	echo "family: wall time $$(( $$(date +%s) - t0 )) s on -j$(or $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS))),?)"; exit $$rc

# ---------------------------------------------------------------- CI short form
family-ci-%: build/char.json
	$(MAKE) --no-print-directory VARIANT=$* BENCH_MODE=short generate layout-signoff bench-check

family-ci: $(addprefix family-ci-,$(FAMILY_CI_MEMBERS))
	@echo "family CI passed: $(FAMILY_CI_MEMBERS) generated, DRC/LVS/GR.1 clean, short benches within spec"

TEST_DEPS += family-ci
