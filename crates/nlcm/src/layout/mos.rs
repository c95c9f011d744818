//! One diffusion array of MOS fingers: Activ, GatPoly with a contacted poly bar per gate run,
//! S/D contacts with Metal1 strips, and pSD for PMOS. Our own drawing, not the kit PCell.
//!
//! Local frame: Activ bottom at y = 0, first Activ edge at x = 0. Per finger:
//!
//! ```text
//!   |<-end->|<-L->|<- SD_W ->|<-L->|<-end->|          poly bar + M1 bar above Activ (gate run)
//!   | strip | gate|  strip   | gate| strip |          strips: Cont column + Metal1, routed down
//! ```
//! Neighbouring fingers share the strip when its net agrees (fingers are flipped to make it agree);
//! otherwise a new Activ island starts after `ISLAND_GAP`. A finger narrower than one contact
//! (wf < 0.30 um) gets "dog-bone" contact patches on each strip, with wider S/D regions so the
//! patches keep Gat.d to the gate poly.

use super::{cut_positions, Geom, Rect};
use crate::design::{Device, Polarity};
use crate::tech::*;
use std::collections::BTreeMap;

#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Finger {
    /// Index of the device in `Design::devices`.
    pub dev: usize,
    pub gate: String,
    pub s: String,
    pub d: String,
    pub wf: i64,
    pub l: i64,
}

/// Add each finger's gate area (wf x L, nm^2) to its device's total in `gate_area` (the layout's
/// record that every device is drawn at its full size).
pub fn add_gate_area(gate_area: &mut BTreeMap<String, i64>, fingers: &[Finger], devs: &[Device]) {
    for f in fingers {
        *gate_area.entry(devs[f.dev].name.clone()).or_default() += f.wf * f.l;
    }
}

/// Where a group of fingers wider than `limit` (drawn as one array) is cut: into the fewest pieces
/// of at most `limit` (LU.a/LU.b distance to the tap columns between them, and row packing), cuts as
/// evenly spaced as the fingers allow. With `even_cuts` a cut after an odd finger count moves one
/// finger on, so that each piece keeps shared diffusions paired (the NL-CM asks this only of groups
/// of an even finger count; the two-stage of every group). Returns the finger ranges of the pieces.
pub fn split_ranges(pol: Polarity, fingers: &[Finger], limit: i64, even_cuts: bool) -> Vec<std::ops::Range<usize>> {
    let w = width(pol, fingers);
    let n = fingers.len();
    let k = (((w + limit - 1) / limit).max(1) as usize).min(n);
    let mut out = Vec::new();
    let mut start = 0;
    for i in 0..k {
        let mut end = n * (i + 1) / k;
        if even_cuts && end % 2 == 1 && end < n {
            end += 1;
        }
        if end > start {
            out.push(start..end);
        }
        start = end;
    }
    out
}

/// A contacted S/D (or tap) strip: Metal1 of width STRIP_W centred at `cx`, drawn from `y_bot` to
/// `y_top`; the router extends it down to the net's Metal2 track.
#[derive(Debug, Clone, PartialEq)]
pub struct Strip {
    pub cx: i64,
    pub net: String,
    pub y_bot: i64,
    pub y_top: i64,
}

/// A gate run's Metal1 bar; the router draws a STRIP_W stub at `cx` from `y` up to the gate track.
#[derive(Debug, Clone, PartialEq)]
pub struct GateConn {
    pub cx: i64,
    pub net: String,
    pub y: i64,
}

#[derive(Debug, Clone, Default)]
pub struct ArrayOut {
    pub geom: Geom,
    pub strips: Vec<Strip>,
    pub gates: Vec<GateConn>,
    /// Right edge of the last Activ island (left edge is 0).
    pub width: i64,
    /// Top of the highest Metal1 gate bar.
    pub m1_top: i64,
    /// Gate area (sum of L x wf over the fingers), nm^2, for the tests.
    pub gate_area: i64,
    /// Activ area (sum over islands and patches), nm^2.
    pub activ_area: i64,
}

/// Width of one contacted S/D region between two gates.
fn sd_inner(wf: i64) -> i64 {
    if wf >= TAP_W {
        SD_W
    } else {
        // dog-bone: patch (TAP_W) plus Gat.d to the gate on both sides.
        TAP_W + 2 * GAT_ACT_S
    }
}

/// Width of an outer S/D region (Activ edge to gate).
/// Activ from an island's outer gate edge to the island's end (its end strip): wider for a finger
/// narrower than a tap, whose strip needs the tap's width.
pub fn sd_end(wf: i64) -> i64 {
    if wf >= TAP_W {
        SD_END_W
    } else {
        TAP_W + GAT_ACT_S
    }
}

