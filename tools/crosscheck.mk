# Cross-check (issue 21): every datasheet figure measured a second way (tools/crosscheck.py, benches/xc_*.cir).
# Included by the top Makefile (uses its PY, B, CELL, VARIANT, VARIANT_FILE, CA_DIR of benches/benches.mk).
#
#   make crosscheck VARIANT=v   full form, part of the sign-off of a class-AB variant (build/v/results.json,
#                               class_a/results.json and the gate's build/v/report.json): the second decks at
#                               every process x temperature condition -> build/v/crosscheck.json and
#                               build/v/crosscheck_full.md (make crosscheck-doc: docs/crosscheck/v_full.md)
#   make crosscheck-ci          CI short form of the default: the second decks at tt 27 C and at the cold, slow
#                               corner (ss -40 C, every bench) against build/default/results_short.json and
#                               report_short.json, then the four planted faults (each re-judged on the stored
#                               second runs, without simulating) must each be caught on its figure
TEST_DEPS += crosscheck-ci

# 2 ngspice processes: the second decks of one condition are ~12 s each (the converged slew deck is the
# longest); the short form takes ~30 s on 2 cores, beside the other test parts
XC_JOBS     ?= 2
XC_SRC      := tools/crosscheck.py $(wildcard benches/xc_*.cir) tools/run_benches.py tools/benchplan.py \
               tools/spec_check.py tools/datasheet.py
XC_CI_CONDS := tt_27,ss_m40
XC_FAULTS   := gbw_x2 slew_swap offset_sign typ_as_worst
XC_CI_OUT   := build/default/crosscheck_short.json

.PHONY: crosscheck crosscheck-ci crosscheck-ci-run

# The report is the gate's (bench-check / pex-check of the sign-off); a report older than the results it
# judges is refused here, as the datasheet refuses it.
crosscheck: $(B)/results.json $(CA_DIR)/results.json $(B)/$(CELL).spice $(XC_SRC) build/spiceinit
	@test -f $(B)/report.json && test ! $(B)/results.json -nt $(B)/report.json || \
	  { echo "crosscheck: $(B)/report.json missing or older than results.json: run make signoff VARIANT=$(VARIANT)"; exit 1; }
	$(PY) tools/crosscheck.py run --netlist $(B)/$(CELL).spice --cell $(CELL) --variant $(VARIANT_FILE) \
	  --results $(B)/results.json --report $(B)/report.json --class-a-results $(CA_DIR)/results.json \
	  --conditions all-pvt --jobs $(XC_JOBS) --out $(B)/crosscheck.json --md $(B)/crosscheck_full.md

# The full sign-off of a class-AB variant holds every figure a second way at every process x temperature
# corner, after its gate (the two-stage's pairs are a later issue's); `make crosscheck-doc` copies the page to
# docs/crosscheck/<v>_full.md, as `make datasheet` does the datasheet.
crosscheck-signoff: bench-check
	$(MAKE) --no-print-directory crosscheck
crosscheck-doc:
	cp $(B)/crosscheck_full.md docs/crosscheck/$(VARIANT)_full.md
SIGNOFF_DEPS += $(if $(TWO_STAGE),,crosscheck-signoff)
.PHONY: crosscheck-signoff crosscheck-doc

# after ci-default: the one make that writes build/default (results_short.json, the class-A results and the
# gate's report_short.json); the markdown of CI stays in build/ (the committed docs/crosscheck/ page is
# written by hand runs)
crosscheck-ci-run: ci-default
	$(PY) tools/crosscheck.py run --netlist build/default/nlcm_ota_default.spice --cell nlcm_ota_default \
	  --variant variants/default.toml --results build/default/results_short.json \
	  --report build/default/report_short.json --class-a-results build/default/class_a/results_short.json \
	  --conditions $(XC_CI_CONDS) --jobs $(XC_JOBS) --out $(XC_CI_OUT) --md build/default/crosscheck_short.md

crosscheck-fault-%: crosscheck-ci-run
	$(PY) tools/crosscheck.py plant --fault $* --crosscheck $(XC_CI_OUT) --scratch build/default/xc_plant/$*

crosscheck-ci: crosscheck-ci-run $(addprefix crosscheck-fault-,$(XC_FAULTS))
	@echo "crosscheck CI passed: the default's short form agrees a second way at $(XC_CI_CONDS); planted faults caught: $(XC_FAULTS)"
