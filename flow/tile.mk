# The multi-channel tile (issue 12; included by the top Makefile, uses its NLCM, PY, IHP).
#
#   make tile [TILE=tile8_default]    generate build/<tile>/: nlcm_tile_<tile>.{spice,cdl,gds,lef,sym,json}
#                                     (tiles/<tile>.toml or tests/cases/tiles/<tile>.toml; the channel
#                                     variant's sizing is made first)
#   make tile-check [TILE=...]        fill (flow/fill.py), the kit's full DRC deck WITH density on the
#                                     filled tile (0 violations), the same deck on the unfilled tile
#                                     (must fail on density rules only: the planted "fill removed"),
#                                     KLayout LVS (hierarchical) and Magic + Netgen LVS of the filled
#                                     tile; build/<tile>/tile_check.json
#   make tile-expect-fail TILE=tile8_<fault>
#                                     planted fault: the checks on its "# tile-expect-fail:" line
#                                     must FAIL, every other check pass
#   make fill-ota-check [VARIANT=v]   the same fill and density checks on the single OTA cell
#                                     (build/fill_<v>/)
#   make tile-pex [TILE=...]          Magic extraction of the whole filled tile, flat, every coupling
#                                     capacitance kept (cthresh 0): build/<tile>/pex/<cell>_pex.spice,
#                                     the couplings between channels in build/<tile>/coupling.json
#   make tile-op / tile-op-post       the tile's operating point, every channel a follower
#                                     (tools/tile_op.py): Iq of the tile, spread of the channels'
#                                     currents, each channel's offset; on the schematic netlist / on
#                                     the extraction of the filled tile (after tile-check)
#   make tile-datasheet [TILE=...]    build/<tile>/datasheet/<tile>.md from build/<tile>/ (after the above);
#                                     make tile-datasheet-doc copies it to docs/datasheets/<tile>.md
#   make tile-mc / tile-mc-post       Monte Carlo of the tile's operating point (tools/tile_mc.py):
#                                     every channel's offset (|mean| + 3 sigma) and Iq against the
#                                     spec rows, the tile's Iq; channel spread reported
#   make tile-rows / tile-rows-post   the fixed table's per-channel rows (GBW, PM, DC gain, Iq, offset, slew
#                                     ratio) for every channel over the bench plan's grid (tools/tile_rows.py;
#                                     TILE_ROWS_MODE=full|short, TILE_ROWS_CONDS, TILE_ROWS_BENCH=loop,step)
#   make tile-rows-mc / -mc-post      every channel's GBW and PM over TILE_MC_RUNS mismatch runs (pm_mc per
#                                     channel; channel-to-channel GBW / PM spread reported)
#   make tile-xtalk / tile-fault      reports: crosstalk of a 400 mV step on channel 3; channel 3's
#                                     output shorted to each rail, the other channels' shifts
#   make tile-lef-check               the LEF in KLayout: outline, pins, every pin on the boundary
#   make tile-sym-check               the xschem symbol against the subcircuit (xschem netlists it)
#   make tile-signoff [TILE=...]      all of the above in order (the gates fail it; xtalk and fault are
#                                     reports), then the datasheet page build/<tile>/datasheet/<tile>.md
#   make tile-ci                      CI: filled OTA and tile clean, fill removed caught by density,
#                                     every tile fault caught