/// Orientation and island breaks: returns for each finger (left net, right net, starts_island).
fn orient(fingers: &[Finger]) -> Vec<(String, String, bool)> {
    let mut out: Vec<(String, String, bool)> = Vec::with_capacity(fingers.len());
    for (i, f) in fingers.iter().enumerate() {
        let prev = i.checked_sub(1).map(|j| (&fingers[j], &out[j].1));
        let share = prev.and_then(|(p, right)| {
            if p.wf != f.wf || p.l != f.l {
                None
            } else if *right == f.s {
                Some((f.s.clone(), f.d.clone()))
            } else if *right == f.d {
                Some((f.d.clone(), f.s.clone()))
            } else {
                None
            }
        });
        match share {
            Some((l, r)) => out.push((l, r, false)),
            None => {
                // New island: put the net the next finger can share on the right.
                let next = fingers.get(i + 1).filter(|n| n.wf == f.wf && n.l == f.l);
                let flip = match next {
                    Some(n) => (n.s == f.s || n.d == f.s) && !(n.s == f.d || n.d == f.d),
                    None => false,
                };
                if flip {
                    out.push((f.d.clone(), f.s.clone(), true));
                } else {
                    out.push((f.s.clone(), f.d.clone(), true));
                }
            }
        }
    }
    out
}

/// Draw one strip region centred at cx over a finger of width wf: contacts, Metal1, and the
/// dog-bone patch if needed.
fn draw_strip(g: &mut Geom, cx: i64, wf: i64, net: &str, activ_area: &mut i64) -> Strip {
    let (y0, y1) = if wf >= TAP_W {
        (0, wf)
    } else {
        let patch = Rect::new(cx - TAP_W / 2, wf - TAP_W, cx + TAP_W / 2, wf);
        g.add(ACTIV, patch);
        *activ_area += patch.area() - TAP_W.min(patch.w()) * wf.min(patch.h());
        (wf - TAP_W, wf)
    };
    let ys = cut_positions(y0, y1, CNT_W, CNT_PITCH, CNT_ACT_ENC);
    assert!(!ys.is_empty(), "no contact fits in a strip of {wf} nm");
    for y in &ys {
        g.add(CONT, Rect::new(cx - CNT_W / 2, *y, cx + CNT_W / 2, y + CNT_W));
    }
    let (yb, yt) = (ys[0], ys[ys.len() - 1] + CNT_W);
    g.add(METAL1, Rect::new(cx - STRIP_W / 2, yb, cx + STRIP_W / 2, yt));
    Strip { cx, net: net.to_string(), y_bot: yb, y_top: yt }
}

/// Draw the fingers left to right.
/// The width `draw` gives these fingers, remembered per thread: the packer asks it of the same rows
/// thousands of times per cell (measured: most of `nlcm generate`'s time went to drawing rows only to read
/// their width). `draw` reads nothing but its arguments, so the cached width is the drawn one.
pub fn width(pol: Polarity, fingers: &[Finger]) -> i64 {
    use std::cell::RefCell;
    use std::collections::HashMap;
    thread_local! {
        // one map per polarity, looked up by the slice (no copy of the fingers on a hit)
        static WIDTHS: RefCell<[HashMap<Vec<Finger>, i64>; 2]> = RefCell::new([HashMap::new(), HashMap::new()]);
    }
    let p = (pol == Polarity::P) as usize;
    if let Some(w) = WIDTHS.with(|m| m.borrow()[p].get(fingers).copied()) {
        return w;
    }
    let w = draw(pol, fingers).width;
    WIDTHS.with(|m| m.borrow_mut()[p].insert(fingers.to_vec(), w));
    w
}

