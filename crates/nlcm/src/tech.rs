//! SG13G2 layout technology: GDS layers and the design-rule values this generator uses, in nm.
//!
//! Every value is copied from the kit's rule table
//! `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json`
//! (`drc_rules`), which the kit DRC deck `libs.tech/klayout/tech/drc/` also reads; the rule name
//! of the deck is given for each. Values that are *our* choices (pitches with margin, track widths)
//! are marked "choice" and derived from the rules they must satisfy.

/// (layer, datatype)
pub type Layer = (i16, i16);

pub const ACTIV: Layer = (1, 0);
pub const GATPOLY: Layer = (5, 0);
pub const CONT: Layer = (6, 0);
pub const METAL1: Layer = (8, 0);
pub const METAL1_PIN: Layer = (8, 2);
pub const METAL1_TEXT: Layer = (8, 25);
pub const METAL2: Layer = (10, 0);
pub const METAL2_PIN: Layer = (10, 2);
pub const METAL2_TEXT: Layer = (10, 25);
pub const PSD: Layer = (14, 0);
pub const VIA1: Layer = (19, 0);
pub const VIA2: Layer = (29, 0);
pub const METAL3: Layer = (30, 0);
pub const METAL3_PIN: Layer = (30, 2);
pub const METAL3_TEXT: Layer = (30, 25);
pub const NWELL: Layer = (31, 0);
pub const PR_BOUNDARY: Layer = (189, 0);
// Upper metals: the tile's rails and pin stubs (Metal4/Metal5), the two-stage's MIM (Via3-TopMetal1).
// Defined here once so that the tile, the passives and the LEF abstract name the same layers.
pub const VIA3: Layer = (49, 0);
pub const METAL4: Layer = (50, 0);
pub const METAL4_PIN: Layer = (50, 2);
pub const METAL4_TEXT: Layer = (50, 25);
pub const VIA4: Layer = (66, 0);
pub const METAL5: Layer = (67, 0);
pub const METAL5_PIN: Layer = (67, 2);
pub const METAL5_TEXT: Layer = (67, 25);
pub const TOPVIA1: Layer = (125, 0);
pub const TOPMETAL1: Layer = (126, 0);

/// Drawing grid (`grid` = 0.005 um; deck rule OffGrid).
pub const GRID: i64 = 5;

// ---------------------------------------------------------------- FEOL
/// Act.a: min Activ width.
pub const ACT_W: i64 = 150;
/// Act.b: min Activ space.
pub const ACT_S: i64 = 210;
/// Gat.a: min GatPoly width (also Gat.a1 for the 1.2 V NFET channel length).
pub const GAT_W: i64 = 130;
/// Gat.b: min GatPoly space.
pub const GAT_S: i64 = 180;
/// Gat.c: min GatPoly extension over Activ (end cap).
pub const GAT_ENDCAP: i64 = 180;
/// Gat.d: min GatPoly space to Activ.
pub const GAT_ACT_S: i64 = 70;
/// Cnt.a: Cont width (min and max).
pub const CNT_W: i64 = 160;
/// Cnt.b: min Cont space.
pub const CNT_S: i64 = 180;
/// Cnt.b1: min Cont space in arrays of more than 4 x 4 (we never draw such arrays; kept for reference).
pub const CNT_S_ARRAY: i64 = 200;
/// Cnt.c: min Activ enclosure of Cont.
pub const CNT_ACT_ENC: i64 = 70;
/// Cnt.d: min GatPoly enclosure of Cont.
pub const CNT_GAT_ENC: i64 = 70;
/// Cnt.e: min Cont on GatPoly space to Activ.
pub const CNT_GAT_ACT_S: i64 = 140;
/// Cnt.f: min Cont on Activ space to GatPoly.
pub const CNT_ACT_GAT_S: i64 = 110;
/// pSD.a: min pSD width.
pub const PSD_W: i64 = 310;
/// pSD.c: min pSD enclosure of P+Activ in NWell.
pub const PSD_ACT_ENC: i64 = 180;
/// pSD.c1: min pSD enclosure of P+Activ in PWell (substrate ties).
pub const PSD_ACT_ENC_PWELL: i64 = 30;
/// pSD.d: min pSD space to unrelated N+Activ in PWell.
pub const PSD_NACT_S: i64 = 180;
/// pSD.d1: min pSD space to N+Activ in NWell.
pub const PSD_NACT_S_NWELL: i64 = 30;
/// pSD.i: min pSD enclosure of a PFET gate.
pub const PSD_PGATE_ENC: i64 = 300;
/// pSD.j: min pSD space to an NFET gate.
pub const PSD_NGATE_S: i64 = 300;
/// NW.a: min NWell width.
pub const NW_W: i64 = 620;
/// NW.b: min NWell space.
pub const NW_S: i64 = 620;
/// NW.c: min NWell enclosure of P+Activ.
pub const NW_PACT_ENC: i64 = 310;
/// NW.d: min NWell space to external N+Activ.
pub const NW_NACT_S: i64 = 310;
/// NW.e: min NWell enclosure of an NWell tie (N+Activ).
pub const NW_TIE_ENC: i64 = 240;
/// NW.f: min NWell space to a substrate tie (P+Activ).
pub const NW_PTIE_S: i64 = 240;
/// LU.a / LU.b: max distance of any MOS Activ to a well / substrate tie (20 um).
pub const LU_MAX: i64 = 20_000;
/// LU.d / LU.d1: max extension of tie Activ beyond Cont (6 um).
pub const LU_TIE_EXT: i64 = 6_000;

