# uplift-mirror

A generator of the single-stage class-AB OTA whose active load is a non-linear current mirror (NL-CM),
for IHP SG13G2 (sg13_lv devices, 1.2 V). A typed parameter set goes in; out come a SPICE netlist, an LVS
netlist, GDS, LEF, xschem symbol and schematic, a Verilog-A model compiled with OpenVAF, and a datasheet
whose every figure is measured by the project's ngspice benches over corners and Monte Carlo.

## Two commands

```sh
make -j$(nproc)          # generate the default variant and sign it off (sizing, netlists, benches, layout, checks)
make -j$(nproc) test     # every test (CI runs exactly this, through .ci/run)
```

Measured: `make -j4 BENCH_JOBS=4` on a fresh clone (the generator, the characterisation and the default's whole
sign-off) took 750 s wall and 48.3 CPU-min on 4 cores (`taskset -c 4-7`, commit 4e4c5c1, 2026-12-17; PASS, its
datasheet stamps the run); `make test` on 2 cores is below, under the unmet list.

Set-up is part of both: the Makefile creates `.venv` from the pinned `requirements.txt` and cargo fetches
the crates of `Cargo.lock`. The EDA tools (ngspice 45, KLayout 0.30, Magic, Netgen, xschem, OpenVAF, OpenROAD) and
`$PDK_ROOT/ihp-sg13g2` come with the machine; `make tools-check` names every one that is missing (and the klayout
module of `python3.13`, which the kit's DRC/LVS scripts import). The Makefile sets `PDK=ihp-sg13g2` itself (the
machine's default kit is sky130A).

On a fresh machine `.ci/run` (what CI runs) does the rest of the set-up before the test command, and passes with an
empty HOME: it sets `RUSTUP_HOME` to root's rustup home when unset (the toolchain is not found through HOME) and a
writable `CARGO_HOME`; installs the Debian packages it uses when they are missing (`make git python3-venv python3.13
tcl8.6 fonts-dejavu-core poppler-utils`, one `apt-get update` first); checks the tools and the kit (`make tools-check`); creates
the venv and fetches the crates; then runs exactly `make -j$(nproc) test`. A fresh clone is tested as CI does:
`c=$(mktemp -d); git clone . $c && cd $c && HOME=$(mktemp -d) CI=true bash .ci/run` (and pinned to 2 cores with
`taskset -c 0,1`).

No verdict depends on a wall-clock limit: every ngspice run is bounded by its own counts (iteration limits, and
`stop after N` on each analysis: a run that exceeds its count is an error of that run, named, never a figure), and
every loop by a count.

## Every figure measured a second way

`tools/crosscheck.py` (issues 21 and 30) measures each figure a datasheet reports by another method in another
deck (`benches/xc_*.cir`): Iq by a supply sweep and by the sum of the branch currents; offset and DC gain from the
open loop's DC transfer solved from the output (the output forced, a servo on inn, two servo gains extrapolated
to zero load current); GBW by the follower's 2 mV step against the times its AC closed loop predicts (poles and
residues of a fitted rational) and by ngspice's `.meas` on a loop broken at inn with inn's load replicated; PM
likewise; both slews, settling and over/undershoot by ngspice's `.meas` on a trapezoidal step under a tighter
error control, the settling with its band ±2 % as a bracket; the slew ratios on both netlists; boosts and
current efficiencies by a quasi-static ramp; PSRR and CMRR at DC (the output held, vdd, vss and the common mode
swept); noise by a closed-loop follower and a converged integral; THD by ngspice's `fourier`. Each pair has its
tolerance and the reason (tight enough to catch a factor of 2, swapped edges, a flipped sign), justified over the
design space in docs/crosscheck/methods.md; a worst check recomputes min/max over the grid and holds the gate's
report and the datasheet's columns to it. `make test` runs the short form (`crosscheck-ci`) on six designs at the
corners of the space (the default at tt 27 °C and ss −40 °C; k1_cl10, k4_cl10, k4_cl160, ts_cl160 and the K = 3,
47 pF variant `tests/cases/variants/xc_k3_cl47.toml` at tt 27 °C), and on each the fixed list of planted faults
of `tests/faults/crosscheck_damage.py` (deliberate test bugs on copies of the results and report, judged again
by `crosscheck.py judge` on the stored second runs: GBW ×2, slew edges swapped, offset sign, a typical value in
the worst column, settling edges swapped, DC gain ×2, PSRR+ and PSRR− swapped, CMRR ×2), each of which must be
caught on its figure. The sign-off of a class-AB variant runs the cross-check at every process × temperature
corner after its gate (`build/<v>/crosscheck_full.md`; `make crosscheck-doc VARIANT=<v>` copies it to
`docs/crosscheck/`).

