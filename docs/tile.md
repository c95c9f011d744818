# The eight-channel tile (issue 12, phase 1)

Users of multi-channel readout chips place a tile of eight buffers, not one. `nlcm tile` draws it
from one parameter set. The tile is the finished block that has to pass the kit's density rules. This
note covers the floor plan, the bias bank, the supply rails, the fill and the checks. It also lists
what phase 1 leaves open. Every figure comes from the commands given here, run on the default tile
`tiles/tile8_default.toml`. The runs, named in each section as R1–R4:

| run | command | committed in (date) | cores |
|---|---|---|---|
| R1 | `make tile-signoff TILE=tile8_default` (every step of §1, the rows over the full 83-condition grid schematic and post-layout included) | e3fdd23 (2026-12-16) | 6 shared cores, 4453 s wall |
| R2 | the per-step commands of §1 on the tile of issue 13's OTA and milestone 3's circuit | c2ac92b (2026-12-16) | not recorded |
| R3 | `make tile-rows`, `make tile-rows-post` (tt 27 °C), `make tile-rows-mc`, `make tile-ci` | bc801b8 and ddb060f (2026-12-16) | 2 cores where §10 says so, otherwise not recorded |
| R4 | the same commands on earlier floor plans and OTAs (figures marked "before" or "earlier") | 0f121c8, 5e99332, 8b21a54 (2026-12-16) | not recorded |

R1 wrote the committed datasheet page (docs/datasheets/tile8_default.md). Where a figure below is also on that
page, R1 measured it again and gave the same value as R2 or R3.

## 1. Commands

```sh
make tile TILE=tile8_default          # build/tile8_default/nlcm_tile_tile8_default.{spice,cdl,gds,lef,json}
make tile-check TILE=tile8_default    # fill, full DRC deck with density, unfilled must fail, both LVS
make tile-op tile-op-post             # operating point of the whole tile, schematic / extracted
make tile-mc tile-mc-post             # Monte Carlo of it (tt/ss/ff schematic, tt extracted)
make tile-xtalk tile-fault            # reports: crosstalk step, one output shorted to a rail
make tile-sym-check                   # the xschem symbol netlists to the subcircuit's ports
make tile-pex                         # flat extraction with all coupling capacitances, couplings between channels
make fill-ota-check VARIANT=default   # the same fill and density checks on one OTA cell
make tile-datasheet                   # build/<tile>/datasheet/<tile>.md from the measured results (make tile-datasheet-doc: docs/datasheets/)
make tile-ci                          # part of `make test`
```

`nlcm tile <tile.toml> --variant <v.toml> --sizing <sizing.toml> --iq-ua <uA> --out <dir>` is the
generator. The Makefile passes the channel's Iq limit (spec row `iq`) for the stated IR drop. A bad
value is refused with the field, the value and the limit, and nothing is written (15 cases in
`tests/cases/bad_tile/`). The pitch is checked against the OTA's width: pitch ≥ OTA width + 2 µm.

```toml
name = "tile8_default"
channel = "default"        # the channel variant (variants/ or tests/cases/variants/)
channels = 8               # 2..16
pitch_nm = 46_000
rail_width_nm = 4_000      # Metal5, 1.5..9 um
bank_wf_nm = 2_000         # bias-bank unit PMOS, finger width / length, fingers per device (even)
bank_l_nm = 8_000
bank_fingers = 2
bank_rows = 8              # 1: the bank in a band of its own; > 1: in the row, middle slot
channel_peak_ua = 230      # one channel's class-AB drive, for the peak IR drop
```

## 2. What is drawn

**Hierarchy.** The GDS holds three structures:
- `nlcm_ota_<v>`: the OTA cell exactly as `layout::build` draws it. The tile references it 8 times.
- `nlcm_tile_<t>_bank`: the bias bank, referenced once.
- `nlcm_tile_<t>`: the top cell. It holds only tile routing (Metal4 vertical, Metal5 horizontal),
  Via3/Via4, pins and the prBoundary.