TILE        ?= tile8_default
TILE_FILE   := $(firstword $(wildcard tiles/$(TILE).toml tests/cases/tiles/$(TILE).toml))
TILE_DIR    := build/$(TILE)
TILE_CELL   := nlcm_tile_$(TILE)
TILE_CHAN   = $(shell sed -n 's/^channel *= *"\(.*\)".*/\1/p' $(TILE_FILE))
TILE_VFILE  = $(firstword $(wildcard variants/$(TILE_CHAN).toml tests/cases/variants/$(TILE_CHAN).toml))
# planted faults (a [faults] table in the tile or its channel's variant) only for tests/cases/ inputs
TILE_TEST_FAULTS = $(if $(filter tests/cases/%,$(TILE_FILE) $(TILE_VFILE)),--test-faults)
# the channel's quiescent-current limit (spec row iq) sets the stated quiescent IR drop
TILE_IQ_UA  := $(shell python3 -c 'import tomllib;print(next(r["limit"] for r in tomllib.load(open("spec/spec.toml","rb"))["row"] if r["id"]=="iq"))')
TILE_SRC    := tools/tile_op.py flow/fill.py flow/block_drc.py flow/tile_check.py flow/magic_lvs.tcl flow/magic_open.tcl flow/check_steps.py flow/lvs_check.py flow/netgen_check.py
TILE_FAULTS := $(basename $(notdir $(wildcard tests/cases/tiles/tile8_*.toml)))
TILE_FAULTS := $(filter-out tile8_default,$(TILE_FAULTS))
# the files each tile tool imports (tools/ and flow/ are their folders), listed by every rule that runs it
TILE_BENCH_PY := tools/tile_bench.py tools/run_benches.py tools/benchplan.py
TILE_OP_PY    := tools/tile_op.py $(TILE_BENCH_PY)
TILE_MC_PY    := tools/tile_mc.py $(TILE_OP_PY)
TILE_ROWS_PY  := tools/tile_rows.py tools/spec_check.py tools/variant_files.py $(TILE_OP_PY)
TILE_XTALK_PY := tools/tile_xtalk.py $(TILE_BENCH_PY)
TILE_LEF_PY   := flow/tile_lef_check.py flow/lef_check.py flow/check_cli.py
TILE_DS_PY    := tools/tile_datasheet.py tools/run_stamp.py

.PHONY: tile-ci-default tile-signoff tile tile-check tile-expect-fail fill-ota-check tile-ci tile-pex tile-extract tile-op tile-op-post tile-sym-check tile-datasheet tile-mc tile-mc-post tile-xtalk tile-fault tile-lef-check

tile: $(TILE_DIR)/$(TILE_CELL).gds
$(TILE_DIR)/$(TILE_CELL).gds: $(TILE_FILE) $(NLCM) build/char.json
	@test -n "$(TILE_FILE)" || { echo "no tile file for TILE=$(TILE)"; exit 1; }
	@test -n "$(TILE_VFILE)" || { echo "$(TILE_FILE): no variant file for channel '$(TILE_CHAN)'"; exit 1; }
	@# the tile's own checks first: a refused tile leaves nothing behind (not even its channel's sizing)
	$(NLCM) check $(TILE_FILE) $(TILE_TEST_FAULTS) >/dev/null 2>&1 || $(NLCM) check $(TILE_FILE) $(TILE_TEST_FAULTS)
	$(MAKE) --no-print-directory VARIANT=$(TILE_CHAN) sizing
	$(NLCM) tile $(TILE_FILE) --variant $(TILE_VFILE) --sizing build/$(TILE_CHAN)/sizing.toml \
	  --iq-ua $(TILE_IQ_UA) --out $(TILE_DIR) $(TILE_TEST_FAULTS)

tile-check: $(TILE_DIR)/$(TILE_CELL).gds $(TILE_SRC)
	python3.13 flow/tile_check.py --dir $(TILE_DIR) --cell $(TILE_CELL) --ihp $(IHP)

# the xschem symbol netlists to the subcircuit's ports in order; a copy with two pin boxes swapped
# must fail the same check (planted)
tile-sym-check: $(TILE_DIR)/$(TILE_CELL).gds tools/tile_sym_check.py
	$(PY) tools/tile_sym_check.py $(TILE_DIR)/$(TILE_CELL).sym $(TILE_DIR)/$(TILE_CELL).spice $(TILE_CELL) \
	  --ihp $(IHP) --workdir $(TILE_DIR)/sym_check
	$(PY) tools/tile_sym_check.py $(TILE_DIR)/$(TILE_CELL).sym $(TILE_DIR)/$(TILE_CELL).spice $(TILE_CELL) \
	  --ihp $(IHP) --workdir $(TILE_DIR)/sym_check_planted --plant-swap

