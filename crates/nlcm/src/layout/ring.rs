//! Tap columns (substrate ptap / NWell ntap) and the closed guard ring around the input pair.
//!
//! A tap is Activ of width TAP_W with a contact column along its whole length (LU.d: Activ never
//! extends more than 6 um beyond a contact) and a Metal1 strip; a ptap gets pSD with pSD.c1.
//! The ring is four such bars, overlapping at the corners into one closed Activ/Metal1 loop.

use super::mos::Strip;
use super::{cut_positions, Geom, Rect};
use crate::design::Polarity;
use crate::tech::*;

/// Substrate tie (P+ in PWell) or well tie (N+ in NWell)?
pub fn tap_polarity_for(mos: Polarity) -> Polarity {
    // an NMOS row needs substrate ties (P+), a PMOS row well ties (N+)
    match mos {
        Polarity::N => Polarity::P,
        Polarity::P => Polarity::N,
    }
}

/// Vertical tap column with its Activ from (x0, y0) to (x0 + TAP_W, y1).
pub fn tap_column(g: &mut Geom, x0: i64, y0: i64, y1: i64, tie: Polarity, net: &str) -> Strip {
    let act = Rect::new(x0, y0, x0 + TAP_W, y1);
    g.add(ACTIV, act);
    if tie == Polarity::P {
        g.add(PSD, act.grow(PSD_ACT_ENC_PWELL));
    }
    let cx = x0 + TAP_W / 2;
    let ys = cut_positions(y0, y1, CNT_W, CNT_PITCH, CNT_ACT_ENC);
    for y in &ys {
        g.add(CONT, Rect::new(cx - CNT_W / 2, *y, cx + CNT_W / 2, y + CNT_W));
    }
    let (yb, yt) = (ys[0], ys[ys.len() - 1] + CNT_W);
    g.add(METAL1, Rect::new(cx - STRIP_W / 2, yb, cx + STRIP_W / 2, yt));
    Strip { cx, net: net.to_string(), y_bot: yb, y_top: yt }
}

/// Closed substrate-tie ring whose Activ inner edge is `inner` (the ring is TAP_W wide outside it):
/// the input pair's guard ring. Returns the outer Activ rectangle.
pub fn guard_ring(g: &mut Geom, inner: Rect) -> Rect {
    tap_ring(g, inner, Polarity::P)
}

/// Closed tap ring of polarity `tie` (P+ substrate tie with its pSD, or N+ well tie without) whose
/// Activ inner edge is `inner`, TAP_W wide outside it. Contacts run along every side (kept a contact
/// pitch away from the corners) and Metal1 covers the whole loop. Returns the outer Activ rectangle.
/// One drawing for both kinds: they differ only in the implant, as the tap columns do.
pub fn tap_ring(g: &mut Geom, inner: Rect, tie: Polarity) -> Rect {
    let outer = inner.grow(TAP_W);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0), // bottom
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1), // top
        Rect::new(outer.x0, outer.y0, inner.x0, outer.y1), // left
        Rect::new(inner.x1, outer.y0, outer.x1, outer.y1), // right
    ];
    for (k, s) in sides.iter().enumerate() {
        g.add(ACTIV, *s);
        if tie == Polarity::P {
            g.add(PSD, s.grow(PSD_ACT_ENC_PWELL));
        }
        // Metal1: full side, width STRIP_W centred on the bar (M1.c1 endcap along the long sides).
        let inset = (TAP_W - STRIP_W) / 2;
        g.add(METAL1, s.grow(-inset));
        // Contacts: horizontal sides between the vertical sides' contact columns, vertical sides full.
        let cy = (s.y0 + s.y1) / 2 - CNT_W / 2;
        let cxm = (s.x0 + s.x1) / 2 - CNT_W / 2;
        if k < 2 {
            for x in cut_positions(inner.x0, inner.x1, CNT_W, CNT_PITCH, CNT_S) {
                g.add(CONT, Rect::new(x, cy, x + CNT_W, cy + CNT_W));
            }
        } else {
            for y in cut_positions(s.y0, s.y1, CNT_W, CNT_PITCH, CNT_ACT_ENC) {
                g.add(CONT, Rect::new(cxm, y, cxm + CNT_W, y + CNT_W));
            }
        }
    }
    outer
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn ring_is_closed_and_contacted() {
        let mut g = Geom::default();
        let outer = guard_ring(&mut g, Rect::new(0, 0, 10_000, 5_000));
        assert_eq!(outer, Rect::new(-TAP_W, -TAP_W, 10_000 + TAP_W, 5_000 + TAP_W));
        let conts = g.rects.iter().filter(|(l, _)| *l == CONT).count();
        assert!(conts > 40, "{conts}");
        assert!(g.rects.iter().all(|(_, r)| r.on_grid()));
        // contacts never closer than Cnt.b
        let cs: Vec<Rect> = g.rects.iter().filter(|(l, _)| *l == CONT).map(|(_, r)| *r).collect();
        for (i, a) in cs.iter().enumerate() {
            for b in &cs[i + 1..] {
                assert!(!a.grow(CNT_S / 2 - 1).overlaps(&b.grow(CNT_S / 2 - 1)), "{a:?} {b:?}");
            }
        }
    }
}