No device layer and no Metal1–3 is drawn at the top (cargo test `gds_is_hierarchical…`). The tile
reads every OTA pin position from the OTA's `Layout::pins` map. Since issue 13 the pins are on the
cell boundary: each is a vertical Metal3 trunk over the rows, the signal pins' (`inp`, `inn`, `out`,
`ibias`) running from their lowest track up to the cell's top edge, `vdd` and `vss` stripes from
the bottom to the top edge. The map carries no layer; the tile assumes Metal3 and drops one Via3 on
each pin, at the point of the pin nearest to where its Metal4 line goes (the via's end cap kept
inside the pin). The only change to the OTA's layout code is `layout::cell::gds_struct`, made
`pub`.

**Floor plan**, from bottom to top:
1. The `ibias` pin stub (Metal4, bottom edge), in a 2 µm band.
2. One row of nine slots at the pitch: channels 0–3, the bank in the middle slot, channels 4–7. The
   OTAs and the bank route on Metal1–3 only, so three Metal5 items run *over* the row: the vss rail
   over its lower part, one bias track per channel over its middle, and the vdd rail over its upper
   part.
3. The channels' pin stubs (Metal4, top edge), in a 2 µm band, right above the OTAs' own signal
   pins on their top edge.

Two earlier floor plans are still reachable:
- rails and tracks in bands of their own: 71.49 µm high, 3296 µm² per channel;
- `bank_rows = 1`, the bank in a band below the row. The `bank_missized` fault uses it.

Each OTA pin gets a Via3 on its Metal3 pin shape and a vertical Metal4 line:
- `inp`, `inn` and `out`: the Via3 at the pin's top end; the line runs up to the top edge as pins
  `in<k>p`, `in<k>n` and `out<k>`, 2 µm long (the band above the cell).
- `vss` and `vdd`: the edge-to-edge stripe passes under its rail, so the Via3 sits right under the
  rail and a short Metal4 line lands on three Via4s.
- `ibias`: the Via3 at the point of the pin nearest to the channel's own bias track, the line to
  the track.

Before issue 13 (pins in a trunk channel at the cell's left side) the signal lines ran down over the
whole cell to the bottom edge; now no channel's signal line crosses a rail or a bias track.

The rails run the full width and are pins at both side edges. Every pin is on the boundary (cargo
test, LEF parse-back with lef21).

**The bias bank.** The brief asks for one shared bias input, distributed by the tile's own mirror. The OTA's
`ibias` pin *sinks* its bias current into the OTA's own NMOS diode (MB/MBS). An NMOS mirror output
also sinks, so it cannot feed that pin. Each channel must be fed a current, so the bank is a PMOS
mirror:
- `MI`: the diode, on the tile pin `ibias`. The user draws Ibias out of it, for example with an
  NMOS reference. This polarity is the opposite of a single OTA's pin. The LEF pin is INOUT/ANALOG.
- `MO0…MO7`: one output per channel, each of the same unit as `MI` (1:1).

The devices are laid out as follows:
- The 1-D order is `D I 0 1 … 7 7 … 1 0 I D`, repeated mirror-symmetrically for more fingers.
- It is padded with dummies at both ends to a multiple of `bank_rows` and cut into rows. Row R−1−r is
  then row r reversed, so every device's centroid is the array's centre in x and in y (cargo test).
- The default is 8 rows of 3 fingers: 2 × 9 device fingers and 6 dummies (gate, source and drain on
  vdd), 29.5 × 27.0 µm as drawn in R2.
- There are N+ well-tie columns at each row's ends.
- A closed N+ guard ring on vdd sits in the bank's NWell.
- The bank routes on Metal1–3 inside its cell, as the OTA now does: Metal2 tracks per row, and one
  Metal3 trunk per bank net over the rows, in columns from the bank's left edge (`route::draw_tracks`
  with no fixed column); no trunk channel beside the well.