# the datasheet page from what was measured, under build/ (a sign-off writes no committed file, issue 31);
# `make tile-datasheet-doc` copies it to docs/datasheets/<tile>.md, as `make datasheet` does for the OTA
tile-datasheet: $(TILE_DS_PY)
	$(PY) tools/tile_datasheet.py --dir $(TILE_DIR) --cell $(TILE_CELL) --out $(TILE_DIR)/datasheet/$(TILE).md
tile-datasheet-doc:
	cp $(TILE_DIR)/datasheet/$(TILE).md docs/datasheets/$(TILE).md
.PHONY: tile-datasheet-doc

# the LEF loads in KLayout: outline = prBoundary, exactly the tile's pins, every pin on the boundary;
# a copy with one pin moved inside must fail (planted)
tile-lef-check: $(TILE_DIR)/$(TILE_CELL).gds $(TILE_LEF_PY)
	python3.13 flow/tile_lef_check.py $(TILE_DIR)/$(TILE_CELL).lef $(TILE_DIR)/$(TILE_CELL).gds $(TILE_CELL) $(TILE_NCH)
	python3.13 flow/tile_lef_check.py $(TILE_DIR)/$(TILE_CELL).lef $(TILE_DIR)/$(TILE_CELL).gds $(TILE_CELL) $(TILE_NCH) --plant-inside

# extraction of the filled GDS that tile-check / tile-expect-fail left behind (no prerequisite on
# either: a fault tile is filled by tile-expect-fail, the clean one by tile-check; tile-ci orders them)
TILE_PEX := $(TILE_DIR)/pex/$(TILE_CELL)_pex.spice
tile-extract: $(TILE_PEX)
$(TILE_DIR)/$(TILE_CELL)_filled.gds:
	@echo "no filled tile $@: run make TILE=$(TILE) tile-check (or tile-expect-fail) first"; exit 1
