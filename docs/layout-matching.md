# Layout matching (issue 13): common centroids, the MC.1 rule, gradient sensitivity, the macro

The runs of the figures below (each section names its own):

| run | what ran | committed in (date) | cores |
|---|---|---|---|
| G1 | MC.1 (`flow/matching_check.py`, as `make layout` runs it) and `tools/gradient_offset.py` on the default's layout at the branch start (4c1dc70) and after; `tests/test_macro_sweep.py`'s parameter sets | d4cae74 and e8d845d (2026-12-16) | not recorded |
| G2 | the same on k2 | 2b502d5 (2026-12-16) | not recorded |
| G3 | `nlcm generate` with the kit's full DRC, both LVS and MC.1 on every committed variant after issue 15's packing, and the default's full sign-off (§4) | 32ef48c (2026-12-16) | not recorded |

Later sign-offs redrew k2 at 2Ib = 0.7 µA (1343 µm², docs/datasheets/k2.md, committed in 6380727); §4's k2 row is
the one G3 measured.

## 1. What is drawn

Every matched set is a list of members (a device, or a series stack) that share one unit finger.
The set is drawn as a common centroid (`crates/nlcm/src/layout/array.rs`, `centroid_units`), and the
same code serves any finger ratio. The members' unit counts (two-finger units with the drain inside)
become a palindrome: each member's units are split in halves, the halves are spread over the left half
by largest deficit, and the one member with an odd count, if any, goes in the centre. The palindrome is
then folded row-major into equal rows. Row `R-1-r` is row `r` reversed, so every member is point
symmetric about the array centre, and all centroids coincide exactly in 1-D and in 2-D. One row is used
where it fits (39 µm: LU.a/LU.b to the end taps). With one row, two members with odd counts are also
allowed: one unit of the first is split into two single fingers at the two ends (M7 in M7/M8).
Impossible orders are refused, not drawn off-centre. The unit tests check the exact centroid for
K = 1, 1.5, 2 and 3, for ratioed mirrors (1:3, 1:4), for 2-D arrays, and for the refusals. Every row of
a set is one group that the packer never splits. A 2-D set of one or two rows may land anywhere, because the
point symmetry holds row pair by row pair; a set of three or more rows (a unit of two fingers at M7:M8 = 1:4
takes five) is stacked in consecutive cell rows at one pitch, centred on one x (`STACK_ROWS` in
`crates/nlcm/src/layout/cell.rs`, since commit 59d0a3b, 2026-12-17: placed row by row, five rows lost the
centroid by 4.7-14 µm at out_mirror 3-6 µm; `crates/nlcm/tests/layout_reach.rs` checks it). No committed
variant has such a set.