The default unit is 2 × 2 µm / 8 µm per device, so WL = 32 µm². With σVth = 2.2 mV·µm/√(WL), this
gives 0.39 mV, about 1 % in current at weak-inversion gm/Id. That is small beside the channel's own
bias diode MB.

**Dummies in LVS.** The end dummies have all four terminals on vdd. The kit's KLayout LVS simplifies
the extracted netlist, and that purges a device whose terminals are all on one net. They are
therefore never on the layout side, and the CDL leaves them out. Netgen keeps them and compares them
against the simulation netlist, which has them (`XMDUM … ng=2`).

## 3. Rails and IR drop (R2; the same figures in R1)

The vdd and vss rails are Metal5, 4 µm wide and 415.4 µm long, over the row. Each is fed from both
side edges.

The sheet resistance is 103 mΩ/sq, the largest Metal5 value in the kit's Magic extraction table
(`resist (allm5)/metal5`). End to end that gives 10.70 Ω.

The drop is computed with the eight channels as point loads at their positions. The worst node is the
middle channel. Each figure below applies to each rail:

| load | current | worst drop |
|---|---|---|
| quiescent: 8 × the Iq limit 2.5 µA, plus the bank's input | 20.06 µA | **23.9 µV** |
| all eight channels at their class-AB peak at once | 8 × 230 µA = 1.84 mA | **2.20 mV** |

The tile writes both figures into `nlcm_tile_<t>.json`. A narrower rail is a parameter: the drop
scales as 1/width.

## 4. Area (R2; the earlier floor plans R4)