pub fn draw(pol: Polarity, fingers: &[Finger]) -> ArrayOut {
    assert!(!fingers.is_empty());
    let or = orient(fingers);
    let mut o = ArrayOut::default();
    let mut x = 0;
    // gate x-ranges per finger
    let mut gx = Vec::with_capacity(fingers.len());
    let mut island_start = 0;
    for (i, f) in fingers.iter().enumerate() {
        assert!(f.wf % GRID == 0 && f.l % GRID == 0 && f.wf >= ACT_W && f.l >= GAT_W);
        let (left, right, new_island) = &or[i];
        if *new_island {
            if i > 0 {
                x += ISLAND_GAP;
            }
            island_start = x;
            let cx = x + TAP_W / 2;
            let s = draw_strip(&mut o.geom, cx, f.wf, left, &mut o.activ_area);
            o.strips.push(s);
            x += sd_end(f.wf);
        }
        gx.push(x);
        o.gate_area += f.l * f.wf;
        x += f.l;
        let last_in_island = or.get(i + 1).map_or(true, |n| n.2);
        if last_in_island {
            let end = x + sd_end(f.wf);
            let cx = end - TAP_W / 2;
            let s = draw_strip(&mut o.geom, cx, f.wf, right, &mut o.activ_area);
            o.strips.push(s);
            let act = Rect::new(island_start, 0, end, f.wf);
            o.geom.add(ACTIV, act);
            o.activ_area += act.area();
            x = end;
        } else {
            let cx = x + sd_inner(f.wf) / 2;
            let s = draw_strip(&mut o.geom, cx, f.wf, right, &mut o.activ_area);
            o.strips.push(s);
            x += sd_inner(f.wf);
        }
    }
    o.width = x;
    // Gates and gate runs (consecutive fingers in one island with the same gate net).
    let mut i = 0;
    while i < fingers.len() {
        let f = &fingers[i];
        let mut j = i + 1;
        while j < fingers.len() && !or[j].2 && fingers[j].gate == f.gate {
            j += 1;
        }
        for k in i..j {
            o.geom.add(GATPOLY, Rect::new(gx[k], -GAT_ENDCAP, gx[k] + fingers[k].l, f.wf + GAT_ACT_S));
        }
        // Poly bar: from Gat.d above Activ, holding one contact row with Cnt.d all round.
        let bar_y0 = f.wf + GAT_ACT_S;
        let cy0 = f.wf + GATE_CNT_Y;
        let bar_y1 = cy0 + CNT_W + CNT_GAT_ENC;
        let (mut bx0, mut bx1) = (gx[i], gx[j - 1] + fingers[j - 1].l);
        let min_w = CNT_W + 2 * CNT_GAT_ENC;
        if bx1 - bx0 < min_w {
            let c = (bx0 + bx1) / 2;
            bx0 = snap_down(c - min_w / 2);
            bx1 = bx0 + min_w;
            if bx1 < gx[j - 1] + fingers[j - 1].l {
                bx1 += GRID;
            }
        }
        o.geom.add(GATPOLY, Rect::new(bx0, bar_y0, bx1, bar_y1));
        let cs = cut_positions(bx0, bx1, CNT_W, CNT_PITCH, CNT_GAT_ENC);
        for c in &cs {
            o.geom.add(CONT, Rect::new(*c, cy0, c + CNT_W, cy0 + CNT_W));
        }
        let mx0 = cs[0] - M1_CNT_ENDCAP;
        let mx1 = cs[cs.len() - 1] + CNT_W + M1_CNT_ENDCAP;
        o.geom.add(METAL1, Rect::new(mx0, cy0, mx1, cy0 + CNT_W));
        let cx = snap_down((mx0 + mx1) / 2);
        o.gates.push(GateConn { cx, net: f.gate.clone(), y: cy0 });
        o.m1_top = o.m1_top.max(cy0 + CNT_W);
        i = j;
    }
    if pol == Polarity::P {
        // pSD.c (0.18 around P+Activ) and pSD.i (0.30 beyond the PFET gate) over the whole array.
        let act = o.geom.bbox(&[ACTIV]).expect("activ");
        o.geom.add(PSD, act.grow_xy(PSD_ACT_ENC, PSD_PGATE_ENC));
    }
    o
}

#[cfg(test)]
mod tests {
    use super::*;
    fn f(dev: usize, g: &str, s: &str, d: &str, wf: i64, l: i64) -> Finger {
        Finger { dev, gate: g.into(), s: s.into(), d: d.into(), wf, l }
    }
    #[test]
    fn fingers_share_strips() {
        let fs = vec![f(0, "g", "s", "d", 1000, 500), f(0, "g", "s", "d", 1000, 500)];
        let o = draw(Polarity::N, &fs);
        assert_eq!(o.strips.len(), 3);
        assert_eq!(o.strips.iter().map(|s| s.net.as_str()).collect::<Vec<_>>(), ["s", "d", "s"]);
        assert_eq!(o.gates.len(), 1);
        assert_eq!(o.width, 2 * SD_END_W + 2 * 500 + SD_W);
        assert_eq!(o.gate_area, 2 * 500 * 1000);
        assert!(o.geom.rects.iter().all(|(_, r)| r.on_grid()));
    }
    #[test]
    fn unrelated_fingers_break_island() {
        let fs = vec![f(0, "g", "s", "d", 1000, 500), f(1, "h", "x", "y", 1000, 500)];
        let o = draw(Polarity::P, &fs);
        assert_eq!(o.strips.len(), 4);
        assert_eq!(o.gates.len(), 2);
        assert_eq!(o.geom.rects.iter().filter(|(l, _)| *l == ACTIV).count(), 2);
    }
    #[test]
    fn narrow_finger_gets_dogbone() {
        let o = draw(Polarity::N, &[f(0, "g", "s", "d", 150, 130)]);
        assert_eq!(o.strips.len(), 2);
        assert!(o.geom.rects.iter().filter(|(l, _)| *l == ACTIV).count() >= 3);
        assert!(o.geom.rects.iter().all(|(_, r)| r.on_grid()));
    }
}
