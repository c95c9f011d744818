# Cross-check (issue 21): every datasheet figure measured a second way (tools/crosscheck.py, benches/xc_*.cir).
# Included by the top Makefile (uses its PY, B, CELL, VARIANT, VARIANT_FILE, CA_DIR of benches/benches.mk).
#
#   make crosscheck VARIANT=v   full form, part of the sign-off of a class-AB variant (build/v/results.json,
#                               class_a/results.json and the gate's build/v/report.json): the second decks at
#                               every process x temperature condition -> build/v/crosscheck.json and
#                               build/v/crosscheck_full.md (make crosscheck-doc: docs/crosscheck/v_full.md)
#   make crosscheck-ci          CI short form on the corners of the design space (issue 30): the default at tt 27 C
#                               and ss -40 C, and k1_cl10, k4_cl10, k4_cl160, ts_cl160 and the user's K = 3, 47 pF
#                               variant (tests/cases/variants/xc_k3_cl47.toml) at tt 27 C, each against its own
#                               short-form results and gate report; then the fixed list of planted faults
#                               (tests/faults/crosscheck_damage.py: deliberate test bugs on copies of the results
#                               and report, judged again on the stored second runs) must each be caught
TEST_DEPS += crosscheck-ci

# 2 ngspice processes: the second decks of one condition take 1-20 s each (the two-stage's small step is
# the longest)
XC_JOBS     ?= 2
XC_SRC      := tools/crosscheck.py $(wildcard benches/xc_*.cir) tools/run_benches.py tools/benchplan.py \
               tools/spec_check.py tools/datasheet.py
XC_CI_DESIGNS := default k1_cl10 k4_cl10 k4_cl160 ts_cl160 xc_k3_cl47
# conditions of the CI form: the issue-21 pair for the default, tt 27 C for the others
xc_conds = $(if $(filter default,$1),tt_27$(comma)ss_m40,tt_27)
comma := ,

.PHONY: crosscheck crosscheck-ci crosscheck-short

# The report is the gate's (bench-check / pex-check of the sign-off); a report older than the results it
# judges is refused here, as the datasheet refuses it. A file target: a sign-off with nothing changed does not
# run it again (issue 31); the gate's report is rewritten by every sign-off from the same results, so it is not
# a prerequisite (the specification table is).
XC_OUT := $(B)/crosscheck.json
# kept when the cross-check FAILs (exit 1): the datasheet and the verdict read its failures
.PRECIOUS: $(XC_OUT)
crosscheck: $(XC_OUT)
$(XC_OUT): $(B)/results.json $(CA_DIR)/results.json $(B)/$(CELL).spice $(VARIANT_FILE) $(SPEC) $(XC_SRC) build/spiceinit
	@test -f $(B)/report.json && test ! $(B)/results.json -nt $(B)/report.json || \
	  { echo "crosscheck: $(B)/report.json missing or older than results.json: run make signoff VARIANT=$(VARIANT)"; exit 1; }
	$(PY) tools/crosscheck.py run --netlist $(B)/$(CELL).spice --cell $(CELL) --variant $(VARIANT_FILE) \
	  --results $(B)/results.json --report $(B)/report.json --class-a-results $(CA_DIR)/results.json \
	  --conditions all-pvt --jobs $(XC_JOBS) --out $@ --md $(B)/crosscheck_full.md

# The full sign-off of a class-AB variant holds every figure a second way at every process x temperature
# corner, after its gate; `make crosscheck-doc` copies the page to docs/crosscheck/<v>_full.md, as
# `make datasheet` does the datasheet.
crosscheck-signoff: bench-check
	$(MAKE) --no-print-directory crosscheck
crosscheck-doc:
	cp $(B)/crosscheck_full.md docs/crosscheck/$(VARIANT)_full.md
SIGNOFF_DEPS += $(if $(TWO_STAGE),,crosscheck-signoff)
.PHONY: crosscheck-signoff crosscheck-doc

# The short form of one design whose short-form results, class-A results and gate report exist (written by
# the make that ran its benches), then its planted faults. XC_CONDS: the conditions.
XC_CONDS ?= tt_27
crosscheck-short:
	$(PY) tools/crosscheck.py run --netlist $(B)/$(CELL).spice --cell $(CELL) --variant $(VARIANT_FILE) \
	  --results $(B)/results_short.json --report $(B)/report_short.json \
	  --class-a-results $(CA_DIR)/results_short.json --conditions $(XC_CONDS) --jobs $(XC_JOBS) \
	  --out $(B)/crosscheck_short.json --md $(B)/crosscheck_short.md
	$(PY) tests/faults/crosscheck_damage.py --crosscheck $(B)/crosscheck_short.json --scratch $(B)/xc_faults

# Which make writes a design's short-form results (one writer per build folder: the cross-check waits for it):
# the default's CI chain, the two-stage's bench CI, the family's CI members; the others' own chain below.
xc_results_by = $(if $(filter default,$1),ci-default,$(if $(filter ts_cl160,$1),bench-ci-ts,$(if \
                $(filter $1,$(FAMILY_CI_MEMBERS)),family-ci-$1,crosscheck-bench-$1)))

crosscheck-bench-%: build/char.json
	$(MAKE) --no-print-directory VARIANT=$* BENCH_MODE=short generate layout-signoff bench-check

.SECONDEXPANSION:
crosscheck-ci-%: $$(call xc_results_by,$$*)
	$(MAKE) --no-print-directory VARIANT=$* XC_CONDS=$(call xc_conds,$*) crosscheck-short

crosscheck-ci: $(addprefix crosscheck-ci-,$(XC_CI_DESIGNS))
	@echo "crosscheck CI passed: $(XC_CI_DESIGNS) agree a second way (short form), each design's planted faults caught"
