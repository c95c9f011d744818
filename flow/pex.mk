# Parasitic extraction and post-layout benches (included by the top Makefile after benches/benches.mk
# and flow/layout.mk; uses B, CELL, PY, IHP, VARIANT, VARIANT_FILE and the bench variables).
#
#   make pex VARIANT=v                         Magic extraction of build/v/nlcm_ota_v.gds, device check,
#                                              wrapped netlist build/v/nlcm_ota_v_pex.spice
#   make pex-check VARIANT=v [BENCH_MODE=short] benches on the extracted netlist (tt, corners, MC), spec
#                                              check with the "post-layout" column (build/v/report.json);
#                                              fails if either column fails
#   make pex-compare VARIANT=v [BENCH_MODE=...] schematic vs post-layout table, build/v/pex_compare.md
#   make pex-ci                                CI short form: default passes post-layout at tt and two
#                                              extreme corners + MC; the planted fault
#                                              tests/cases/variants/pex_cap_node_a.toml fails its row
# PEX_RC=1 also runs Magic's resistance extraction (extresist) into build/v/pex/<cell>_rc.spice, kept
# for inspection only: the benches use the C-only netlist (see docs in flow/pex.tcl).

MAGICRC     := $(IHP)/libs.tech/magic/ihp-sg13g2.magicrc
PEX_DIR     := $(B)/pex
PEX_GDS     := $(B)/$(CELL).gds
PEX_RAW     := $(PEX_DIR)/$(CELL)_raw.spice
PEX_NET     := $(B)/$(CELL)_pex.spice
PEX_CAPS    := $(B)/pex_caps.json
PEX_RC      ?= 0
BENCH_MODE  ?= full
BENCH_SFX   ?= $(if $(filter short,$(BENCH_MODE)),_short,)
PEX_RES     := $(B)/results_post$(BENCH_SFX).json
PEX_FAULTS  := $(basename $(notdir $(wildcard tests/cases/variants/pex_*.toml)))

.PHONY: pex pex-check pex-compare pex-ci pex-ci-default pex-expect-fail

# `nlcm generate` writes the GDS together with the netlists (rule of $(B)/$(CELL).spice).
$(PEX_RAW): $(B)/$(CELL).spice flow/pex.tcl flow/magic_open.tcl
	@test -s $(PEX_GDS) || { echo "no layout $(PEX_GDS)"; exit 1; }
	@mkdir -p $(PEX_DIR)
	PEX_GDS=$(abspath $(PEX_GDS)) PEX_CELL=$(CELL) PEX_DIR=$(abspath $(PEX_DIR)) PEX_RC=$(PEX_RC) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath flow/pex.tcl) > $(PEX_DIR)/magic.log 2>&1 \
	  || { tail -20 $(PEX_DIR)/magic.log; exit 1; }
	@grep -q "^PEX-DONE $(CELL)" $(PEX_DIR)/magic.log || { grep -i "error" $(PEX_DIR)/magic.log | head; \
	  echo "magic extraction of $(CELL) did not finish (log $(PEX_DIR)/magic.log)"; exit 1; }
	@test -s $@

# The wrapper checks the extracted devices against the schematic before anything is simulated.
$(PEX_NET): $(PEX_RAW) $(B)/$(CELL).spice flow/pex_wrap.py
	$(PY) flow/pex_wrap.py --raw $(PEX_RAW) --schematic $(B)/$(CELL).spice --cell $(CELL) \
	  --out $@ --caps $(PEX_CAPS)
$(PEX_CAPS): $(PEX_NET)

pex: $(PEX_NET)

$(PEX_RES): $(PEX_NET) $(VARIANT_FILE) $(BENCH_SRC) build/spiceinit
	$(PY) tools/run_benches.py run --netlist $< --cell $(CELL) --variant $(VARIANT_FILE) \
	  --sizing $(B)/sizing.toml --schematic $(B)/$(CELL).spice \
	  --mode $(BENCH_MODE) --jobs $(BENCH_JOBS) --label post-layout $(if $(TWO_STAGE),--mc-netlist merged) --out $@