| | µm² |
|---|---|
| OTA cell (default, issue 13's packed cell) | 1410.7 (43.36 × 32.535 µm) |
| tile, 415.36 × 36.535 µm | 15 175 |
| **per channel, bias bank and rails included** | **1 897** (1.34 × the single block) |
| of which: the bank's slot, one pitch of the row | 46 × 36.5 µm = 1 681 (210 per channel) |

The rest is the pitch gap (2.64 µm per channel) and the bottom and top bands (2 µm each, the pin
stubs inside them). The rails and the bias tracks cost no area: they run over the row.

The floor plans, per channel:
- bands of their own (OTA of milestone 3): 3 296 µm²;
- rails over the row, bank in a band (`bank_rows = 1`): 2 135 µm² (2 484 with the milestone-3 OTA);
- bank in the row: **1 897 µm²** (2 259 with the milestone-3 OTA, 1608 µm² per cell).

The pitch keeps 46 µm: 2.64 µm between cells, 0.64 µm more than `MIN_CHANNEL_GAP`; 45.36 µm would
save 1.2 %. A shorter bank unit (L = 4 µm, about 2 % current matching) would not shrink the tile: the
bank already fits its slot, which is set by the pitch.

## 5. Fill and the full deck with density (R2; the tile's densities the same in R1)

`flow/fill.py` is the project's own KLayout Python. It works only from the kit's rule tables:
- the main deck's JSON: `sg13g2_tech_default.json` overridden by `sg13g2_tech_mod.json`, the deck's
  own precedence;
- the extra deck's documented filler table (`drc/docs/extra_rules.md`).

It fills these layers on datatype 22:
- Activ;
- GatPoly, never over the Activ fill, because the kit's LVS joins both filler layers to the device
  layers;
- Metal1–5;
- TopMetal1–2.

Keep-outs are every layer each rule names, at the rule's distance: Activ 0.42 µm, Cont/GatPoly
1.1 µm, NWell 1.0 µm and so on. A nofill layer (datatype 23) is honoured if drawn. Half the filler
space is kept inside the prBoundary, so two filled blocks may abut.

The method: cut the allowed area by a grid of maximum-width squares, and keep every piece that is at
least the minimum width each way (as one rectangle). Where it fills more, the parts of the allowed
area that are at least the minimum width wide (a morphological opening) are cut by the same grid and
kept as drawn, rectilinear; a step narrower than the minimum width corner to corner (the deck measures
Euclidean) is cut away on the grid. Issue 13's packed OTA needs it: its free Metal1 room is strips
and corners between the rows, and the one-rectangle-per-square fill reached only 30.0 % Metal1 on the
single cell, below M1.j's 35 %; now 36.3 %. The gap is chosen from wide to narrow until the density reaches
the target: the lower limit plus 40 % of the window. The fill goes into one child cell
`<top>_FILL`. The output is `build/<tile>/<cell>_filled.gds`, git-ignored.

`flow/block_drc.py` runs the kit's `run_drc.py` with nothing switched off: main, extra and density
decks, `--density_thr=2`. Violations are counted from the .lyrdb files. The density deck's own report
must be in its log.

| block | full deck with density | densities % (Activ, GatPoly, M1, M2, M3, M4, M5, TM1, TM2) |
|---|---|---|
| OTA cell, filled | **0** | 45.0, 44.5, 36.3, 46.9, 48.8, 47.2, 47.2, 47.6, 47.6 |
| OTA cell, unfilled (planted: fill removed) | 7: M1.j … M5.j, TM1.c, TM2.c (density only) | 45.0, 44.5, 12.9, 20.8, 4.8, 0, 0, 0, 0 |
| tile, filled | **0** | 44.0, 36.4, 44.9, 50.2, 52.3, 46.3, 50.7, 43.2, 43.2 |
| tile, unfilled (planted: fill removed) | 7: M1.j … M5.j, TM1.c, TM2.c (density only) | 36.4, 36.4, 10.2, 16.5, 3.7, 0.2, 23.3, 0, 0 |

The packed OTA's Activ is above AFil.g's 35 % on its own now, so the unfilled tile no longer
fails AFil.g. The OTA cell's Metal1 (36.3 %) has the least margin: 1.3 points above M1.j.

The planted fault passes only if density rules fail and nothing else does. Run times on the tile (R2, cores not
recorded): fill about 10 s, full deck about 30 s.

## 6. LVS of the filled tile (R2 and R1)

- **KLayout**, the kit's `run_lvs.py --run_mode=deep`. The comparison is hierarchical: the OTA and the
  bank are circuits of their own and are compared as such, with no black box. The default flat mode
  would flatten them. Result: **match**. Every circuit, net, device and pin pair is Match (W/L
  included), judged by `flow/lvs_check.py`.
- **The kit's default (flat) mode.** On the tile as the generator writes it, the flat run fails ("Netlists don't
  match"): the OTA and bank cells keep their own text labels, so the flat extraction names each port net by two
  labels (`in0p,inp`, `out,out0`, `ib0,ibias`). `flow/lvs_use.py` (issue 33) matches in flat mode only on a copy
  whose inner cells' labels are removed. A fix in the generator is not yet done: a user's chip-level flat run of
  the delivered GDS fails as ours did (two tries on copies, both set aside: inner labels removed broke the deep
  mode's and Netgen's pin matching; inner labels moved to the pin datatype left deep mode with warnings on IB0..IB7).
- **Magic + Netgen.** `flow/magic_lvs.tcl` (LVS_HIER=1) extracts with the hierarchy kept. Netgen compares against
  the simulation netlist. Result: **circuits match uniquely**, with no property errors, judged by
  `flow/netgen_check.py`.

Both judges now hold pins **by name**. The planted swap of two channels' outputs exposed a gap: the
channels are identical, so the swapped netlist is isomorphic. KLayout reported Match, and Netgen said
"Netlists match uniquely" while its last line said "Top level cell failed pin matching". Both judges
passed it. Now:
- `lvs_check` requires every pin pair to carry the same name on both sides.
- `netgen_check` fails on "failed pin matching", on `**Mismatch**` in the pin table and on
  "(no matching pin)" in the JSON.

The OTA's own layout checks still pass with the stricter judges.

## 7. Planted faults (`make tile-ci`, in `make test`; figures of R2)

| fault (`tests/cases/tiles/`) | caught by |
|---|---|
| fill removed (OTA and tile) | density rules only (table in §5) |
| `tile8_bias_open`: channel 3's Via4 to its bias track left out | KLayout LVS (CH3, IB3 nets), Netgen; post-layout op: `iq_spread` 99.9 %, `vos_3` 38.0 mV; Monte Carlo: `offset_3sigma_3` 41.1 mV |
| `tile8_swap_outputs`: out2/out5 pin stubs exchanged | KLayout LVS (pin out2 ↔ OUT5), Netgen (pin matching) |
| `tile8_bank_missized`: bank outputs drawn 2× wide | KLayout LVS, Netgen; post-layout op: `iq_tile` 29.4 µA > 20 µA; Monte Carlo: `iq_mc_0..7` 3.70–3.84 µA > 2.5 µA, `iq_tile_mc` 30.0 µA |
| tile symbol with two pin boxes exchanged (`make tile-sym-check`) | xschem netlist of the symbol ≠ the subcircuit's ports |

DRC stays clean on every fault variant. Each fault must be caught by exactly the checks its file
names.

## 8. The tile's operating point (first tile bench; R2, the same figures in R1)

`tools/tile_op.py` sets every channel up as a unity-gain follower at 0.6 V, with Ibias drawn from
`ibias`, at tt and 27 °C. It takes the schematic netlist or Magic's flat extraction.
- It flattens the netlist and gives each transistor to a channel or to the bank.
- It sums each channel's drain currents on vdd from PSP's `ids`.
- It proves Kirchhoff on both rails: I(vdd) must equal the bias and the devices' currents on vdd, and I(vss) the
  devices' currents on vss (a shorted output's current on the rail it is shorted to), each within 1 %.

