# Real tool outputs for the gates' boundary cases (issue 23)

tests/test_gate_boundaries.py feeds the gates that read a tool's output (flow/drc_count.py, flow/block_drc.py,
flow/lvs_check.py, flow/netgen_check.py, flow/matching_check.py) these files: each is what the kit's or the
tool's own run wrote, unedited. The large XML databases are stored as `gzip -9n` of the file (the test
decompresses them); the Netgen reports are small and stored as they are. Nothing here depends on build/.

How each was produced (KLayout 0.30.8, Magic/Netgen and the IHP SG13G2 kit of this machine, `$IHP` =
`$PDK_ROOT/ihp-sg13g2`; the planted layouts from `make VARIANT=<v> generate` at commit 2fe7d7b):

| file | tool and input | what it holds |
|---|---|---|
| `default_drc.lyrdb.gz` | `python3.13 $IHP/libs.tech/klayout/tech/drc/run_drc.py --path=build/default/nlcm_ota_default.gds --topcell=nlcm_ota_default --run_dir=D --no_density` (the layout check's DRC), `D/*_full.lyrdb` | 0 violations (clean) |
| `layout_spacing_cut_drc.lyrdb.gz` | the same on `build/layout_spacing_cut/nlcm_ota_layout_spacing_cut.gds` (planted fault spacing_cut) | exactly 1 violation, M1.b |
| `default_unfilled_density.lyrdb.gz`, `default_unfilled_density.log.gz` | `python3.13 flow/block_drc.py --gds build/default/nlcm_ota_default.gds --top nlcm_ota_default --dir D --expect-density-fail --threads 1` (the full deck WITH density, the unfilled cell: the planted "fill removed"), `D/*_full.lyrdb` and `D/*_density.log` | 7 violations, all density rules (M1.j .. M5.j, TM1.c, TM2.c); the log has the density report |
| `default_filled_density.lyrdb.gz`, `default_filled_density.log.gz` | `python3.13 flow/fill.py --gds build/default/nlcm_ota_default.gds --top nlcm_ota_default --out F.gds --ihp $IHP`, then `flow/block_drc.py --gds F.gds` as above without `--expect-density-fail` | 0 violations with density; the log has the density report |
| `density_m1_35000.lyrdb.gz`, `density_m1_34995.lyrdb.gz`, `density_m1_60000.lyrdb.gz`, `density_m1_60005.lyrdb.gz` | `python3.13 tests/gate_boundary_k13.py draw-density D.gds H` (a 100 x 100 um prBoundary, one Metal1 rectangle 100 um x H nm: Metal1 density H / 1000 %), then `python3.13 flow/block_drc.py --gds D.gds --top density_case --dir R --threads 1` (the full deck with density), `R/*_full.lyrdb` | the kit's global Metal1 density: 35.000 % no M1.j, 34.995 % M1.j; 60.000 % no M1.k, 60.005 % M1.k (the empty layers' own density rules and Slt.c.M1 in all four) |
| `default.lvsdb.gz` | `python3.13 $IHP/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/default/nlcm_ota_default.gds --netlist=build/default/nlcm_ota_default.cdl --topcell=nlcm_ota_default --run_dir=D` (the layout check's KLayout LVS), `D/nlcm_ota_default.lvsdb` | match, every pair Match |
| `layout_open_net.lvsdb.gz` | the same on planted fault open_net (drawn then by the generator from the test-case variant layout_open_net; that route was removed in commit e93f15f, 2026-12-17, and the command no longer reproduces these files: the fault list's damages on copies, tests/faults/list.toml, plant these faults now) | net mismatch (node C opened) |
| `layout_short_a_out.lvsdb.gz` | the same on planted fault short_a_out (the brief's "node A shorted to the output") | net mismatch (A joined to out) |
| `layout_missized_m1.lvsdb.gz` | the same on planted fault missized_m1 as the generator drew it then (M1 20 % wider; the fault list's damage today draws M1's gates 20 % narrower) | one property error: device M1 MatchWithWarning, W 24 um drawn against 20 um |
| `<v>.netgen.out`, `<v>.netgen.json` for default, layout_open_net, layout_short_a_out, layout_missized_m1 | `LVS_GDS=<gds> LVS_CELL=<cell> LVS_DIR=D magic -dnull -noconsole -rcfile $IHP/libs.tech/magic/ihp-sg13g2.magicrc flow/magic_lvs.tcl`, then in D `netgen -batch lvs "<cell>_magic.spice <cell>" "build/<v>/<cell>.spice <cell>" setup.tcl netgen.out -json` with setup.tcl = `$IHP/libs.tech/netgen/ihp-sg13g2_setup.tcl` (flow/check_steps.py netgen_lvs) | default: unique match; open_net / short_a_out: netlists do not match; missized_m1: unique match with one property error (M1 w) |
| `gate_block.lvsdb.gz` | `python3.13 tests/gate_boundary_k13.py draw-block B.gds` (the planted input-pair block: four single-finger NMOS islands A B B A in a guard ring; sha256 of B.gds 46747b4b76218f4c1f4befefe0dfd5dd0c8fa83074d9a54f3ec9b9798b7bcf4b), then `run_lvs.py --layout=B.gds --netlist=tests/cases/tool_outputs/gate_block.cdl --topcell=gate_block --run_dir=D` | match; the fingers of M1 and M2 that flow/matching_check.py (MC.1) reads, at (0, 18) and (6, 12) um |
| `gate_block_swapped.lvsdb.gz` | `draw-block S.gds --swap-pins` (the labels da and db exchanged; sha256 a7d43402afa100cae841ba10a45172c789d2622ff376273b41c68144e02c7d14), the same LVS run | every pair Match (the netlists are isomorphic) but the pins inp/inn paired with the other's name: only lvs_check's pin-name rule sees it |

`gate_block.cdl` (its schematic) and `gate_block.match.json` (its matched set, as `nlcm generate` writes them)
are written by hand for the block. The test redraws the block (tests/gate_boundary_k13.py, the same code) and
moves single gates by a few nanometres for MC.1; a change to the drawing that moves the fingers away from these
databases shows as the unaltered block failing MC.1 (its first case): then redraw and re-run the LVS as above.