// ---------------------------------------------------------------- BEOL
/// M1.a: min Metal1 width.
pub const M1_W: i64 = 160;
/// M1.b: min Metal1 space.
pub const M1_S: i64 = 180;
/// M1.e: min Metal1 space when a line is wider than 0.3 um and runs parallel over 1 um.
pub const M1_S_WIDE: i64 = 220;
/// M1.c1: min Metal1 endcap enclosure of Cont (M1.c, the side enclosure, is 0).
pub const M1_CNT_ENDCAP: i64 = 50;
/// M1.d: min Metal1 area (nm^2).
pub const M1_AREA: i64 = 90_000;
/// M2.a / M3.a (Mn.a): min Metal2/3 width.
pub const MN_W: i64 = 200;
/// M2.b / M3.b (Mn.b): min Metal2/3 space.
pub const MN_S: i64 = 210;
/// Mn.e: min Metal2/3 space for lines wider than 0.39 um (we keep tracks narrower).
pub const MN_S_WIDE: i64 = 240;
/// M2.d / M3.d (Mn.d): min Metal2/3 area (nm^2).
pub const MN_AREA: i64 = 144_000;
/// V1.a / V2.a (Vn.a): Via1/Via2 width (min and max).
pub const VIA_W: i64 = 190;
/// V1.b / V2.b (Vn.b): min Via space.
pub const VIA_S: i64 = 220;
/// V1.c: min Metal1 enclosure of Via1.
pub const V1_M1_ENC: i64 = 10;
/// V1.c1: min Metal1 endcap enclosure of Via1.
pub const V1_M1_ENDCAP: i64 = 50;
/// M2.c / M3.c (Mn.c): min Metal2/3 enclosure of Via1/Via2 (also V2.c for Metal2 under Via2).
pub const VN_ENC: i64 = 5;
/// M2.c1 / M3.c1 (Mn.c1 / Vn.c1): min Metal2/3 endcap enclosure of a via.
pub const VN_ENDCAP: i64 = 50;

// ---------------------------------------------------------------- our construction (choices)
/// Source/drain region width between gates: one contact plus Cnt.f on both sides (0.38 um).
pub const SD_W: i64 = CNT_ACT_GAT_S * 2 + CNT_W;
/// Outer S/D end: Cnt.c + Cont + Cnt.f.
pub const SD_END_W: i64 = CNT_ACT_ENC + CNT_W + CNT_ACT_GAT_S;
/// Width of the Metal1 strip on a S/D region, tap or gate stub: Cont + 2 x M1.c1, so the contact
/// endcap rule holds on the long sides and the strip may end flush with the last contact; it also
/// covers Via1 with more than V1.c.
pub const STRIP_W: i64 = CNT_W + 2 * M1_CNT_ENDCAP;
/// Contact pitch along a strip (Cnt.a + Cnt.b, with 0.02 margin for Cnt.b1 in big arrays).
pub const CNT_PITCH: i64 = CNT_W + CNT_S_ARRAY;
/// Gate contact row above Activ: Cnt.e from Activ (the poly bar starts at Gat.d).
pub const GATE_CNT_Y: i64 = CNT_GAT_ACT_S;
/// Gap between Activ islands in one array (Act.b with margin so that the end strips keep M1.b).
pub const ISLAND_GAP: i64 = 300;
/// Gap between a tap column and a MOS array: pSD.c1 + pSD.d (0.21, = Act.b) plus margin.
pub const TAP_GAP: i64 = 260;
/// Metal2 track and Metal3 trunk width (choice: via + 2 x 0.025 enclosure, < 0.39 so Mn.e does not apply).
pub const TRACK_W: i64 = 240;
/// Metal2/3 track pitch: width + Mn.e space (the wide-line space as margin).
pub const TRACK_PITCH: i64 = TRACK_W + MN_S_WIDE;
/// Tap column / ring width of Activ (one contact with Cnt.c on both sides).
pub const TAP_W: i64 = CNT_W + 2 * CNT_ACT_ENC;

/// Round up to the grid.
pub fn snap_up(v: i64) -> i64 {
    (v + GRID - 1).div_euclid(GRID) * GRID
}

/// Round down to the grid.
pub fn snap_down(v: i64) -> i64 {
    v.div_euclid(GRID) * GRID
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn snapping() {
        assert_eq!(snap_up(1), 5);
        assert_eq!(snap_up(5), 5);
        assert_eq!(snap_up(-3), 0);
        assert_eq!(snap_down(-3), -5);
        assert_eq!(snap_down(9), 5);
    }
    #[test]
    fn derived_values_on_grid_and_legal() {
        for v in [SD_W, SD_END_W, STRIP_W, CNT_PITCH, TRACK_W, TRACK_PITCH, TAP_W] {
            assert_eq!(v % GRID, 0, "{v}");
        }
        assert!(STRIP_W >= VIA_W + 2 * V1_M1_ENC && STRIP_W >= M1_W);
        assert!(TRACK_W >= VIA_W + 2 * VN_ENC && TRACK_W >= MN_W && TRACK_W < 390);
        assert!(TAP_W >= ACT_W);
    }
}