| row | limit | schematic | post-layout |
|---|---|---|---|
| `iq_tile`, bias distribution included | ≤ 8 × 2.5 µA | 15.83 µA | 15.83 µA |
| `iq_spread`, max \|Iq_k/mean − 1\| | ≤ 10 % (derived, below) | 0.000 % | 0.000 % |
| `vos_k`, each channel | ≤ 10 mV (row `offset_3sigma`) | 0.992 mV × 8 | 0.992 mV × 8 |

Iq per channel is 1.970 µA, bias share included. The systematic offset fell from 1.87 mV (R4) to
0.99 mV with milestone 3's circuit (M7C/M8C self-cascodes). The 10 % spread limit is a nominal check. Without
mismatch the channels are identical, and the only systematic term is the rail drop, which is
microvolts. A channel that lost its bias draws nothing. The Monte Carlo (§10) reports the spread over
mismatch, without a limit of its own yet.

## 9. Coupling between channels (Magic, flat, cthresh 0; `make tile-pex`, R2)

`make tile-pex` gives 1043 capacitors. `flow/tile_coupling.py` names every OTA-internal net by its
channel. Couplings between channels:
- **Bias tracks**: 5–36 fF between neighbouring tracks. They are Metal5 lines in parallel at 0.48 µm
  pitch; the tracks run from each channel to the bank in the middle, so the outer channels' tracks
  share the longest run (ch6–ch7 35.7 fF, ch0–ch1 30.6 fF).
- **Outputs**: an output's total coupling to all nets of other channels is at most **0.023 fF**
  (out4; 0.095 fF before issue 13, R4). The output's Metal4 line now runs up from the OTA's top edge
  through the 2 µm band to the pin, and crosses no bias track. Each channel's internal nodes still
  couple to the bias tracks passing over them, up to 0.075 fF.

The bias node of a channel carries the gates of its tail mirror MT/MTS: 2 × 16 fingers of
0.44 × 7 µm, 98.6 µm² of gate, about 0.76 pF at the kit's 7.7 fF/µm² (`build/char.json`). The
largest neighbour, 36 fF, is about 5 % of it. The crosstalk bench (§10) measures the effect. A
grounded shield track between bias tracks would remove the largest term at +8 × 0.48 µm of track
band. That band lies over the OTAs and costs no area.

