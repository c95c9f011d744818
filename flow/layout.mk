# Layout sign-off (included by the top Makefile; uses its B, CELL, NLCM, VARIANT, VARIANT_FILE, IHP).
#
#   make layout VARIANT=v           build/v/layout.json: kit DRC (full deck, density off; violations
#                                   counted from the .lyrdb), kit KLayout LVS judged from the .lvsdb,
#                                   Magic + Netgen LVS (property errors count), own guard-ring rule
#                                   GR.1, own matching rule MC.1 (centroid offset and neighbour
#                                   environment of every matched set, measured on the extracted
#                                   fingers), area from the prBoundary, run times; PNG build/v/layout.png
#   make layout-signoff VARIANT=v   fails unless all of the above pass and area <= LAYOUT_AREA_MAX
#   make layout-expect-fail VARIANT=layout_<fault>
#                                   planted fault of the generator's old route (tests/cases/variants/layout_*.toml,
#                                   drawn by nlcm --test-faults): runs the checks named on its "# layout-checks:"
#                                   line; those on "# layout-expect-fail:" must FAIL, the others pass
#                                   (build/<fault>/layout.json)
#   make layout-ci-faults-<design>  the planted layout faults of tests/faults/list.toml on the design (default,
#                                   ts_cl160): tests/faults/run_faults.py damages copies of its CI-built views
#                                   and judges flow/layout_check.py's record (build/faults/<design>/<fault>/)
#   make layout-peer                the generator's MOS vs the kit's SG13_dev PCells (gate/Activ area, layers, DRC)
#   make layout-ci                  CI: default and k2 signed off, every planted fault caught, peer check
# GDS and LEF come from `nlcm generate` (rule of $(B)/$(CELL).spice).

LAYOUT_PY       := python3.13
# the area limit is the spec table's, not a second copy of it
LAYOUT_AREA_MAX ?= $(shell python3 -c 'import tomllib;print(next(r["limit"] for r in tomllib.load(open("$(SPEC)","rb"))["row"] if r["id"]=="area"))')
LAYOUT_JSON     := $(B)/layout.json
LAYOUT_SRC      := flow/layout_check.py flow/drc_count.py flow/lvs_check.py flow/netgen_check.py flow/lef_check.py flow/openroad_lef.py \
                   flow/guard_ring_check.py flow/matching_check.py flow/check_cli.py flow/magic_lvs.tcl flow/magic_open.tcl flow/check_steps.py flow/layout_png.py
# the faults still drawn by the generator (layout-ci-fault-%): a matched set off its centroid and its dummy moved
# (no GDS damage redraws an array's units or a dummy in place yet) and cap_node_a (also the post-layout team's,
# flow/pex.mk). The other layout faults are damages on copies: tests/faults/list.toml (layout-ci-faults-%).
LAYOUT_FAULTS   := layout_centroid_offset layout_dummy_moved layout_cap_node_a
# the designs of tests/faults/list.toml, each after the CI make that writes its views (Makefile: ci-default, whose
# layout sign-off also writes the LVS database the damages read; ci-ts-generate)
LAYOUT_FAULT_DESIGNS := default ts_cl160
LAYOUT_PEER_DIR := build/layout_peer

.PHONY: layout layout-signoff layout-expect-fail layout-peer layout-ci layout-ci-default layout-ci-peer layout-lef-check \
        $(addprefix layout-ci-faults-,$(LAYOUT_FAULT_DESIGNS))

$(LAYOUT_JSON): $(B)/$(CELL).spice $(VARIANT_FILE) $(LAYOUT_SRC)
	$(LAYOUT_PY) flow/layout_check.py --dir $(B) --cell $(CELL) --ihp $(IHP) \
	  --area-max $(LAYOUT_AREA_MAX) --record-only --variant-file $(VARIANT_FILE)

layout: $(LAYOUT_JSON)

layout-signoff: $(LAYOUT_JSON) layout-lef-check
	@$(LAYOUT_PY) -c 'import json,sys; r=json.load(open("$<")); print("layout sign-off $(CELL):", r["verdict"], r["passed"], "area", r["area_um2"], "um2"); sys.exit(r["verdict"] != "clean")'

# The LEF must load in KLayout (lef21 parse-back is a cargo test) with the boundary size, its pins equal
# to the GDS pins, on the cell edge (supplies edge to edge), aspect <= 2:1; and load in OpenROAD after the
# kit's tech LEF with no warning (planted faults of both: tests/test_macro_lef.py).
layout-lef-check: $(B)/$(CELL).spice
	$(LAYOUT_PY) flow/lef_check.py $(B)/$(CELL).lef $(B)/$(CELL).gds $(CELL)
	python3 flow/openroad_lef.py $(B)/$(CELL).lef

layout-expect-fail: $(B)/$(CELL).spice $(LAYOUT_SRC)
	$(LAYOUT_PY) flow/layout_check.py --dir $(B) --cell $(CELL) --ihp $(IHP) \
	  --checks "$$(sed -n 's/^# layout-checks: *//p' $(VARIANT_FILE))" \
	  --expect-fail "$$(sed -n 's/^# layout-expect-fail: *//p' $(VARIANT_FILE))" --variant-file $(VARIANT_FILE)

layout-peer: $(NLCM)
	@rm -rf $(LAYOUT_PEER_DIR); mkdir -p $(LAYOUT_PEER_DIR)
	NLCM_PEER_DIR=$(abspath $(LAYOUT_PEER_DIR)) cargo test --release --locked -q --test layout_peer -- --ignored
	$(LAYOUT_PY) flow/peer_check.py --dir $(LAYOUT_PEER_DIR) --ihp $(IHP)

# The planted faults and the peer check are targets of their own, so that `make -j test` runs them beside
# the other parts (one serial loop of them was the last 3 minutes of a 2-core CI run); only the default's
# check waits for ci-default (Makefile), the one make that writes build/default.
layout-ci: layout-ci-default $(addprefix layout-ci-fault-,$(LAYOUT_FAULTS)) \
           $(addprefix layout-ci-faults-,$(LAYOUT_FAULT_DESIGNS)) layout-ci-peer
	@echo "layout-ci: default and k2 clean; each fault variant failed exactly the checks its layout-expect-fail line names (cap_node_a names none: it is the post-layout team's): $(LAYOUT_FAULTS); every fault of tests/faults/list.toml on $(LAYOUT_FAULT_DESIGNS) failed exactly the checks it lists"

layout-ci-default: build/char.json ci-default
	$(MAKE) --no-print-directory VARIANT=default generate layout-signoff
	$(MAKE) --no-print-directory VARIANT=k2 generate layout-signoff

layout-ci-fault-%: build/char.json
	$(MAKE) --no-print-directory VARIANT=$* generate layout-expect-fail

layout-ci-faults-default: ci-default
	$(LAYOUT_PY) tests/faults/run_faults.py --design default --ihp $(IHP)

layout-ci-faults-ts_cl160: ci-ts-generate
	$(LAYOUT_PY) tests/faults/run_faults.py --design ts_cl160 --ihp $(IHP)

layout-ci-peer: build/char.json
	$(MAKE) --no-print-directory layout-peer

TEST_DEPS    += layout-ci
SIGNOFF_DEPS += layout-signoff