$(TILE_PEX): $(TILE_DIR)/$(TILE_CELL)_filled.gds flow/magic_lvs.tcl flow/magic_open.tcl
	@rm -rf $(TILE_DIR)/pex; mkdir -p $(TILE_DIR)/pex
	LVS_GDS=$(abspath $(TILE_DIR)/$(TILE_CELL)_filled.gds) LVS_CELL=$(TILE_CELL) LVS_DIR=$(abspath $(TILE_DIR)/pex) LVS_HIER=1 PEX=1 \
	  magic -dnull -noconsole -rcfile $(IHP)/libs.tech/magic/ihp-sg13g2.magicrc $(abspath flow/magic_lvs.tcl) \
	  > $(TILE_DIR)/pex/magic.log 2>&1
	@grep -q "^MAGIC-PEX-DONE $(TILE_CELL)" $(TILE_DIR)/pex/magic.log || { echo "magic extraction of $(TILE_CELL) did not finish"; rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

TILE_OP = $(PY) tools/tile_op.py --cell $(TILE_CELL) --variant $(TILE_VFILE) --spiceinit build/spiceinit \
	  --channels $$(sed -n 's/^channels *= *\([0-9]*\).*/\1/p' $(TILE_FILE)) \
	  --expect-fail "$$(sed -n 's/^\# tile-op-expect-fail: *//p' $(TILE_FILE))"

# the tile's operating point (tools/tile_op.py): schematic, and on the extraction (post-layout)
tile-op: $(TILE_DIR)/$(TILE_CELL).gds build/spiceinit $(TILE_OP_PY)
	$(TILE_OP) --netlist $(TILE_DIR)/$(TILE_CELL).spice --label schematic --out $(TILE_DIR)/op_schematic.json

tile-op-post: tile-extract build/spiceinit $(TILE_OP_PY)
	$(TILE_OP) --netlist $(TILE_DIR)/pex/$(TILE_CELL)_pex.spice --label post-layout --out $(TILE_DIR)/op_post.json

# Monte Carlo of the tile's operating point (tools/tile_mc.py): schematic at the tt, ss and ff mismatch
# sections, post-layout at tt (each finger its own mismatch), TILE_MC_RUNS fixed-seed runs
TILE_MC_RUNS ?= 20
TILE_MC = $(PY) tools/tile_mc.py --cell $(TILE_CELL) --variant $(TILE_VFILE) --spiceinit build/spiceinit \
	  --channels $$(sed -n 's/^channels *= *\([0-9]*\).*/\1/p' $(TILE_FILE))
tile-mc: $(TILE_DIR)/$(TILE_CELL).gds build/spiceinit $(TILE_MC_PY)
	for c in tt ss ff; do $(TILE_MC) --netlist $(TILE_DIR)/$(TILE_CELL).spice --corner $$c --runs $(TILE_MC_RUNS) \
	  --label schematic --out $(TILE_DIR)/mc_$${c}_schematic.json || exit 1; done

# post-layout (after tile-extract); a fault file's "# tile-mc-expect-fail:" rows must fail instead
tile-mc-post: tile-extract build/spiceinit $(TILE_MC_PY)
	$(TILE_MC) --netlist $(TILE_DIR)/pex/$(TILE_CELL)_pex.spice --corner tt --runs $(TILE_MC_RUNS) --label post-layout \
	  --out $(TILE_DIR)/mc_tt_post.json --expect-fail "$$(sed -n 's/^\# tile-mc-expect-fail: *//p' $(TILE_FILE))"

# Report benches (not gates: the brief gives no limit for crosstalk, and no planted fault yet makes
# the fault bench fail): crosstalk (tools/tile_xtalk.py) on the schematic with the rails' resistance
# (<cell>_rails.spice) and on the extraction; one channel's output shorted to each rail against the
# limits tools/tile_op.py derives (other channels: offset +-1 mV, Iq +-5 %). A missing or empty extraction
# fails tile-xtalk, named (tile-signoff extracts first): post-layout crosstalk is never left out unseen.
TILE_NCH = $$(sed -n 's/^channels *= *\([0-9]*\).*/\1/p' $(TILE_FILE))
tile-xtalk: $(TILE_DIR)/$(TILE_CELL).gds build/spiceinit $(TILE_XTALK_PY)
	$(PY) tools/tile_xtalk.py --netlist $(TILE_DIR)/$(TILE_CELL)_rails.spice --cell $(TILE_CELL)_rails \
	  --variant $(TILE_VFILE) --channels $(TILE_NCH) --spiceinit build/spiceinit --label "schematic + rail R" \
	  --out $(TILE_DIR)/xtalk_rails.json
	@test -s $(TILE_PEX) || { echo "tile-xtalk: FAIL: no post-layout crosstalk: the extraction $(TILE_PEX) is missing or empty (make TILE=$(TILE) tile-check tile-extract)"; rm -f $(TILE_DIR)/xtalk_post.json; exit 1; }
	$(PY) tools/tile_xtalk.py --netlist $(TILE_PEX) --cell $(TILE_CELL) \
	  --variant $(TILE_VFILE) --channels $(TILE_NCH) --spiceinit build/spiceinit --label post-layout \
	  --out $(TILE_DIR)/xtalk_post.json

tile-fault: $(TILE_DIR)/$(TILE_CELL).gds build/spiceinit $(TILE_OP_PY)
	$(TILE_OP) --netlist $(TILE_DIR)/$(TILE_CELL)_rails.spice --cell $(TILE_CELL)_rails --label "schematic + rail R" \
	  --out $(TILE_DIR)/op_rails.json
	for r in vdd vss; do $(PY) tools/tile_op.py --cell $(TILE_CELL)_rails --variant $(TILE_VFILE) --spiceinit build/spiceinit \
	  --channels $(TILE_NCH) --netlist $(TILE_DIR)/$(TILE_CELL)_rails.spice --short-out 3:$$r \
	  --reference $(TILE_DIR)/op_rails.json --label "out3 shorted to $$r" --out $(TILE_DIR)/fault_out3_$$r.json || exit 1; done

# The fixed table's per-channel rows for every channel of the tile (tools/tile_rows.py): GBW, PM, DC gain,
# Iq, systematic offset, slew ratio at every condition of the bench plan (tools/benchplan.py) of
# TILE_ROWS_MODE (full: 74 conditions; short: the single block's CI grid), TILE_ROWS_CONDS narrows it
# to named conditions. The slew ratio divides by the class-A reference's slew at the same condition,
# from the single-block benches of the same mode (made here if missing). A tile file's
# "# tile-rows-load: K:PF" is a planted bench fault (channel K's load), its "# tile-rows-expect-fail:"
# the rows (ROW_K patterns) that must then fail.
comma           := ,
TILE_ROWS_MODE  ?= full
TILE_ROWS_CONDS ?=
TILE_ROWS_BENCH ?= loop,step
TILE_ROWS_SFX   = $(if $(filter short,$(TILE_ROWS_MODE)),_short,)$(if $(TILE_ROWS_CONDS)$(filter-out loop$(comma)step,$(TILE_ROWS_BENCH)),_some,)
TILE_CA         = build/$(TILE_CHAN)/class_a/results$(if $(filter short,$(TILE_ROWS_MODE)),_short,).json
# ngspice processes of the tile's bench runners: make's own -jN (issue 31: fixed at 2, a tile sign-off under
# make -j6 used 187 % CPU), else one per core
TILE_JOBS       ?= $(or $(MAKE_JOBS),$(NPROC))
TILE_ROWS = $(PY) tools/tile_rows.py --cell $(TILE_CELL) --variant $(TILE_VFILE) --spiceinit build/spiceinit \
	  --channels $(TILE_NCH) --mode $(TILE_ROWS_MODE) --conditions "$(TILE_ROWS_CONDS)" --benches $(TILE_ROWS_BENCH) --jobs $(TILE_JOBS) \
	  --class-a $(TILE_CA) $$(sed -n 's/^\# tile-rows-load: *\(.*\)/--load \1/p' $(TILE_FILE)) \
	  --expect-fail "$$(sed -n 's/^\# tile-rows-expect-fail: *//p' $(TILE_FILE))"
.PHONY: tile-rows tile-rows-post tile-rows-mc tile-rows-mc-post tile-rows-ca
tile-rows-ca:
	$(MAKE) --no-print-directory VARIANT=$(TILE_CHAN) BENCH_MODE=$(TILE_ROWS_MODE) $(TILE_CA)

tile-rows: $(TILE_DIR)/$(TILE_CELL).gds build/spiceinit $(TILE_ROWS_PY) tile-rows-ca
	$(TILE_ROWS) --netlist $(TILE_DIR)/$(TILE_CELL).spice --label schematic --out $(TILE_DIR)/rows_schematic$(TILE_ROWS_SFX).json

tile-rows-post: tile-extract build/spiceinit $(TILE_ROWS_PY) tile-rows-ca
	$(TILE_ROWS) --netlist $(TILE_PEX) --label post-layout --out $(TILE_DIR)/rows_post$(TILE_ROWS_SFX).json

# GBW and PM of every channel over TILE_MC_RUNS fixed-seed mismatch runs (tt): pm_mc per channel, the
# channel-to-channel GBW / PM spread reported
TILE_ROWS_MC = $(PY) tools/tile_rows.py --cell $(TILE_CELL) --variant $(TILE_VFILE) --spiceinit build/spiceinit \
	  --channels $(TILE_NCH) --mc $(TILE_MC_RUNS) --corner tt
tile-rows-mc: $(TILE_DIR)/$(TILE_CELL).gds build/spiceinit $(TILE_ROWS_PY)
	$(TILE_ROWS_MC) --netlist $(TILE_DIR)/$(TILE_CELL).spice --label schematic --out $(TILE_DIR)/rows_mc_tt_schematic.json

tile-rows-mc-post: tile-extract build/spiceinit $(TILE_ROWS_PY)
	$(TILE_ROWS_MC) --netlist $(TILE_PEX) --label post-layout --out $(TILE_DIR)/rows_mc_tt_post.json

tile-pex: flow/tile_coupling.py
	$(MAKE) --no-print-directory TILE=$(TILE) tile-check
	$(MAKE) --no-print-directory TILE=$(TILE) tile-extract
	$(PY) flow/tile_coupling.py --pex $(TILE_DIR)/pex/$(TILE_CELL)_pex.spice \
	  --channels $$(sed -n 's/^channels *= *\([0-9]*\).*/\1/p' $(TILE_FILE)) --json $(TILE_DIR)/coupling.json

tile-expect-fail: $(TILE_DIR)/$(TILE_CELL).gds $(TILE_SRC)
	python3.13 flow/tile_check.py --dir $(TILE_DIR) --cell $(TILE_CELL) --ihp $(IHP) --checks drc,lvs,netgen \
	  --expect-fail "$$(sed -n 's/^# tile-expect-fail: *//p' $(TILE_FILE))"

fill-ota-check: $(B)/$(CELL).spice $(TILE_SRC)
	@mkdir -p build/fill_$(VARIANT)
	cp $(B)/$(CELL).gds $(B)/$(CELL).cdl $(B)/$(CELL).spice build/fill_$(VARIANT)/
	python3.13 flow/tile_check.py --dir build/fill_$(VARIANT) --cell $(CELL) --ihp $(IHP) --checks fill,drc,unfilled,lvs

# CI short form of the per-channel rows: the schematic over the single block's short grid,
# post-layout at tt 27 C (loop and step); faults: tile8_bias_open post-layout and tile8_load_wrong on the
# schematic, loop deck at tt 27 C and at GBW's worst condition. The full grid and the rows' Monte Carlo run outside CI (tile-rows,
# tile-rows-post, tile-rows-mc).
# The row a tile fault is meant to break is judged at typical and at that row's worst condition of the single
# block's full sign-off (spec/worst_conditions.toml: GBW's for the loop rows, issue 24).
TILE_GBW_WORST := $(shell python3 -c "import sys; sys.path.insert(0, 'tools'); import benchplan; print(benchplan.worst_conditions('default').get('gbw', 'tt_27'))")
TILE_CI_ROWS := TILE_ROWS_MODE=short TILE_ROWS_CONDS=tt_27,$(TILE_GBW_WORST) TILE_ROWS_BENCH=loop
# One command for the finished block. Each step is its own make so that the filled GDS exists before
# its extraction and the extraction before the post-layout benches, whatever -j says.
TILE_SIGNOFF_STEPS := tile tile-check tile-lef-check tile-sym-check tile-extract tile-op tile-op-post tile-mc \
	tile-mc-post tile-rows tile-rows-post tile-rows-mc tile-xtalk tile-fault tile-datasheet
# Before its datasheet step it writes the run's record ($(TILE_DIR)/signoff_run.json, tools/run_stamp.py:
# command, commit, start and end, wall time, cores, the measured files' sha256), from which the tile's
# datasheet stamps the run that wrote its files.
tile-signoff: build/char.json
	@t0=$$(date +%s); n=0; total=$(words $(TILE_SIGNOFF_STEPS)); for s in $(TILE_SIGNOFF_STEPS); do n=$$((n+1)); \
	  echo "tile-signoff: [$$n/$$total] $$s ($$(( $$(date +%s) - t0 )) s so far; $(TILE_JOBS) ngspice jobs)"; \
	  if [ "$$s" = tile-datasheet ]; then $(PY) tools/run_stamp.py record --dir $(TILE_DIR) --t0 $$t0 --rc 0 \
	    --line "tile-signoff: $(TILE): every step before the datasheet passed" \
	    || echo "tile-signoff: the run's record $(TILE_DIR)/signoff_run.json not written (the datasheet's stamp says not recorded)"; fi; \
	  $(MAKE) --no-print-directory TILE=$(TILE) TILE_JOBS=$(TILE_JOBS) $$s || { echo "tile-signoff: $(TILE) FAILED at $$s"; exit 1; }; done; \
	echo "tile-signoff: $(TILE) PASS in $$(( $$(date +%s) - t0 )) s ($(TILE_DIR)/datasheet/$(TILE).md; make tile-datasheet-doc copies it to docs/)"

# The clean tile's chain and each planted fault are independent targets, so that `make -j test` runs them
# beside the other CI parts (one serial tile-ci was the last 9 minutes of a 2-core CI run, one core idle).
tile-ci: tile-ci-default $(addprefix tile-ci-fault-,$(TILE_FAULTS))
	@echo "tile-ci: symbol and LEF checked; filled OTA and tile clean in the full deck with density, fill removed caught by the density rules; tile op, Monte Carlo and per-channel rows (schematic, post-layout) within their rows; tile faults caught: $(TILE_FAULTS)"

# CI's short form of the clean tile: every check and bench of the sign-off, the Monte Carlo at TILE_CI_MC_RUNS
# fixed-seed runs (the sign-off, make tile-signoff, runs TILE_MC_RUNS = 20) and the rows at tt 27 C and the GBW's
# worst condition (the sign-off: the full grid): 2-core CI's 50 CPU-minutes (measured 2026-12-17: the 20-run
# sets and five-condition rows took 6 of them).
TILE_CI_MC_RUNS := 10
tile-ci-default: build/char.json ci-default-class-a
	$(MAKE) --no-print-directory VARIANT=default generate fill-ota-check
	$(MAKE) --no-print-directory TILE=tile8_default TILE_MC_RUNS=$(TILE_CI_MC_RUNS) tile tile-sym-check tile-lef-check tile-check tile-op tile-mc
	$(MAKE) --no-print-directory TILE=tile8_default TILE_ROWS_MODE=short TILE_ROWS_CONDS=tt_27,$(TILE_GBW_WORST) tile-rows
	$(MAKE) --no-print-directory TILE=tile8_default tile-extract
	$(MAKE) --no-print-directory TILE=tile8_default TILE_MC_RUNS=$(TILE_CI_MC_RUNS) tile-op-post tile-mc-post
	$(MAKE) --no-print-directory TILE=tile8_default TILE_ROWS_MODE=short TILE_ROWS_CONDS=tt_27 tile-rows-post

# one planted tile fault: the checks, benches and rows its file names must fail (every other check pass)
tile-ci-fault-%: build/char.json ci-default-class-a
	@f=$*; ff=tests/cases/tiles/$$f.toml; $(MAKE) --no-print-directory TILE=$$f tile || exit 1; \
	if grep -q '^# tile-expect-fail:' $$ff; then \
	  $(MAKE) --no-print-directory TILE=$$f tile-expect-fail || exit 1; fi; \
	if grep -q '^# tile-op-expect-fail:' $$ff; then \
	  $(MAKE) --no-print-directory TILE=$$f tile-extract || exit 1; \
	  $(MAKE) --no-print-directory TILE=$$f tile-op-post || exit 1; fi; \
	if grep -q '^# tile-mc-expect-fail:' $$ff; then \
	  $(MAKE) --no-print-directory TILE=$$f TILE_MC_RUNS=5 tile-mc-post || exit 1; fi; \
	if grep -q '^# tile-rows-expect-fail:' $$ff; then \
	  if grep -q '^# tile-op-expect-fail:' $$ff; then \
	    $(MAKE) --no-print-directory TILE=$$f $(TILE_CI_ROWS) tile-rows-post || exit 1; \
	  else $(MAKE) --no-print-directory TILE=$$f $(TILE_CI_ROWS) tile-rows || exit 1; fi; fi

TEST_DEPS += tile-ci