Magic leaves the floating fill out of the netlist, so coupling *through* the fill is not in these
numbers.

## 10. Monte Carlo, crosstalk and a fault on one channel (first tile benches, item 4; R2 unless named)

**Monte Carlo** (`tools/tile_mc.py`, `make tile-mc tile-mc-post`). Every device gets its own
mismatch, the bank's included: post-layout, each finger separately. The set is 20 fixed-seed runs,
seed 101, followers at 0.6 V. Each run is proven by Kirchhoff. The spec rows are held for **every
channel inside the tile**:

| set | worst channel offset, \|mean\|+3σ (≤ 10 mV) | worst channel Iq (≤ 2.5 µA) | tile Iq max (≤ 20 µA) | channel current spread σ / max | channel-to-channel offset σ |
|---|---|---|---|---|---|
| mos_tt_mismatch, schematic | 5.89 mV | 2.143 µA | 16.16 µA | 2.38 % / 6.56 % | 1.82 mV |
| mos_ss_mismatch, schematic | 5.91 mV | 2.099 µA | 15.85 µA | 2.37 % / 6.42 % | 1.86 mV |
| mos_ff_mismatch, schematic | 5.80 mV | 2.193 µA | 16.53 µA | 2.40 % / 6.71 % | 1.77 mV |
| mos_tt_mismatch, post-layout | 6.17 mV | 2.144 µA | 16.47 µA | 2.63 % / 6.97 % | 2.05 mV |

The channel current spread (σ 2.4 %) comes mostly from each channel's own bias diode and tail
mirror. The bank's share is about 1 % (§2).

The worst post-layout offset is 6.17 mV (8.73 mV with the milestone-3 OTA before issue 13's matched
arrays and lower systematic offset, R4). The schematic and post-layout runs draw the same seed over a
different device list (post-layout: each finger its own mismatch), so their difference is sampling,
not layout. 20 runs leave 3.8 mV of margin. The full 60-run sets are for phase 2.

Planted faults:
- The mis-sized bank fails `iq_mc_*` and `iq_tile_mc` (3.8 µA per channel).
- The opened bias fails `offset_3sigma_3` (41.1 mV).

Both run 5 runs on the extraction, in `make tile-ci`.

**Rails in simulation.** Magic's extraction keeps capacitance only. `nlcm tile` therefore also writes
`<cell>_rails.spice`, whose subcircuit `<cell>_rails` has the same ports:
- each rail is a chain of Metal5 resistors between the points where the instances' supply lines
  land, at 103 mΩ/sq, 10.68 Ω end to end;
- it is fed at both edges;
- each OTA and the bank hang on their own tap.

This is the netlist the crosstalk and fault benches use for the shared-rail path.

**Crosstalk** (`tools/tile_xtalk.py`, `make tile-xtalk`, a report). Channel 3 steps 400 mV around
0.6 V into 160 pF. The other seven hold their input at 0.6 V, each with its 160 pF load. The run is
tt at 27 °C, gear, 10 000 points over 205 µs.
- With the rails' resistance (schematic; R2, the same figure in R4 and R1): the worst neighbour peak is **0.27 µV** (channels 2 and 4,
  on the falling edge, when the aggressor sinks through vss). It stays inside a 10 µV band at all
  times.
- The aggressor settles to 1 % in 5.56 µs (rise) and 6.11 µs (fall).
- On the ideal-rail schematic the disturbance was below 0.01 µV (R4, an earlier OTA; not re-run).
- On the extraction (C only, ideal rails): the worst peak is **0.20 µV** on the neighbour, channel 2,
  on the rising edge, through the bias-track coupling of §9 (0.31 µV before issue 13, R4). The aggressor
  settles in 4.84 µs (rise) and 7.26 µs (fall) (R2; the same in R1).

The brief gives no limit. This figure is for the datasheet and for phase 2's limit.