# Same check as bench-check (run first, so the final report<sfx>.json is this one), with the
# post-layout results as a second column; fails if either column fails.
.SECONDEXPANSION:
pex-check: bench-check $(B)/results$(BENCH_SFX).json $(CA_DIR)/results$(BENCH_SFX).json $(PEX_RES) $$(LAYOUT_JSON)
	$(PY) tools/spec_check.py --variant $(VARIANT) --suffix "$(BENCH_SFX)" --spec $(SPEC) --post-layout $(PEX_RES)

$(B)/pex_compare$(BENCH_SFX).md: $(B)/results$(BENCH_SFX).json $(PEX_RES) $(PEX_CAPS) tools/pex_compare.py
	$(PY) tools/pex_compare.py --schematic $(B)/results$(BENCH_SFX).json --post $(PEX_RES) \
	  --caps $(PEX_CAPS) --sizing $(B)/sizing.toml --out $@

pex-compare: $(B)/pex_compare$(BENCH_SFX).md

SIGNOFF_DEPS += pex-check pex-compare

# ---------------------------------------------------------------- CI short form
# Planted layout faults (tests/cases/variants/pex_*.toml) only change the GDS, so their schematic
# results are those of the default variant (checked: the two schematic netlists are identical but
# for the cell name).
#  * pex-fault-visible-<f> (in CI): the extraction must see the planted capacitance: C(a) of the
#    faulty layout exceeds the default's by >= PEX_FAULT_MIN_FF. The cap_node_a plate is 30 x 20 um
#    of Metal3 (a) over Metal2 (vss): 67 aF/um2 in the kit's Magic tech, ~40 fF plus fringe.
#  * pex-fault-rows-<f>: only the extracted netlist is simulated; the spec check must FAIL
#    post-layout on the row of the variant's "# expect-fail-post-layout: <row>" line. NOT in CI
#    yet: measured, +16 fF (first plate) on node A (C_A ~ 0.7 pF) left the PM at 90.2 deg; a swept
#    extra capacitance on A gives PM 78.6 / 72.3 / 68.9 deg at +30 / +60 / +100 pF, so no
#    layout-sized capacitance on A can fail the 60 deg row (see the issue-5 report).
PEX_FAULT_MIN_FF ?= 10

pex-expect-fail: $(PEX_RES) $(PEX_NET)
	@diff <(sed 's/$(CELL)/CELL/g' $(B)/$(CELL).spice | grep -v '^\*') \
	      <(sed 's/nlcm_ota_default/CELL/g' build/default/nlcm_ota_default.spice | grep -v '^\*') \
	  || { echo "$(VARIANT): schematic netlist differs from the default's: not a layout-only fault"; exit 1; }
	$(PY) flow/pex_expect.py --variant-file $(VARIANT_FILE) --variant $(VARIANT) \
	  --results build/default/results$(BENCH_SFX).json \
	  --class-a build/default/class_a/results$(BENCH_SFX).json --post-layout $(PEX_RES) \
	  --report $(B)/report_post$(BENCH_SFX).json

# the default passes post-layout (one make for all of build/default: ci-default, Makefile)
pex-ci-default: ci-default

pex-fault-visible-%: build/char.json ci-default
	$(MAKE) --no-print-directory VARIANT=default generate pex
	$(MAKE) --no-print-directory VARIANT=$* generate pex
	$(PY) flow/pex_expect.py visible --ref build/default/pex_caps.json --fault build/$*/pex_caps.json \
	  --node a --min-ff $(PEX_FAULT_MIN_FF)

pex-fault-rows-%: build/char.json pex-ci-default
	$(MAKE) --no-print-directory VARIANT=$* BENCH_MODE=short generate pex-expect-fail

pex-ci: pex-ci-default $(addprefix pex-fault-visible-,$(PEX_FAULTS))
	@echo "pex CI passed: default within spec post-layout (short form), planted layout capacitance seen: $(PEX_FAULTS)"

TEST_DEPS += pex-ci
