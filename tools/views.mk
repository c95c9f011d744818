# Views of one variant beyond the netlists (issue 6): xschem symbol/schematic and the
# Verilog-A behavioural model. Included by the top Makefile.

XSCHEMRC := $(IHP)/libs.tech/xschem/xschemrc

# The generator writes $(CELL).sch/.sym together with the netlists (see `generate`).
$(B)/$(CELL).sch $(B)/$(CELL).sym: $(B)/$(CELL).spice

# CI: the schematic netlisted by xschem equals the generator's netlist (topology and sizes).
.PHONY: test-views-xschem
test-views-xschem: $(B)/$(CELL).sch $(B)/$(CELL).spice
	$(PY) tools/xschem_compare.py $(B)/$(CELL).sch $(B)/$(CELL).spice --ihp $(IHP) --workdir $(B)/xschem_net

TEST_DEPS += test-views-xschem