**Fault on one channel** (`tools/tile_op.py --short-out`, `make tile-fault`, a report). Channel 3's
output is shorted to a rail, on the rails netlist, and compared with the same netlist unfaulted. The
limits are derived for every other channel:
- its offset may move by at most 10 % of the offset row, 1 mV;
- its supply current may move by at most 5 %, a fifth of the margin the Iq row (2.5 µA) leaves the
  nominal 1.97 µA channel.

| short | tile I(vdd) | worst other-channel offset shift | worst other-channel Iq shift |
|---|---|---|---|
| out3 to vdd | 135.2 µA | < 1 µV (the bench's resolution) | 0.0033 % |
| out3 to vss | 372.7 µA | < 1 µV | 0.0020 % |

The bank gives each channel its own output, so a shorted channel reaches the others only through the
rails. These two benches are **reports, not gates**: no planted fault yet makes the fault bench
fail, and a check that cannot fail does not go into `make test`.

**Every row of the fixed table for every channel** (`tools/tile_rows.py`, `make tile-rows tile-rows-post`,
`make tile-rows-mc`). The conditions are the single block's plan (`tools/benchplan.py`, the same
functions): full = 83 conditions (corner x temperature, supply ends, common-mode ends), short = the 8 of
the single block's CI form. At each condition:
- a loop deck: every channel a follower into 160 pF with the probe of `benches/ac_loop.cir` in its loop.
  One operating point gives each channel's Iq (its bank share included; Kirchhoff-proven) and its
  systematic offset. Then two AC runs per channel, the AC source in that channel's probe only, the
  other seven at DC in their own loops. Loop gain and margins come from `run_benches.py`'s
  `tian_loop_gain` / `loop_metrics`.
- a step deck where the plan steps: all eight inputs step 400 mV at once (the shared bias sees every
  channel slew). The slew is divided by the class-A reference's at the same condition, read from the
  single block's results of the same mode.
Limits and their scaling (GBW: temperature and load class) come from `tools/spec_check.py`. A missing
or non-finite figure fails its row. The input edge is 10 ns (1 ns stopped gear on `ibias` at one
point count). A step deck that still stops with "timestep too small" runs once more on a grid 0.1 %
finer, and the row's note says so. In the first full grid (R3) this happened once (tt -40 C, 1.32 V).

Schematic, full grid, first run (R3: `make tile-rows`, 83 conditions, 842 s on 2 cores, committed in bc801b8).
That run predates the retry: at tt -40 C 1.32 V the step stopped on ibias, its slew ratio there was missing,
and the datasheet page of that run (ddb060f) said FAIL for the schematic full row. Re-run alone with the
retry (`TILE_ROWS_CONDS=tt_m40_vdd1p32`, 37 s, ddb060f), its slew ratio is 123.2. The full grid was then run
again, schematic and post-layout, by the sign-off R1: the committed datasheet's rows "schematic, full" and
"post-layout, full" (83 conditions each) both say **PASS**, the worst slew ratio 36.7 schematic and 37.3
post-layout (channel 0, ss 85 C 1.08 V). CI adds 3.0 min on 2 cores: short grid 106 s, post-layout 35 s,
faults 27 s + 12 s; the whole `make tile-ci` took 13 min 12 s (R3, ddb060f).

Worst channel per row, schematic, full grid (R3; R1 gave the same worst values, to its page's three digits, at the
same channels and conditions):

| row | limit | worst channel value | margin | channel, condition |
|---|---|---|---|---|
| GBW | 17.93 kHz (scaled) | 33.07 kHz | +15.14 kHz | 4, ss 85 C 1.08 V cm 0.4 V |
| PM | 60 deg | 88.80 deg | +28.8 deg | 1, ff -40 C 1.32 V |
| DC gain | 36 dB | 49.73 dB | +13.7 dB | 3, ss 85 C 1.08 V cm 0.4 V |
| Iq (per channel, bias share in) | 2.5 uA | 2.085 uA | +0.415 uA | 0, ff -40 C 1.32 V cm 0.8 V |
| offset (systematic) | 10 mV | 2.37 mV | +7.63 mV | 0, ff 85 C cm 0.8 V |
| slew ratio | 10 | 36.7 | +26.7 | 0, ss 85 C 1.08 V |

