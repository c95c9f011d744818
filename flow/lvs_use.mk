# LVS of each block as its users place it (issue 33, parts 3 and 4; included by the top Makefile, uses its IHP).
#
#   make lvs-use-ci    on the default, ts_cl160 and the tile tile8_default: flow/lvs_use.py's wrapper LVS (the
#                      kit's KLayout LVS flat and deep, Magic + Netgen) clean, and the planted LVS faults of the
#                      fixed list tests/faults/list.toml ([[lvs_fault]], scripts in tests/faults/lvs/) on copies,
#                      each run with KLayout flat and Netgen (tests/lvs_use_faults.py); build/lvs_use/<design>/
#
# Each design's part waits for the make that writes its folder and writes only under build/lvs_use/: the
# default's for ci-default (the Makefile's), ts_cl160's for ci-ts-generate, the tile's for tile-ci-default
# (flow/tile.mk; its first step generates the tile, later steps write other files of the folder).

LVS_USE_PY := flow/lvs_use.py flow/check_steps.py flow/lvs_check.py flow/netgen_check.py flow/check_cli.py \
  flow/magic_lvs.tcl flow/magic_open.tcl tests/lvs_use_faults.py $(wildcard tests/faults/lvs/*.py)
LVS_USE = python3.13 tests/lvs_use_faults.py --ihp $(IHP)

.PHONY: lvs-use-ci lvs-use-ci-default lvs-use-ci-ts lvs-use-ci-tile
lvs-use-ci: lvs-use-ci-default lvs-use-ci-ts lvs-use-ci-tile
	@echo "lvs-use-ci: default, ts_cl160 and tile8_default match as placed (flat, deep, Netgen); port swap, W and L +1.1 % caught by KLayout (flat) and Netgen, W +0.5 % by KLayout (Netgen's tolerance is 1 %)"

lvs-use-ci-default: ci-default $(LVS_USE_PY)
	$(LVS_USE) --dir build/default --cell nlcm_ota_default --out build/lvs_use/default

lvs-use-ci-ts: ci-ts-generate $(LVS_USE_PY)
	$(LVS_USE) --dir build/ts_cl160 --cell ts_ota_ts_cl160 --out build/lvs_use/ts_cl160

lvs-use-ci-tile: tile-ci-default $(LVS_USE_PY)
	$(LVS_USE) --dir build/tile8_default --cell nlcm_tile_tile8_default --out build/lvs_use/tile8_default

TEST_DEPS += lvs-use-ci
