//! Passive kit devices drawn from the kit's layers (our own drawing; the layer stack was read off the
//! kit's cmim / rhigh PCells run as a peer, the dimensions from the kit's DRC rule values):
//!
//! * [`mim`]   `cap_cmim`: MIM (36/0) of w x l between a Metal5 bottom plate (MIM.c: 0.6 um around) and a
//!             TopMetal1 top plate (inset 0.345 um), joined by a Vmim (129/0) array. The LVS deck extracts
//!             w and l from the MIM shape.
//! * [`rhigh`] `rhigh`: a GatPoly resistor drawn horizontally, body = PolyRes (128/0) of l x w under pSD,
//!             nSD, EXTBlock and SalBlock (Rhi.c/e: 0.18 um, SalBlock 0.2 um wider), contacted GatPoly
//!             heads of 0.43 um at both ends with Metal1 pads; the LVS deck extracts w and l from PolyRes.
//!
//! Local frames: the MIM's lower-left corner, the resistor body's lower-left corner, at (0, 0).

use super::mos::Strip;
use super::{cut_positions, Geom, Rect};
use crate::tech::*;

pub const MIM: Layer = (36, 0);
pub const VMIM: Layer = (129, 0);
pub const NSD: Layer = (7, 0);
pub const SALBLOCK: Layer = (28, 0);
pub const HEATRES: Layer = (52, 0);
pub const EXTBLOCK: Layer = (111, 0);
pub const POLYRES: Layer = (128, 0);

/// Metal5 bottom plate around the MIM (MIM.c).
pub const MIM_M5_ENC: i64 = 600;
/// TopMetal1 top plate inside the MIM edge.
pub const MIM_TM1_INSET: i64 = 345;
/// Vmim cut, pitch and distance from the MIM edge (TopMetal1 enclosure of Vmim 0.42 um).
pub const VMIM_W: i64 = 420;
pub const VMIM_PITCH: i64 = 1_260;
pub const VMIM_MIM_ENC: i64 = 765;
/// TopVia1 cut (TV1.a), Metal5 enclosure (TV1.c), TopMetal1 enclosure (TV1.d); TopMetal1 width (TM1.a).
pub const TV1_W: i64 = 420;
pub const TV1_M5_ENC: i64 = 100;
pub const TV1_TM1_ENC: i64 = 420;
pub const TM1_W: i64 = 1_640;
/// MIM.e: TopMetal1 to MIM.
pub const TM1_MIM_S: i64 = 600;

/// rhigh head: GatPoly beyond the body, contact position and Metal1 pad (as the rules give them).
pub const RHI_HEAD: i64 = 430;
/// Rhi.c / Rhi.e: pSD, nSD and EXTBlock enclosure of the GatPoly.
pub const RHI_IMP_ENC: i64 = 180;
/// SalBlock (and EXTBlock over the body) beyond the body's long sides.
pub const RHI_SAL_EXT: i64 = 200;

/// The MIM capacitor of w x l (nm).
/// Returns the geometry and the Metal5 bottom plate and TopMetal1 top plate rectangles.
pub fn mim(w: i64, l: i64) -> (Geom, Rect, Rect) {
    let mut g = Geom::default();
    let m = Rect::new(0, 0, w, l);
    g.add(MIM, m);
    let m5 = m.grow(MIM_M5_ENC);
    g.add(METAL5, m5);
    let tm1 = m.grow(-MIM_TM1_INSET);
    g.add(TOPMETAL1, tm1);
    for x in cut_positions(0, w, VMIM_W, VMIM_PITCH, VMIM_MIM_ENC) {
        for y in cut_positions(0, l, VMIM_W, VMIM_PITCH, VMIM_MIM_ENC) {
            g.add(VMIM, Rect::new(x, y, x + VMIM_W, y + VMIM_W));
        }
    }
    (g, m5, tm1)
}

/// The rhigh resistor of width w and length l (nm), drawn along x: body from x = 0 to l, y = 0 to w.
/// Returns the geometry and the Metal1 pads of its two terminals (left = a, right = b) as strips the
/// router can take to a Metal2 track.
pub fn rhigh(w: i64, l: i64, a: &str, b: &str) -> (Geom, [Strip; 2]) {
    let mut g = Geom::default();
    let body = Rect::new(0, 0, l, w);
    g.add(POLYRES, body);
    g.add(HEATRES, body);
    g.add(SALBLOCK, body.grow_xy(0, RHI_SAL_EXT));
    g.add(EXTBLOCK, body.grow_xy(0, RHI_SAL_EXT));
    let heads = [Rect::new(-RHI_HEAD, 0, 0, w), Rect::new(l, 0, l + RHI_HEAD, w)];
    let mut strips = Vec::new();
    for (k, h) in heads.iter().enumerate() {
        g.add(GATPOLY, *h);
        let imp = h.grow(RHI_IMP_ENC);
        for lay in [PSD, NSD, EXTBLOCK] {
            g.add(lay, imp);
        }
        // contact 0.20 um from the SalBlock (Rhi.d), centred in the head's height
        let cx0 = if k == 0 { -RHI_HEAD + 70 } else { l + RHI_HEAD - 70 - CNT_W };
        let ys = cut_positions(0, w, CNT_W, CNT_PITCH, CNT_GAT_ENC);
        for y in &ys {
            g.add(CONT, Rect::new(cx0, *y, cx0 + CNT_W, y + CNT_W));
        }
        let cx = cx0 + CNT_W / 2;
        let (yb, yt) = (ys[0] - M1_CNT_ENDCAP, ys[ys.len() - 1] + CNT_W + M1_CNT_ENDCAP);
        g.add(METAL1, Rect::new(cx - STRIP_W / 2, yb, cx + STRIP_W / 2, yt));
        strips.push(Strip { cx, net: if k == 0 { a } else { b }.to_string(), y_bot: yb, y_top: yt });
    }
    // implants over the body (the head boxes cover the ends)
    for lay in [PSD, NSD] {
        g.add(lay, body.grow_xy(0, RHI_IMP_ENC));
    }
    (g, [strips[0].clone(), strips[1].clone()])
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn mim_plates_and_cuts() {
        let (g, m5, tm1) = mim(31_600, 31_600);
        assert_eq!(m5, Rect::new(-600, -600, 32_200, 32_200));
        assert!(tm1.w() >= TM1_W);
        let cuts: Vec<&Rect> = g.rects.iter().filter(|(l, _)| *l == VMIM).map(|(_, r)| r).collect();
        assert!(cuts.len() > 400, "{}", cuts.len());
        assert!(cuts.iter().all(|c| c.x0 >= VMIM_MIM_ENC && c.x1 <= 31_600 - VMIM_MIM_ENC + VMIM_PITCH));
    }

    #[test]
    fn rhigh_body_is_w_by_l() {
        let (g, s) = rhigh(500, 11_500, "d1", "nz");
        let body = g.rects.iter().find(|(l, _)| *l == POLYRES).unwrap().1;
        assert_eq!((body.w(), body.h()), (11_500, 500));
        assert_eq!((s[0].net.as_str(), s[1].net.as_str()), ("d1", "nz"));
        assert!(s[0].cx < 0 && s[1].cx > 11_500);
        assert!(g.rects.iter().all(|(_, r)| r.on_grid()));
    }
}