The step bench (`benches/step.cir`) integrates under truncation-error control (gear, reltol 1e-6, trtol 1, at
most TSTOP/6000 or /12000 apart) and interpolates the 1 % settling's last band crossing: every slew within
0.05 % and every settling within 0.5 % of a 100000-point run (issue 30; the fixed 40000-point grid of issue 21
read a 47 pF variant's settling 9 % late). Run: single bench runs on xc_k3_cl47 at tt 27 °C and the default at tt
27 and ff 85 °C, figures committed in 67388d5 (2026-12-17), cores not recorded; docs/crosscheck/methods.md.

## The unmet list

`make test` ends by printing one list: every figure not yet met and every row, bench, block, view and planted
fault of the brief not yet built (`tools/unmet.py`; `make unmet` prints it on demand). Its entries are
`spec/unmet.toml`: id, kind (row, block, bench, fault, view), what the brief (the users' request) or the specification's table asks, the limit, the best
figure measured and where, the recorded attempts (date, what was tried, the figure it gave) and, for a row claimed
out of reach, the analysis. What is unmet is derived, so it cannot be forgotten:
- every committed variant and tile (`variants/`, `variants/family/`, `variants/compare/`, `tiles/`) has a committed
  datasheet in `docs/datasheets/` from a full sign-off, not older in git than its variant file;
- every FAIL, MISSED, "not run" or "not yet measured" row of a committed datasheet;
- every item of the registry of the brief's items (`spec/brief_items.toml`: each row of the table, the seven benches, corners and
  Monte Carlo, DRC/LVS, extraction, the peer check, the views, the datasheet, the family, the two-stage at equal
  power, the tile, the four named planted faults on the rows the brief names, each CI fault kind) whose checks do
  not all pass; checks on a `make test` part are judged on the record that `make test` writes when every part
  passed (`build/test_record.json`, valid for the tree it ran on).

- every test that `tools/run_unittests.py` (the unit tests of `make test`) records as skipped, with its reason (a
  skipped test fails `make test`, and the item it would prove stays unmet);
- every file in `docs/datasheets/` that belongs to no committed variant or tile (an orphan fails);
- every sentence of README.md and `docs/` that calls something not measured, not run or not yet done, unless an
  entry covers it or `[[not_unmet]]` in `spec/unmet.toml` says why it reports nothing unmet;
- every datasheet and generated page that does not name the run that made it (`tools/run_stamp.py check`:
  command, commit, date, wall time, cores, from the record the sign-off wrote, `build/<v>/signoff_run.json`);
- CI's 60 minutes: `make test` records its own wall and CPU time, the cores it ran on and whether it built
  everything itself (`build/test_record.json`); a run of another shape leaves the item unverified.

`make test` fails when such a key has no entry, or when an entry is stale (its check passes now). An entry leaves
the list by the work that makes its check pass: re-sign-off, `make datasheet VARIANT=<v>`, and then the entry is
deleted (CI insists). `make release` refuses while the list holds any entry other than a row shown out of reach by
its analysis and three recorded attempts, or when this tree has no passing `make test`.

Other targets: `make signoff VARIANT=<name>` (a file in `variants/`, `variants/family/` or `tests/cases/variants/`),
`make sizing`, `make generate`, `make layout`, `make pex-check`, `make datasheet` (rewrites the committed
`docs/datasheets/<variant>.md` after a sign-off). Everything built goes to the git-ignored `build/<variant>/`.

`make` with nothing changed since the last sign-off runs nothing and prints that sign-off's verdict (every file it
measured up to date, `build/<v>/signoff.verdict` newer than all). A sign-off prints three step lines, each bench
runner's progress at its start, quarters and end (the time left priced from each kind of run's measured time),
the gate's and the layout's results and one verdict line, about 40 lines; every line is in
`build/<v>/signoff-parts.log`. Its datasheet's status is the sign-off's verdict, every part of it (the table, the
layout's DRC, both LVS, GR.1 and MC.1, and the cross-check of a class-AB variant), the failing parts named.

What `make` (= `make signoff VARIANT=default`) does, and what it leaves in `build/default/`:
0. `make preview` first (seconds, no bench; `tools/preview.py`): the hand analysis's predicted rows and the
   cell as the generator draws it (area and aspect printed also when the generator refuses the cell). A prediction that misses a row's limit at tt 27 °C, or a cell over the area
   row or 2:1, is refused there, every cause together, with a suggestion checked the same way, by hand analysis
   and drawn area only (the family member of that K and load, or the family chooser's answer for any K),
   written to `build/preview/<name>.suggested.toml`, or the reason none was found. Estimates of the worst
   corner and of Monte Carlo that miss are printed as at risk: the sign-off decides. `make test` runs the
   preview over K = 1 ... 4 in steps of 0.5 at each load class (`preview-sweep`, tests/preview_sweep.py).
1. `sizing/characterise.py` measures the kit's devices (`build/char.json`); `sizing/nlcm_hand.py` sizes the
   variant and predicts every row (`sizing.toml`).
2. `nlcm generate` writes `<cell>.spice`, `.cdl`, `.gds`, `.lef`, `.sym`, `.sch`.
3. Benches over the condition grid of `tools/benchplan.py` (83 conditions: 11 process × temperature points, 5
   corners × 27 °C and tt/ss/ff × −40/85 °C, with every bench; 18 supply points, 1.08/1.32 V at tt/ss/ff ×
   −40/27/85 °C, with every bench; 54 common-mode points, both ends of the input range at each of the three
   supplies and the 9 process × temperature points, with op, loop, Iout–Vid, PSRR/CMRR and noise (the step is
   centred on VDD/2 and THD's swing would leave the range); a test holds these counts to the plan)
   and six 60-run Monte Carlo sets with their own seeds (each corner's own `mos_<c>_mismatch`, plus `mos_tt_stat`
   reported beside),
   on the variant and on its derived class-A reference (`results.json`, `class_a/`). Every run proves itself:
   ngspice failure signatures in the log, Kirchhoff at every operating point on both rails (vdd's
   current = bias + device currents, vss's current = device currents, each within 1 %, also per Monte Carlo run), every device in its hand-analysis region at tt 27 °C.
4. Layout: kit DRC (full deck, density/fill off), kit KLayout LVS, Magic + Netgen LVS, the own guard-ring
   rule GR.1 and matching rule MC.1 (every matched set a common centroid with equal neighbours, measured
   on the extracted fingers; docs/layout-matching.md), area (`layout.json`, `layout.png` with the matched
   sets labelled); the LEF held against the GDS (pins on the edge, supplies edge to edge, aspect <= 2:1)
   and loaded in OpenROAD after the kit's tech LEF with no warning. `generate` already refuses a cell over
   2:1 or over the area row's limit, naming the length parameter that draws most.
5. Magic extraction, the same benches on the extracted netlist (`<cell>_pex.spice`, `results_post.json`,
   `pex_compare.md`).
6. The gate, `tools/spec_check.py`, schematic and post-layout columns (`report.json`; exit ≠ 0 on any FAIL).
   It recomputes the plan and FAILs, naming the cause, on any missing condition, bench, Monte Carlo set or
   run, non-finite figure, bench error, results of the other form, missing or unclean layout; the report is
   deleted first and written last. It trusts no label: every results, class-A, post-layout and layout file
   records the variant, the sha256 of the variant file and of the netlist it was measured on, and the cell, and
   the gate derives these (and the load, 2Ib, bias and supply) from the variant file and the generated netlists,
   never from the results; each recorded condition's corner, section, temperature, supply and common mode must
   be the plan's (an unplanned or duplicated one fails); every Monte Carlo statistic is recomputed from the
   runs (non-finite runs and summaries that disagree fail); each figure is held to a physical range and GBW, DC
   gain and Iq to the hand analysis's prediction for the condition (GBW within 2x of sizing.toml's figure scaled
   by 300.15 K/T and the measured Iq); a malformed value is a FAIL naming file and key, never a crash.
7. Verilog-A model from measured parameters, compiled with OpenVAF (`<cell>.va`, `.osdi`).
8. The datasheet (`datasheet/<variant>.md` and the same on one A4 page, `<variant>.pdf`), written even
   when a row fails, refused when the report is older than its results or of the short form;
   `make datasheet VARIANT=<v>` refreshes the committed copy in `docs/datasheets/`.

The family (issue 10): `make -j<N> family` chooses, by hand analysis (`sizing/family.py`), the tail
current (equal power: the Iq row with its Monte Carlo guard band) and the smallest lengths of the nine members
K ∈ {1, 2, 4} × {10, 47, 160} pF, writes `variants/family/k<K>_cl<CL>.toml`, signs each off like the default
(in parallel under make's job server; each member's bench runs use FAMILY_BENCH_JOBS = 4 ngspice), refreshes their datasheets in `docs/datasheets/`
and writes the overview `docs/family.md` (`tools/family.py`: worst margin of every row per member, area,
FOM_S, FOM_L of both edges, boost both ways, plots). It exits non-zero unless every member passes.
`make family-variants` writes only the variant files; `make family-ci` (in `make test`) takes the diagonal
k1_cl10, k2_cl47, k4_cl160 through generate, DRC, both LVS, GR.1 and the short benches.
On a fresh clone `make -j8 family` took 2213 s (36.9 min) wall on 8 cores and signed off 9 of 9 members (figures
committed in df5a9a7, 2026-12-16); on 2 cores it takes about 115 min, an estimate from the choice (`make -j2
family-variants`, 654 s) and one member's sign-off (`make -j2 signoff VARIANT=k2_cl47 BENCH_JOBS=2`, 823 s), each
run on 2 cores (`taskset -c 0,1`, committed in bf7ddc3, 2026-12-16); the whole family was not run on 2 cores.
docs/family.md gives the worst margin of every row per member, from the later sign-offs committed in 6380727.

Variants in `variants/`: `default` (K = 1, 2Ib = 1 µA, 160 pF, VDS3 = 40 mV, bias ratio 16, tail mirror
stacked 7 + 7 µm and drawn as a column beside the guard ring; 1410.7 µm², docs/layout-matching.md §4; every area
in this paragraph is the drawn cell of the sign-offs committed in 6380727, 2026-12-17, docs/datasheets/), `default_min` (the same with the shorter load/cascode/output/mirror lengths
that `tools/shrink_lengths.py` chose in milestone 1; its tail went back to 8 µm when the Monte Carlo on Iq
came in), `cl47` and `cl10` (same circuit, 47 and 10 pF classes; the GBW limit scales as 160 pF/CL), `k2`
(K = 2, the layout check's second variant, at 2Ib = 0.7 µA, VDS3 40 mV and bias ratio 8: K = 2 at about the
default's power; 1343 µm²).
docs/milestone2.md gives the grid, the gate and the two findings of the wider grid (Iq over mismatch:
the series-stacked tail; the rising slew at 1.08 V: VDS3, bias ratio and the stated common-mode range).
docs/milestone3.md gives the two-way class-AB drive (issue 14): the sink path M6 = M5/4 into a 1:4 mirror of
self-cascodes (M7/M7C, M8/M8C), the load at 40 nA/sq and VDS3 = 40 mV, the alternatives measured and
rejected; docs/milestone3-compare.md the grid before → after. docs/layout-matching.md gives the
common-centroid layout of every matched set, the own rule MC.1 and the gradient figures (issue 13).
Status (full grid of issue 22: every bench at every process × temperature point and supply
end, the slew ratio edge by edge, independent Monte Carlo draws; schematic and post-layout; a full sign-off of
each variant, committed in 6380727 on 2026-12-17; the command line and the cores of each run were not recorded):
default, default_min, cl47, cl10 and k2 pass every row, and so do all nine family members (docs/family.md;
the chooser's reasons in docs/family_notes.md) and ts_cl160; ts_cl47 and ts_cl10 fail rows that the unmet list
carries. The datasheets in docs/datasheets/ are from these sign-offs. The default and k4_cl47 were signed off
again with the error-controlled step bench and the cross-check of issue 30 (`make signoff VARIANT=<v>
BENCH_JOBS=2`, three sign-offs side by side on the 8-core machine, committed in 9191eef, 2026-12-17: each PASS, 377/377 rows schematic
and post-layout, DRC 0, both LVS, GR.1, MC.1, cross-check 297/297 pairs; 29 min 47 s and 27 min 20 s wall, 48.8
and 44.5 CPU-min); the other datasheets' step rows are from fixed grids (40000 points for the three two-stage
designs, 10000 for the rest) and their re-sign-off is on the unmet list. `make test` also holds every gate just inside and just
past its limit (tests/test_gate_boundaries.py, with real DRC/LVS/Netgen outputs in tests/cases/tool_outputs/),
the limits in force against the users' request, the brief (tests/test_brief_limits.py reads it from the shared
folder beside the checkout and fails when it is absent),
and bad input (tests/cases/bad*/, and a counted, fixed-seed fuzz pass of every committed input file).

The two-stage class-AB OTA (issue 11): docs/two-stage-milestone.md gives its topology at 1.2 V, hand analysis
and table (spec/two_stage.toml). Phase 2: `nlcm generate` draws it from a variant with `topology = "two_stage"`
(`variants/ts_cl160.toml`; cell `ts_ota_<name>`): one device list with MOS, MIM capacitor and rhigh kinds
(crates/nlcm/src/two_stage.rs; sizes from sizing/two_stage_hand.py's sizing TOML), SPICE and kit-CDL netlists
(a cargo test holds them equal to the ones `sizing/two_stage_hand.py` wrote into designs/two_stage/), the layout (layout/two_stage.rs,
layout/passives.rs: cap_cmim and rhigh drawn from the kit layers, the MIM over the rows), GDS, LEF and
match.json. `make signoff VARIANT=ts_cl160` runs the same flow against spec/two_stage.toml (the Makefile picks
the cell prefix, sizing, class-A reference and table from the topology); `make -j<N> two-stage-compare` (tools/compare.mk) signs off
the NL-CM default, cl47, cl10 and the two-stage ts_cl160 and `variants/compare/` ts_cl47, ts_cl10 (each two-stage sized for its
own load) and `tools/two_stage_compare.py` writes docs/two-stage-vs-nlcm.md from the six reports (headline figures, FOM_S,
FOM_L, every row per load) with the verdict of docs/two-stage-verdict.md (engineering judgement kept in that file
and included verbatim): the NL-CM for every load that must
move (2–4.4 × the GBW at each load), the two-stage only at 160 pF where DC gain (75 against 54 dB) matters more; ts_cl47
and ts_cl10 fail the Iq row at ss −40 °C and the slew ratio, as measured (`make two-stage-compare`, committed in
6380727, 2026-12-17, cores not recorded). `generate` also writes its xschem symbol and
schematic (one writer for both topologies, src/xschem.rs, with the kit's MOS, cap_cmim and rhigh symbols; `make test` netlists
the schematic with xschem and holds it equal to the SPICE netlist, MIM and resistor sizes and terminals included:
`test-views-xschem-ts`). Its Verilog-A model (`make VARIANT=ts_cl160 model`; tools/model_extract_ts.py,
tools/veriloga_write_ts.py) is a two-stage macro-model, every number measured on the transistor netlist with the
first stage's output d1 and the sink path's mirror node nd probed by name: the adaptive first stage's law into d1 as a 2-D table over (Vid, V(d1)),
d1's capacitance, RZ and CC to the output, the output PMOS's law and the sink path's, their shapes over the output
range, the two states' poles and their large-signal rate limits (fitted to held-output current steps), supply and
bias pin, and the laws' measured change with the input common mode at large Vid (rows 0.3 ... 1.0 V, blended C1 in Vc; parameter `cm_scale`, on; Newton's step on d1 limited so that the follower's DC operating point converges at every level). The sink path's mirror node nd (the output NMOS's gates) is a node of the model with its measured capacitance and laws. `make VARIANT=ts_cl160 test-model` (in `make test` as `test-model-ts`) holds it to the NL-CM model's rows with planted faults (CC halved, first stage x0.8, each output limit halved): every row is met, the falling slew at −10 % and the rising at +19.8 % (limit 20 %, not a robust margin: it follows a fitted rate limit; docs/two-stage-milestone.md §10; run: `make VARIANT=ts_cl160 test-model`, committed in 6829a44, 2026-12-16, one core).
Status: `ts_cl160` passes every row of spec/two_stage.toml over the full grid, schematic and post-layout
(1383 µm², kit DRC 0, both LVS with the MIM and rhigh sizes compared, GR.1, MC.1; docs/datasheets/ts_cl160.md, from
`make signoff VARIANT=ts_cl160` committed in 6380727, 2026-12-17, cores not recorded).
`make test` adds its short form (`bench-ci-ts`) and its planted faults: CC/4 (PM row), adaptive bias off (slew
row), MIM top plate open and rhigh shorted (both LVS; the open MIM also the kit's MIM.h), guard ring deleted (GR.1).

`make test` (`.ci/run` = `make -j$(nproc) test`; from a fresh clone with CI=true, an empty HOME and shared/ beside the clone, pinned to 2 cores where nproc says 2 (`taskset -c 0,1`, -j2), nothing else running on the machine: `.ci/run` whole 24 min 32 s wall, 47.2 CPU-min (`make test` alone 24.2 min, 46.9 CPU-min, its own record), passed, on commit 9951e7e, 2026-12-17; the same tree's parts vary by up to 1.7x in CPU time between runs on this machine (the two-stage model's extraction, same inputs: 107 to 185 CPU-s), so the margin to 50 CPU-min is small; the cargo and unit tests run beside the flow's parts under make -k). Under -j8 every part that reads the default variant's results waits for the one make that writes them (`ci-default`, Makefile); two makes writing build/default at once failed a CI run): cargo tests (bad input: every file of `tests/cases/bad/`, `bad_sizing/` and `bad_tile/` refused naming its field, a fuzz pass of 400 damaged inputs (`tests/fuzz.rs`), golden netlists,
layout determinism/golden statistics/LEF parse-back, stale sizing refused), Python unit tests (the gate on
synthetic damaged results, ngspice failure signatures on a real aborting deck, Kirchhoff and region checks),
the smoke operating-point bench, the short form (tt 27 °C, ss −40 °C, ff 85 °C with every bench, then every limited row at the condition where the committed full sign-off found its thinnest margin, `spec/worst_conditions.toml`, written by `tools/worst_conditions.py` from the committed datasheets and held current by a test; 20-run Monte Carlo at tt/ss/ff mismatch, the rows' worst set and tt_stat), the gate's
planted inputs on the real short-form results (`tests/gate_faults.py`), the planted circuit faults
(`make bench-faults`: the `[[bench_fault]]` tables of `tests/faults/list.toml`, each a damage script of `tests/faults/bench/` on a copy of the CI-built netlist, whose listed benches run on the copy and whose row must fail on a measured, finite number, judged by the harness `tests/faults/bench/harness.py`: the mirror output M5 halved with M6 = M5/4 → GBW at its worst condition (the fault the brief names), M5 alone halved → offset, cascodes un-crossed → slew ratio, the two-stage's CC shrunk 4x → phase margin and its adaptive bias removed → slew ratio; x = 1 → phase margin, a legal parameter set generated as any user's, `tests/cases/variants/bench_x1.toml`), DRC/LVS of the default and K = 2
variants, the planted layout faults of the one fault list `tests/faults/list.toml` (each a damage script of
`tests/faults/layout/` applied by `tests/faults/run_faults.py` to a copy of the CI-built GDS and judged on exactly
the checks its entry names: on the default node A shorted to the output, net C's trunk opened, a spacing cut, M1
drawn 20 % narrow, the guard ring removed; on ts_cl160 the guard ring removed, the MIM's top plate opened, RZ
shorted) and the two still drawn by the generator from test-case variants (NL-CM units swapped off their
centroid, an NL-CM end dummy moved), the macro checks with planted LEFs and a sweep of
parameter sets within 2:1 (`tests/test_macro_lef.py`, `tests/test_macro_sweep.py`), the peer check against the kit's PCells, post-layout short form, xschem netlist equality (NL-CM and two-stage),
and the Verilog-A model against the transistors; the family's diagonal (k1_cl10, k2_cl47, k4_cl160) through generate, kit DRC, both LVS, GR.1 and the short benches with the gate, and `tests/test_family.py` (the committed files of the diagonal k1_cl10, k2_cl47, k4_cl160 are the hand analysis's choice, re-derived; the equal-power tail holds Iq with its guard band at K = 1, 2, 4; the overview never shows PASS on missing, short, stale or non-finite data). The other six member files are compared with the chooser's answer by `make family-variants-check` only, not by `make test`.

LVS as the block is used (issue 33): `flow/lvs_use.py` wraps a block in a cell `<cell>_use` that places it once
(its pins labelled again in the wrapper) and, on the schematic side, instantiates it once by position in the order
of the datasheet's pin table (the tile: its symbol's order), then runs the kit's KLayout LVS flat and deep and
Magic + Netgen on the wrapper. `make lvs-use-ci` (in `make test`) runs it on the default, ts_cl160 and
tile8_default, clean (flat, deep and Netgen) and under the LVS damages of the same fault list (its
`[[lvs_fault]]` entries, scripts in `tests/faults/lvs/`, applied by `tests/lvs_use_faults.py` to copies): the
block's first two ports exchanged in its `.subckt` line, M1's W and L ×1.011 (KLayout flat and Netgen both fail)
and W ×1.005 (KLayout flat fails; Netgen matches it, its tolerance in the kit's setup being 1 % on W and L). The tile's flat run reads
the wrapper with the labels of the cells below the tile (its OTA and bias bank) removed: with them KLayout's flat
extraction names each port net twice (`in0p,inp`), the kit's port check reports a port mismatch on each and the
eight channels' nets are matched only ambiguously.

## The eight-channel tile

`make tile-signoff TILE=tile8_default` runs every step below in order, counting them, with make's own -jN ngspice
processes (`TILE_JOBS` overrides), and writes the datasheet page to `build/tile8_default/datasheet/`;
`make tile-datasheet-doc TILE=tile8_default` copies it to `docs/datasheets/` (a sign-off changes no committed file).
`make tile TILE=tile8_default` draws `tiles/tile8_default.toml`: eight instances of the default OTA
cell (a hierarchical GDS), a shared PMOS bias bank (common centroid, dummies, guard ring), Metal5
rails and boundary pins `in<k>p`, `in<k>n`, `out<k>`, `ibias`, `vdd`, `vss`, with SPICE, CDL and LEF.
`make tile-check` fills it (`flow/fill.py`, rule-aware, output in `build/`) and runs the kit's full
DRC deck with density (0 violations), KLayout LVS (hierarchical) and Magic + Netgen LVS;
`make tile-op tile-op-post` its operating point; `make tile-rows tile-rows-post` every per-channel row
of the fixed table for every channel over the corner grid (`tools/tile_rows.py`, on `tools/tile_bench.py`),
`make tile-rows-mc` the channel-to-channel GBW and PM spread; `make tile-pex` the coupling between channels.
`make tile-ci` (in `make test`) also plants fill removed, one channel's bias opened, two outputs
swapped, a mis-sized bank and a wrong load on one channel (its GBW row). Figures and reasons: docs/tile.md
(the tile datasheet's figures: `make tile-signoff TILE=tile8_default`, committed in e3fdd23, 2026-12-16, 4453 s on
6 shared cores).

## A variant

```toml
name = "mine"
topology = "class_ab"      # or "class_a": the paper's Fig. 1 reference, same 2Ib and K
supply_mv = 1200
tail_current_pa = 1_000_000   # 2Ib
bias_ratio = 16               # Ibias = 2Ib / 16 into pin ibias
mirror_ratio_k = 1.0
vds3_mv = 40                  # or cascode_ratio_x = ...
load_class_pf = 160           # 10, 47 or 160

[lengths_nm]
input = 2000
load = 1000
cascode = 1000
output = 1000
out_mirror = 2000
tail = 7000
```
(a test runs `nlcm check` and `tools/preview.py` on this block). Save it as `variants/mine.toml`, then
`make preview VARIANT=mine` (seconds) and `make signoff VARIANT=mine`, which ends with one verdict line:
variant, PASS/FAIL, rows passed of total schematic and post-layout, DRC, both LVS, own rules, wall time (the
per-condition tables are in `build/mine/report.txt`). `make -jN` runs N ngspice processes per bench runner
(`BENCH_JOBS` overrides; without -j, one per core).
Widths are never typed: `sizing/nlcm_hand.py` computes them from the device constants that
`sizing/characterise.py` measures on the kit's models. `nlcm check` refuses what cannot be built, naming
the user's field, the value and the limit that follows from the hand analysis or the rules (for example
`vds3_mv` 25–90 mV: below, eq. 7 predicts a negative Gm; above, x > 32; every finger 150 nm–10 µm and at
most 64 fingers, reported on the field that sets it). Exactly one of `vds3_mv` / `cascode_ratio_x`; names
are `[A-Za-z0-9_]` (they become SPICE, GDS and Verilog-A names). A name (of a variant, a two-stage variant or
a tile) has at most 200 bytes: it names files, a file name holds 255 bytes, and the longest one the flow
builds around a name (`.nlcm_ota_<name>_class_a_probe.spice.XXXXXXXX.tmp`) adds 43, while GDS records (65 530
bytes) and SPICE, LEF, xschem and Verilog-A identifiers hold more. The sizing file records a hash of the
parameters it was made from and one of its own content, and `generate` refuses a sizing made from others,
edited by hand, or whose devices differ from what the hand analysis gives the variant (named by device and
key, e.g. `sizing.devices.M3C.wf_nm`: matched pairs equal, lengths the variant's, x the one `vds3_mv` gives).
A `[faults]` table (a planted fault) is refused unless `--test-faults` is given, which the Makefile passes for
files under `tests/cases/` only; every view of such a cell says so. Refusals exit with code 2 and name the
field (its TOML path and line); nothing is written for refused input (the views are written to a temporary
folder and moved into place together).

The subcircuit is `nlcm_ota_<name> inp inn out ibias vdd vss` (inp non-inverting; ibias sinks 2Ib/bias_ratio).
The load, cascode and output lengths are one length: `lengths_nm.cascode` and `lengths_nm.output` must equal
`lengths_nm.load` (eq. 6 of the NL-CM OTA paper, section II.D, assumes equal thresholds of M3 and M3C, and K is a width ratio of
M5 to M3); `nlcm check` refuses anything else, naming the field.

### The generator on its own

`make generate VARIANT=mine` runs these three steps; one at a time (after `make build/char.json .venv/stamp`):

```sh
cargo build --release --locked                     # target/release/nlcm
target/release/nlcm check variants/mine.toml       # the parameters alone: exit 0, or 2 naming the field
.venv/bin/python sizing/nlcm_hand.py --variant variants/mine.toml --char build/char.json \
    --out build/mine/sizing.toml                   # widths from the hand analysis
target/release/nlcm generate variants/mine.toml --sizing build/mine/sizing.toml --out build/mine \
    --area-max 1500                                # .spice .cdl .gds .lef .sym .sch .match.json
```
A cell over 2:1, or over `--area-max` µm², is refused with the field to change and its direction, measured on the
generator's own drawing (the form of the message: `shortening lengths_nm.load reduces it (to <aspect> ...)`).

### Opening the views

The kit's xschem set-up reads `PDK_ROOT` and `PDK` (the machine's default PDK is another kit), so export both:
```sh
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
xschem --rcfile $PDK_ROOT/$PDK/libs.tech/xschem/xschemrc build/mine/nlcm_ota_mine.sch   # schematic (GUI)
xschem --rcfile $PDK_ROOT/$PDK/libs.tech/xschem/xschemrc -n -s -q -x -o /tmp build/mine/nlcm_ota_mine.sch  # netlist only
KLAYOUT_PATH=$PDK_ROOT/$PDK/libs.tech/klayout klayout -e -nn $PDK_ROOT/$PDK/libs.tech/klayout/tech/sg13g2.lyt \
    -l $PDK_ROOT/$PDK/libs.tech/klayout/tech/sg13g2.lyp build/mine/nlcm_ota_mine.gds                   # layout
```
(The GUI forms were not run here, a machine without a display; the netlist-only form was.) `make test` netlists
every generated schematic with that rcfile and holds it equal to the SPICE
netlist (`test-views-xschem`); `build/<v>/layout.png` is the floorplan with the matched sets labelled.

## Using the Verilog-A model

`make model VARIANT=<v>` writes `build/<v>/nlcm_ota_<v>.va` and compiles it with OpenVAF to `.osdi`. The module
is `nlcm_ota_<v>_va` with the subcircuit's pins in the same order, `inp inn out ibias vdd vss`; ngspice loads
it with `pre_osdi` before the circuit is parsed, and an OSDI instance's name starts with `N`. Like the
transistors, the model draws its bias from pin `ibias`: drive it with a current source from vdd of 2Ib /
bias_ratio (62.5 nA for the default); its supply current and output limits follow that current. A follower
with the 0.4 V step of the benches (make test runs this deck on the default's model, `tools/va_example.py`):

```spice
* nlcm_ota_default's Verilog-A model as a unity-gain follower into its 160 pF load class
.control
pre_osdi build/default/nlcm_ota_default.osdi
.endc
.model ota nlcm_ota_default_va
Vdd vdd 0 1.2
Ib vdd ibias 62.5n
Vin inp 0 pulse(0.4 0.8 5u 1n 1n 150u 300u)
N1 inp out out ibias vdd 0 ota
CL out 0 160p
.control
tran 20n 300u
meas tran vhigh find v(out) at=150u
meas tran vlow find v(out) at=299u
meas tran t10 when v(out)=0.44 rise=1
meas tran t90 when v(out)=0.76 rise=1
let sr = 0.32 / (t90 - t10) / 1e6
echo RESULT vhigh=$&vhigh vlow=$&vlow sr_rise_v_per_us=$&sr
.endc
.end
```

## Layout of the repository

```
Cargo.toml             workspace
crates/nlcm/           the generator: params (serde TOML, validated) -> netlists, GDS, LEF, xschem, Verilog-A
  src/params.rs          typed parameter set, units as integers in nm / pA / mV
  src/sizing.rs          the sizing TOML written by the hand analysis
  src/design.rs          the circuit: one device list every view is drawn from
  src/netlist.rs         SPICE (X-cards) and LVS CDL (M-cards)
  src/tech.rs            SG13G2 layers and design rules (one table)
  src/layout/            finger MOS, arrays (common centroid, interdigitation, dummies), guard ring, routing, the OTA cell
  src/lef.rs, src/xschem.rs, src/veriloga.rs
  src/tile.rs            the multi-channel tile: OTA instances, bias bank, rails, pins, its netlists and LEF
  tests/                 CLI, bad input, golden netlists
sizing/                characterise.py (gm/Id bench) and nlcm_hand.py (eq. 6, K1eff, Gm, GBW, ...)
spec/spec.toml         the specification table (brief figure, limit in force); reasons in docs/milestone1.md, grid in docs/milestone2.md
spec/unmet.toml        the unmet list's entries; spec/brief_items.toml the items of the brief mapped to their checks
benches/               ngspice benches, corners and Monte Carlo
flow/                  layout.mk (DRC, LVS, guard-ring rule, peer check), pex.mk (Magic extraction, wrapper),
                       tile.mk (tile: fill.py, block_drc.py with density, tile_check.py, tile_coupling.py)
tiles/                 tile parameter sets users run
variants/              parameter sets users run
tools/                 benchplan.py (the condition grid), run_benches.py, spec_check.py (the gate), crosscheck.py (the second measurement), datasheet.py, run_stamp.py (a page's run), unmet.py (the unmet list), run_unittests.py (unit tests; a skip fails), shrink_lengths.py, model_*/veriloga_write.py, xschem_compare.py, pex_compare.py
docs/                  milestone notes, committed datasheets, docs/crosscheck/ (the second measurement's analysis and pages)
tests/cases/           inputs the project writes itself (bad inputs, golden files, fault variants)
tests/faults/          damage scripts and patches (deliberate test bugs applied to copies: the cross-check's planted
                       faults; minmax/, each worst/least/greatest value swapped, caught by tests/test_worst_values.py)
tests/fixtures/        files taken from elsewhere
```

Package notes: gds21 and lef21 are used at 3.0.0-pre.2 (the version crates.io serves); the LEF writer's
stray `;` after the MACRO name is worked around (see `src/lef.rs`).
