# Views of one variant beyond the netlists (issue 6): xschem symbol/schematic and the
# Verilog-A behavioural model. Included by the top Makefile.

XSCHEMRC := $(IHP)/libs.tech/xschem/xschemrc

# The generator writes $(CELL).sch/.sym together with the netlists (see `generate`).
$(B)/$(CELL).sch $(B)/$(CELL).sym: $(B)/$(CELL).spice

# CI: the schematic netlisted by xschem equals the generator's netlist (topology and sizes: MOS, and
# the two-stage's MIM capacitor and rhigh resistor).
.PHONY: test-views-xschem test-views-xschem-ts
test-views-xschem: $(B)/$(CELL).sch $(B)/$(CELL).spice
	$(PY) tools/xschem_compare.py $(B)/$(CELL).sch $(B)/$(CELL).spice --ihp $(IHP) --workdir $(B)/xschem_net

# The same on the two-stage, in its own make; in `make test` after ci-ts-generate (Makefile), the one make
# that generates build/ts_cl160 (no two makes writing it at once). Alone: make VARIANT=ts_cl160 test-views-xschem
test-views-xschem-ts: ci-ts-generate
	$(MAKE) --no-print-directory VARIANT=ts_cl160 generate test-views-xschem

TEST_DEPS += test-views-xschem test-views-xschem-ts

# ---------------------------------------------------------------- Verilog-A behavioural model
# Parameters measured on the transistor netlist, written into Verilog-A, compiled with OpenVAF. CI
# compares model and transistors. The NL-CM: tools/model_extract.py, tools/veriloga_write.py (one
# state). The two-stage (TWO_STAGE): tools/model_extract_ts.py, tools/veriloga_write_ts.py (two
# stages, the RC Miller branch, the push-pull output; internal node d1 probed by name).
MODEL_EXTRACT := $(if $(TWO_STAGE),tools/model_extract_ts.py,tools/model_extract.py)
MODEL_WRITE   := $(if $(TWO_STAGE),tools/veriloga_write_ts.py,tools/veriloga_write.py)
MODEL_PY := tools/model_benches.py tools/model_extract.py $(if $(TWO_STAGE),tools/model_extract_ts.py)

$(B)/model_params.json: $(B)/$(CELL).spice $(VARIANT_FILE) build/spiceinit $(MODEL_PY) | .venv/stamp
	$(PY) $(MODEL_EXTRACT) --variant $(VARIANT_FILE) --spice $(B)/$(CELL).spice --cell $(CELL) \
	  --out $@ --work $(B)/model_extract

$(B)/$(CELL).va: $(B)/model_params.json tools/veriloga_write.py $(MODEL_WRITE) $(MODEL_PY)
	$(PY) $(MODEL_WRITE) $< -o $@

$(B)/$(CELL).osdi: $(B)/$(CELL).va
	openvaf $< -o $@.tmp.osdi >/dev/null && mv $@.tmp.osdi $@

.PHONY: model test-model test-model-ts
model: $(B)/$(CELL).osdi

test-model: $(B)/$(CELL).osdi $(B)/$(CELL).spice build/spiceinit
	$(PY) tools/model_compare.py --variant $(VARIANT_FILE) --spice $(B)/$(CELL).spice --osdi $(B)/$(CELL).osdi \
	  --cell $(CELL) --planted --json $(B)/model_compare.json --work $(B)/model_compare
	$(if $(filter default,$(VARIANT)),$(PY) tools/va_example.py --osdi $(B)/$(CELL).osdi --compare $(B)/model_compare.json)

# CI: the two-stage's model against its transistors, with its planted faults (Miller capacitor
# halved, first-stage law x0.8, output limits halved). After ci-ts-generate (Makefile), which
# generates the ts_cl160 netlist (no two makes writing it at once).
test-model-ts: ci-ts-generate
	$(MAKE) --no-print-directory VARIANT=ts_cl160 test-model

SIGNOFF_DEPS += $(B)/$(CELL).osdi
TEST_DEPS += test-model test-model-ts