| set | members | arrangement (default) |
|---|---|---|
| input_pair | M1, M2 | kept: `D A A B B B B A A D` in the guard ring |
| nlcm_load | M3, M4, M5, M6 (K·units for M5/M6) | one array, palindrome of 2-finger units, dummies MDL (on vdd, gate vss) at both ends |
| cascode | M3C, M4C | 2-finger islands `c a c` / `d b d`, palindrome; a dummy island between two units of one member and at both ends (MDC) |
| out_mirror | M7, M8 | `D M7 M8 M8 M7 D` (M7's unit split to the ends), dummies MDM on node e (gate vss) |
| tail_mirror | MT+MTS, MB+MBS (stacks) | block of MT rows with an even number of stack pairs each and an even number of rows; the MB row in the middle, gaps mirror symmetric about it; dummy MDT beside MB. Where one stack pair's row is at most 16.5 µm wide (tail 7 µm: default, cl47, cl10, k2) the block is a column of one pair per row beside the guard ring, with MB+MBS under MT+MTS and no MDT |

The sizing keeps the counts even, with the same rules in `sizing/nlcm_hand.py` and `hand.rs`:
* M3 has a multiple of 4 fingers. For a non-integer K, M3 takes more (narrower) fingers until
  K·ng3 is a multiple of 4, for example K = 1.5 gives 8 + 12 fingers.
* M3C has a multiple of 4 fingers, of at most 10 µm.
* M7 has an even number of fingers.

Default: M3C 12 → 8 fingers of 7.4 µm and M7 1 → 2 fingers of 0.57 µm. The total widths are the
same to within the 5 nm grid.

The dummies are devices of the netlist, like MD, so both LVS see them. Their terminals are chosen for
the extractors:
* The kit's KLayout LVS purges a device whose terminals are all on one net.
* The benches bind devices by gate and diffusion nets.

The dummies carry no current. The benches' region check holds them "off".

## 2. The rule MC.1 (`flow/matching_check.py`, `make layout`, in sign-off and CI)

MC.1 uses the fingers as drawn. The kit's KLayout LVS database gives every extracted device, its
schematic name (cross-reference) and the placement of each finger it combined. The GDS gives each
finger's gate (GatPoly over Activ) and its surroundings. The sets come from `<cell>.match.json`,
which `nlcm generate` writes. For each set:
* **MC.1a** checks that the gate-area-weighted centroid of every member lies within 5 nm of the first
  member's in x and y. The fingers are on the 5 nm grid, so a true common centroid is exact.
* **MC.1b** checks that the first-neighbour environment of the fingers has the same distribution for
  every member. The environment of a finger, on each side, is the gap to the next poly and how far the
  Activ runs towards it (left and right as a pair).

Planted faults (`make layout-ci`). In both, DRC, both LVS and GR.1 pass:
* `tests/cases/variants/layout_centroid_offset.toml` swaps the first two units of the NL-CM row.
  MC.1a fails (M3/M4 2.76 µm apart).
* `layout_dummy_moved.toml` moves the row's right-end dummy to its left end. The centroids are kept,
  but the last unit loses its neighbour, so MC.1b fails.

Centroid offset per set (largest offset of a member from the first member, x / y), measured by MC.1 on
the layout of the branch start (commit 4c1dc70) and after (G1; k2 G2):

| set | default before | default after | k2 before | k2 after |
|---|---|---|---|---|
| input_pair | 0 / 0 nm | 0 / 0 nm | 0 / 0 nm | 0 / 0 nm |
| nlcm_load (M3–M4 / M3–M5) | 14 920 / 0 nm (12.16 µm / 2.76 µm), environment unequal | 0 / 0 nm | 17 680 / 0 nm, environment unequal | 0 / 0 nm |
| cascode | 14 920 / 0 nm | 0 / 0 nm | 19 060 / 0 nm | 0 / 0 nm |
| out_mirror | 4 380 / 0 nm, environment unequal | 0 / 0 nm | 4 380 / 0 nm, environment unequal | 0 / 0 nm |
| tail_mirror (stacks) | 0 / 475 nm, environment unequal | 0 / 0 nm | 0 / 25 nm, environment unequal | 0 / 0 nm |

Seen individually in the old layout, MB sat 4.19 µm off MT's centroid in x. The stacks are counted as
composite members, because a stack's current is set by both of its devices (§3).

## 3. Gradient sensitivity (`tools/gradient_offset.py`; G1, k2 G2)

**Method.** A linear threshold gradient is applied across the cell. Every finger shifts by
dVT = g · (position − cell centre): |VT| rises for both NMOS and PMOS, and the shift is applied as a
DC source in series with the finger's gate. The finger positions come from the LVS database of the
drawn layout. The netlist is the schematic with every device split into its fingers.

**Bench.** The op bench's unity-gain follower at tt, 27 °C, 1.2 V and Vcm = 0.6 V. The offset and Iq
are reported as changes from the same split netlist without the gradient.

**Magnitude.** g = 0.1 mV/µm. This is the issue's figure and deliberately pessimistic:
* ±2 mV across this 40 µm cell.
* Process gradients are usually quoted per millimetre, i.e. one to two orders smaller.
* The response is linear: 0.05 mV/µm gave −69.05 vs −136.7 µV on the old layout. So the figures
  scale to any other gradient.

| layout (tt 27 °C, 0.1 mV/µm) | added offset, x | added offset, y | added Iq, x | added Iq, y |
|---|---|---|---|---|
| default, branch start (4c1dc70) | −136.7 µV | 17.06 µV | −4.52 nA | 4.80 nA |
| default, after | 16.20 µV | 16.39 µV | 4.65 nA | 3.91 nA |
| k2, branch start | −150.47 µV | 12.96 µV | 3.53 nA | 5.37 nA |
| k2, after | 0.76 µV | 14.24 µV | 3.37 nA | 7.43 nA |

**What remains, and why.** `--within-sets` repeats the run with each matched set (and each other
device) taking the gradient about its own centroid. This removes the part that comes from the sets
sitting at different places in the cell. The y column then falls to 0.01 µV and 0.02 nA. So the y
residual is not a matching error: a gradient moves one whole set against another, and that shifts
bias points, for example the input pair's common VT against the load's.

Within the sets, the default has 5.6 µV of offset and 2.9 nA of Iq left along x (k2: 7.9 µV, 4.8 nA).
Freezing one set at a time attributes them.

* **Offset, to the input pair.** Its residual falls to −0.9 µV when the pair is frozen. `A A B B B B A A`
  has equal centroids, but A's fingers lie further out than B's. In weak inversion the finger currents
  add as exp(−dVT/nUT), so the second-order term (the spread, dVT²) does not cancel. This belongs to the
  kept 1-D arrangement; a 2-D pair would remove it.
* **Iq, to the tail stacks.** The Iq residual falls to −0.2 nA when the tail is frozen. MB and MBS sit
  a finger pitch either side of the MT+MTS centroid, and they do not weigh equally: MB is saturated,
  MBS is in triode.

The whole-cell figures (first table) add the inter-set part: 10.6 µV along x and 16.4 µV along y,
against a linear 137 µV along x before.

## 4. The macro

**Pins.** Metal3 trunks, vertical, over the rows (the rows use Metal1 and Metal2 only; the cell has
no routing channel of its own):
* in columns from the left edge; the tail block beside the guard ring has its own trunks over its
  first gate, the one net it shares with the rows beside it (tail) on a trunk in the gap between
  them, and its bulk on a trunk of its own that the vss tracks of the rows below the band join;
* the signal pins run to the top edge;
* vdd and vss run from the bottom to the top edge, as stripes a power grid can land on;
* the LEF OBS no longer covers a pin's own trunk.

`flow/lef_check.py` checks that the LEF pins equal the GDS pins, that they sit on the edge with the
supplies edge to edge, and that the aspect ratio is at most 2:1. `flow/openroad_lef.py` loads the LEF
in OpenROAD after the kit's `sg13g2_tech.lef` and fails on any warning or error. Both run in
`layout-signoff`. Their planted faults are in `tests/test_macro_lef.py`: a pin moved off the edge, vss
cut short, and an undefined layer, which OpenROAD reports as ODB-0176.

**Aspect ratio** (G1). The packer keeps it within 2:1: it takes the smallest area among the candidates
within the limit. `nlcm generate` refuses a cell over 2:1. `tests/test_macro_sweep.py` generates the
review's sets and seeded random legal sets; all are within 2:1:
* K = 1.5 and 3;
* 2Ib = 2 µA;
* VDS3 = 40/80/90 mV;
* 47 pF;
* doubled lengths (86.5 × 52.9 µm, 1.64:1; before, 131 × 22.7 µm, 5.8:1).

MC.1 also passes on K = 1.5, K = 3, VDS3 = 90 mV, doubled lengths and a random set.

**Area.** `nlcm generate --area-max` is given the area row's limit by the Makefile, from
spec/spec.toml. Over the limit, generate refuses before writing anything, naming the length
parameter whose devices draw the largest gate area.

**Area per committed variant** (limit 1500 µm²; G3). The merge of issue 13 with the circuit of
milestone 3 (M3–M6 1.56 × wider, the self-cascode sink mirror with MDM/MDK) left the default at
47.48 × 40.34 µm = 1915 µm²; generate refused it. Issue 15's packing:

| variant | area | size | aspect ratio |
|---|---|---|---|
| default | 1410.7 µm² (was 1915) | 43.36 × 32.54 µm | 1.33 |
| cl47, cl10 | 1410.7 µm² | 43.36 × 32.54 µm | 1.33 |
| default_min | 1480.5 µm² | 35.28 × 41.97 µm | 1.19 |
| k2 | 2201.8 µm²: over the limit, see below | 50.20 × 43.86 µm | 1.14 |

What took it there (each step checked by the full kit DRC, both LVS and MC.1):
* **No trunk channel.** The Metal3 trunks run over the rows instead of in a channel left of them
  (7.2 µm × the cell height; −274 µm² on the default).
* **The MB row's tracks.** MB's drain strips (the mirror's diode, on the gate net) join the row's own
  gate bar in Metal1, and the MB stack's internal node (one strip) has no track. The S/D gap the MB
  row shares with an MT row, and its mirror image on the other side, fall from 1.44 to 0.54 µm.
* **The tail block as a column beside the guard ring.** Rows of one stack pair, the band of the
  guard-ring row and the rows under it that fit on its left; MC.1's 3 µm window kept free of other
  poly beside the block's fingers. At `lengths_nm.tail` = 8000 a pair's row is 18.2 µm wide and the
  cell would widen by more than it gains in height; at 7000 (W 0.44 µm at the same density) it is
  16.2 µm. `lengths_nm.tail` is 7000 in default, cl47, cl10 and k2. The default's full sign-off
  passes (377 rows, schematic and post-layout); Iq over mismatch is at most 2.098 µA schematic and
  2.176 µA post-layout (ff mismatch), against 2.5 µA. default_min keeps 8000 (its Iq-over-mismatch
  row is the tight one) and fits without the column, but its NL-CM set fails MC.1 since M6 = M5/4
  became a single finger (M5 has 4): no common centroid of two-finger units exists, a sizing
  matter like k2's.

**k2 does not fit by packing.** Its rows alone (each as drawn, before any packing loss) add up to
about 1547 µm²: the cascode islands M3C/M4C (12 + 12 fingers of 9.55 µm at VDS3 = 60 mV) 565 µm²,
the NL-CM array (two rows) 220, the sink cascodes M7C/M8C (two rows) 266, the input-pair ring 202,
the tail column 212, M7/M8 82. Drawing VDS3 = 40 mV as the default does brings the cascodes to
8 + 8 fingers of 5.77 µm, but the cell is still 34.3 × 52.8 µm = 1810 µm². A sizing change is the
remedy (proposed in the issue-15 report); k2 was later drawn at 2Ib = 0.7 µA, 1343 µm².

`generate` does not hold the area row on planted-fault variants, because M5 halved breaks the NL-CM
array; it still holds the aspect ratio.

## 5. The datasheet picture

`flow/layout_png.py` renders the floorplan at 2000 px, with every matched set outlined and labelled
from MC.1's measured fingers. The datasheet shows it at 1100 px below the plots. On the A4 page it
spans two plot columns.