Post-layout (the extraction of the filled tile), tt 27 C, full step grid (R3: `make tile-rows-post`, 58 s,
cores not recorded): the worst channel is at GBW
44.43 kHz, PM 88.9 deg, DC gain 53.7 dB, Iq 1.970 uA, offset 0.99 mV, slew ratio 75.2. The
schematic gives 44.47 kHz / 89.18 deg at tt 27 C, and the single block 44.09 kHz / 89.19 deg. The
channels agree to the fourth digit without mismatch. The post-layout rows over all 83 conditions are R1's (the
datasheet's row "post-layout, full": GBW worst 33 kHz, PM 88.4 deg, DC gain 49.7 dB, Iq 2.09 uA, offset 2.37 mV,
slew ratio 37.3; PASS).

**GBW spread over Monte Carlo** (`make tile-rows-mc`: mos_tt_mismatch, 20 runs, seed 101, schematic,
201 s, R3, cores not recorded; the same figures in R1). Over all channels and runs: GBW mean 44.70 kHz, sigma 1.57 kHz, lowest 41.37 kHz.
- Channel-to-channel (each channel against the mean of its run): sigma **3.25 %**, max 10.3 %.
- PM: worst 89.08 deg (row pm_mc, 60 deg, held per channel); channel-to-channel sigma 0.027 deg.
- Post-layout Monte Carlo of the rows was not run (time).

**In CI** (`make tile-ci`):
- the short grid on the schematic;
- tt 27 C post-layout (loop and step);
- two planted faults, each a loop deck at tt 27 C:
  - `tests/cases/tiles/tile8_load_wrong.toml`: channel 3's bench load is 470 pF, wrong for its 160 pF
    class. A single-stage OTA is compensated by its load, so GBW falls to 15.15 kHz (R3). Exactly `gbw_3`
    fails.
  - `tile8_bias_open`, post-layout: channel 3's bias is open, so `gbw_3` (0.09 kHz) and `offset_3`
    (38 mV) fail.

Both must fail on exactly those rows.

## 11. Left for phase 2

- **`make test` on the branch of this note** (i12 merged onto main after issue 13 and milestone 3, R2) was
  not run whole: `tile-ci` and `cargo test --release` were run and passed; the OTA's own parts are main's and
  were not changed (the OTA cell is now 1410.7 µm², within the 1500 µm² area row).
- **Tile benches (item 4), the rest**:
  - the rows' Monte Carlo post-layout (`make tile-rows-mc-post`, not run; the rows' full 83-condition grid
    post-layout was run in R1 and passes);
  - post-layout crosstalk and fault with the rails' resistance inside the extraction (Magic's
    extraction is C-only);
  - a planted fault that makes the fault bench fail, so that it can become a gate;
  - a mis-sized channel *inside* the tile netlist (the generator has no per-channel sizing fault; the
    planted row fault is a wrong bench load, plus the layout's open bias).
- The xschem symbol (`nlcm_tile_<t>.sym`) is written and checked: xschem netlists it to the
  subcircuit's ports, and a copy with two pins swapped fails. The datasheet page
  (`docs/datasheets/tile8_default.md`) is written from the results. Still missing: a tile
  *schematic* (.sch) view.
- **Area pass**: bank unit and arrangement, rail width against the stated drop.
- **Issue 13** is in: the OTA pins sit on the cell boundary (signal trunks to the top edge, supply
  stripes edge to edge). The tile took them from the pins map as before; what changed in the tile
  is where each Via3 sits on its pin, the channel pins moving to the tile's top edge (`ibias` to the
  bottom), and the bank's trunks over its rows. A denser fill (rectilinear pieces) was needed for
  the single packed OTA cell's Metal1.
