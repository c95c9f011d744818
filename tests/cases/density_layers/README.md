# The kit's density rules, one metal at a time (issue 32)

tests/test_multi_item.py (class DensityPerLayer) counts these outputs of the kit's full DRC deck with density: for
each metal that flow/fill.py fills (Metal1 ... Metal5, TopMetal1, TopMetal2), a block with that metal at its lower
limit, one 5 nm grid step (0.005 %) below it, at its upper limit and one step above it, every other fill layer
within its limits. Each file is what the kit's run wrote, unedited, stored as `gzip -9n` of the file.

How they were made (KLayout 0.30.8 and the IHP SG13G2 kit of this machine, `$IHP` = `$PDK_ROOT/ihp-sg13g2`,
tree at commit f908fbd with the change to flow/fill.py committed beside these files), for each case `<c>` of
`tests/density_layers_k13.py`'s `cases()` (`<Metal>_min_at`, `_min_past`, `_max_at`, `_max_past`):

1. `python3.13 tests/density_layers_k13.py fill-cases W` draws `W/<c>.gds` (a 100 x 100 um prBoundary, the metal in
   ten stripes together at the case's density, under its nofill layer for the `_min_` cases; Activ 44.1 % as
   substrate-tie stripes under pSD and GatPoly 22 % between them) and runs
   `python3.13 flow/fill.py --gds W/<c>.gds --top dens_<c> --out W/<c>_filled.gds --ihp $IHP --json W/<c>.json`
   on it (the other metals filled to about 50.7 %, the top metals to 45.9 %);
2. `python3.13 flow/block_drc.py --gds W/<c>_filled.gds --top dens_<c> --dir W/drc_<c> --threads 1` (the full
   deck, main + extra rules + density, nothing switched off);
3. `<c>.lyrdb.gz` is `W/drc_<c>/*_full.lyrdb`, `<c>_density.log.gz` is `W/drc_<c>/*_density.log` (the density
   deck's report, which flow/block_drc.py requires).

What they hold: every `_at` case 0 violations (clean); every `_past` case exactly one violation, the metal's own
global density rule: `M<n>.j` (minimum 35 %) or `M<n>.k` (maximum 60 %) for Metal1 ... Metal5, `TM<n>.c` (minimum
25 %) or `TM<n>.d` (maximum 70 %) for TopMetal1 and TopMetal2. Each of the 28 runs took 15 to 19 s on one core;
the test only counts the stored files (no DRC run in `make test`).
