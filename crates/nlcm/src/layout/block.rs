//! The tail mirror's series stacks (MT over MTS, MB over MBS) as one compact block of rows.
//!
//! Every MT row holds the same piece of `s` stack pairs (`lo up | up lo | ...`), the MB pair
//! alone in the middle row, centred on the finger grid of the MT rows (MB at the centroid of MT
//! in x and y). Rows alternate orientation so that
//! * two rows facing with their S/D sides share the Metal2 tracks between them (strips of the same
//!   net at the same x are one Metal1 column; different nets reach their own tracks, the upper
//!   row's nets on the upper tracks, a track slot left empty and the gap opened where a strip would
//!   reach its track over the contacts of the other row's strip at its x, [`gap_slots`]), and
//! * two rows facing with their gate sides share one contacted poly bar (all gates are `ibias`)
//!   and one gate track over it.
//!
//! Tap columns on both sides span the whole block (the bulk track vias land on them).

use super::array::find;
use super::mos::{self, Finger};
use super::ring::tap_column;
use super::route::Track;
use super::{cut_positions, Geom, Rect};
use crate::design::{Design, Polarity};
use crate::tech::*;
use std::collections::BTreeMap;

/// S/D gap between two facing rows: the upper row's gate poly end caps and the lower row's.
const SD_GAP_MIN: i64 = 2 * GAT_ENDCAP + GAT_S;
/// Poly bar height (one contact row with Cnt enclosure).
const BAR_H: i64 = CNT_W + 2 * CNT_GAT_ENC;
/// Gate gap: Gat.d, bar, Gat.d.
const GATE_GAP: i64 = 2 * GAT_ACT_S + BAR_H;
/// Highest S/D track centre above a row's Activ bottom (row with its gate bar above): the
/// Via1's Metal1 keeps M1.b to that row's own gate bar.
fn sd_track_top(wf: i64) -> i64 {
    // ... and a track pitch below the gate track over the poly bar
    (wf + GATE_CNT_Y - M1_S - V1_M1_ENDCAP - VIA_W / 2).min(wf + GAT_ACT_S + BAR_H / 2 - TRACK_PITCH)
}

/// A strip's Metal1 from `lo` to `hi`; a short one is widened (M1.d), not lengthened: lengthened,
/// it would reach towards the strips and vias of the facing row (the block's fingers are at least
/// 1 um long, so a wider strip keeps M1.b to its neighbours along the row).
fn strip_m1(cx: i64, lo: i64, hi: i64) -> Rect {
    let min_area = super::route::M1_MIN_LEN * STRIP_W;
    let w = if (hi - lo) * STRIP_W >= min_area { STRIP_W } else { snap_up((min_area + hi - lo - 1) / (hi - lo)) };
    let w = w + w % (2 * GRID);
    Rect::new(cx - w / 2, lo, cx + w / 2, hi)
}

pub struct Block {
    pub geom: Geom,
    pub tracks: Vec<Track>,
    pub gate_area: BTreeMap<String, i64>,
    /// One stack pair per row ([`column_mode`]).
    pub column: bool,
}

struct RowDraw {
    /// Activ-level shapes in the local frame (Activ bottom y = 0), gate bars removed.
    geom: Geom,
    strips: Vec<mos::Strip>,
    /// Gate poly x ranges.
    gates: Vec<(i64, i64)>,
    fingers: Vec<Finger>,
}

fn draw_row(fingers: Vec<Finger>, dx: i64) -> RowDraw {
    let wf = fingers[0].wf;
    let a = mos::draw(Polarity::N, &fingers);
    let mut geom = Geom::default();
    let mut gates = Vec::new();
    for (l, r) in &a.geom.rects {
        if r.y0 >= wf + GAT_ACT_S {
            continue; // the array's own gate bar, contacts and Metal1 over it
        }
        if *l == GATPOLY {
            gates.push((r.x0 + dx, r.x1 + dx));
        }
        geom.add(*l, r.shift(dx, 0));
    }
    let strips = a.strips.iter().map(|s| mos::Strip { cx: s.cx + dx, ..s.clone() }).collect();
    RowDraw { geom, strips, gates, fingers }
}

/// Net order of the tracks between an upper and a lower row (upper-only nets, shared, lower-only),
/// or None if two different nets meet at one x in an order the tracks cannot serve.
fn gap_order(up: &[mos::Strip], lo: &[mos::Strip]) -> Option<Vec<String>> {
    let seen = |v: &[mos::Strip]| {
        let mut o: Vec<String> = Vec::new();
        for s in v {
            if !o.contains(&s.net) {
                o.push(s.net.clone());
            }
        }
        o
    };
    let (nu, nl) = (seen(up), seen(lo));
    let mut order: Vec<String> = nu.iter().filter(|n| !nl.contains(n)).cloned().collect();
    order.extend(nu.iter().filter(|n| nl.contains(n)).cloned());
    order.extend(nl.iter().filter(|n| !nu.contains(n)).cloned());
    let idx = |n: &str| order.iter().position(|o| o == n).unwrap();
    for a in up {
        for b in lo {
            if (a.cx - b.cx).abs() < STRIP_W + M1_S && a.net != b.net && idx(&a.net) >= idx(&b.net) {
                return None;
            }
        }
    }
    Some(order)
}

/// Track slots of the S/D gap between an upper row (strips `up`) and the lower row facing it
/// (`lo`), for the nets of `order` ([`gap_order`]): slot k lies k track pitches below the top track
/// (`sd_track_top(wf)` over the upper row's Activ bottom). Also the smallest gap the slots ask.
///
/// `up_direct` and `lo_direct` are strips of the rows that reach no track (their contacts' Metal1
/// only). A strip that reaches its track past a strip of the other row at its x (another net) would
/// meet that strip's Metal1 when the track lies over the other row's contacts (the tracks lie under
/// the rows' Activ when the fingers are wide): the lower strip's track moves down to slots whose
/// via pad keeps M1.b below the upper strip's contacts, and the gap opens until the upper strip's
/// via pad keeps M1.b above the lower strip's contacts. With no such strip the slots are 0, 1, 2, ...
fn gap_slots(order: &[String], up: &[mos::Strip], lo: &[mos::Strip], up_direct: &[mos::Strip], lo_direct: &[mos::Strip], wf: i64) -> (Vec<i64>, i64) {
    let top = sd_track_top(wf);
    let via_half = VIA_W / 2 + V1_M1_ENDCAP;
    let near = |a: &mos::Strip, b: &mos::Strip| (a.cx - b.cx).abs() < STRIP_W + M1_S && a.net != b.net;
    let ups: Vec<&mos::Strip> = up.iter().chain(up_direct).collect();
    let los: Vec<&mos::Strip> = lo.iter().chain(lo_direct).collect();
    let mut slots: Vec<i64> = Vec::with_capacity(order.len());
    for net in order {
        // a lower strip of this net: its via pad (slot k) at most M1.b below the facing upper
        // strip's contacts (Metal1 from the upper row's Activ bottom + y_bot up)
        let min_slot = lo
            .iter()
            .filter(|b| &b.net == net)
            .flat_map(|b| ups.iter().filter(move |a| near(a, b)))
            .map(|a| (top + via_half + M1_S - a.y_bot + TRACK_PITCH - 1).div_euclid(TRACK_PITCH))
            .max()
            .unwrap_or(0);
        let next = slots.last().map_or(0, |s| s + 1);
        slots.push(next.max(min_slot));
    }
    let slot = |n: &str| slots[order.iter().position(|o| o == n).unwrap()];
    // an upper strip's via pad at least M1.b above the facing lower strip's contacts (Metal1 down
    // to the lower row's Activ top - y_bot)
    let gap = up
        .iter()
        .flat_map(|a| los.iter().filter(move |b| near(a, b)).map(move |b| slot(&a.net) * TRACK_PITCH - top + via_half + M1_S - b.y_bot))
        .max()
        .unwrap_or(0);
    (slots, gap)
}

/// Stack pairs per MT row: as many as fit in `max_w` with the two tap columns; for the common
/// centroid, the largest even count that divides the `n` stacks into an even number of rows (a row
/// `lo up | up lo ...` is then mirror symmetric and the MB row sits in the middle of the rows),
/// else the widest rows.
pub fn stack_slots(wf: i64, l: i64, n: usize, max_w: i64) -> usize {
    let f = |s: &str, d: &str| Finger { dev: 0, gate: "g".into(), s: s.into(), d: d.into(), wf, l };
    let piece = |slots: usize| -> Vec<Finger> {
        (0..slots).flat_map(|j| if j % 2 == 0 { [f("v", "m"), f("m", "t")] } else { [f("m", "t"), f("v", "m")] }).collect()
    };
    let row_w = |s: usize| mos::width(Polarity::N, &piece(s)) + 2 * (TAP_W + TAP_GAP);
    let mut smax = 1;
    while smax < n && row_w(smax + 1) <= max_w {
        smax += 1;
    }
    (2..=smax).rev().find(|&s| s % 2 == 0 && n % s == 0 && (n / s) % 2 == 0).unwrap_or(smax)
}

/// Widest tail block drawn as a column (one stack pair per row), which the cell can place beside
/// the input pair's guard ring and the rows under it.
pub const COLUMN_MAX_W: i64 = 16_500;

/// Width of a block row of `slots` stack pairs with its two tap columns.
fn block_row_w(wf: i64, l: i64, slots: usize) -> i64 {
    let f = |s: &str, d: &str| Finger { dev: 0, gate: "g".into(), s: s.into(), d: d.into(), wf, l };
    let piece: Vec<Finger> = (0..slots).flat_map(|j| if j % 2 == 0 { [f("v", "m"), f("m", "t")] } else { [f("m", "t"), f("v", "m")] }).collect();
    mos::width(Polarity::N, &piece) + 2 * (TAP_W + TAP_GAP)
}

/// Whether the tail block is a column of one stack pair per row: when such a row is at most
/// COLUMN_MAX_W wide and the stacks make an even number of rows (MB's row in the middle).
pub fn column_mode(mt_wf: i64, mt_l: i64, n: usize) -> bool {
    n % 2 == 0 && block_row_w(mt_wf, mt_l, 1) <= COLUMN_MAX_W
}

/// Stack pairs per MT row of the block the cell draws.
pub fn block_slots(mt_wf: i64, mt_l: i64, n: usize) -> usize {
    if column_mode(mt_wf, mt_l, n) {
        1
    } else {
        stack_slots(mt_wf, mt_l, n, super::cell::MAX_GROUP_W)
    }
}

/// Whether the block's MB row takes the dummy MDT beside MB: when the MT rows hold an even number
/// of stack pairs, their upper devices sit between two gates and MB needs a neighbour there too
/// (with one pair per row every finger is at a row end, like MB and MBS without a dummy).
pub fn mb_row_has_dummy(mt_wf: i64, mt_l: i64, n: usize) -> bool {
    block_slots(mt_wf, mt_l, n) % 2 == 0
}

/// Build the block if the design has the two stacks with equal finger geometry; `max_w` bounds
/// a row's width (LU distance to the tap columns).
pub fn tail_block(d: &Design, max_w: i64) -> Option<Block> {
    let names = ["MT", "MTS", "MB", "MBS"];
    let devs: Vec<_> = names.iter().map(|n| find(d, n)).collect::<Option<Vec<_>>>()?;
    let (wf, l) = (devs[0].1.wf_nm, devs[0].1.l_nm);
    if devs.iter().any(|(_, x)| x.wf_nm != wf || x.l_nm != l || x.pol != Polarity::N) || l < 1_000 || wf < TAP_W {
        return None;
    }
    let n = (devs[0].1.ng * devs[0].1.m) as usize;
    if n != (devs[1].1.ng * devs[1].1.m) as usize || devs[2].1.ng * devs[2].1.m != 1 || devs[3].1.ng * devs[3].1.m != 1 || n < 2 {
        return None;
    }
    let bulk = devs[0].1.b.clone();
    let fg = |k: usize| Finger { dev: devs[k].0, gate: devs[k].1.g.clone(), s: devs[k].1.s.clone(), d: devs[k].1.d.clone(), wf, l };
    let piece = |slots: usize| -> Vec<Finger> {
        (0..slots).flat_map(|j| if j % 2 == 0 { [fg(1), fg(0)] } else { [fg(0), fg(1)] }).collect()
    };
    let s = if column_mode(wf, l, n) { 1 } else { stack_slots(wf, l, n, max_w) };
    let nrows = n.div_ceil(s);
    let mut rows: Vec<RowDraw> = (0..nrows).map(|k| draw_row(piece(s.min(n - k * s)), 0)).collect();
    // MB row: the MB/MBS pair centred on the MT rows' centre strip; with the dummy MDT beside MB
    // (sharing its ibias drain), so that MB and MBS have the neighbours MT and MTS have (the upper
    // device between two gates, the lower one at the row end)
    let mb = {
        let mut v = vec![fg(3), fg(2)];
        if let Some((i, dm)) = find(d, "MDT") {
            for _ in 0..dm.ng * dm.m {
                v.push(Finger { dev: i, gate: dm.g.clone(), s: dm.s.clone(), d: dm.d.clone(), wf, l });
            }
        }
        let k = 1; // strip index of mbs (strips: vss, mbs, ibias[, ibias])
        let probe = draw_row(v.clone(), 0);
        let dx = rows[0].strips[s].cx - probe.strips[k].cx;
        draw_row(v, dx)
    };
    rows.insert(nrows / 2, mb);
    // The MB stack's internal node is one strip (between MBS and MB) and needs no track: the S/D
    // gap the MB row shares with an MT row carries one net fewer (and its mirror image, the gate
    // gap on the other side of the MB row, is as much narrower).
    let mbi = nrows / 2;
    let mb_int = devs[2].1.s.clone();
    let int_strips = rows[mbi].strips.iter().filter(|s| s.net == mb_int).count();
    // MB's drain strips (on the gate net: the mirror's diode) join the row's own gate bar in
    // Metal1, when no strip of the facing row at their x has to reach a track of a net the MB
    // row keeps (that track lies under the MB row's Activ)
    let gate_net = devs[0].1.g.clone();
    let facing = if mbi % 2 == 0 { mbi + 1 } else { mbi - 1 };
    let kept: Vec<String> = rows[mbi].strips.iter().filter(|s| s.net != mb_int && s.net != gate_net).map(|s| s.net.clone()).collect();
    let diode_free = rows.get(facing).map_or(true, |f| {
        rows[mbi].strips.iter().filter(|s| s.net == gate_net).all(|s| f.strips.iter().all(|t| (t.cx - s.cx).abs() >= STRIP_W + M1_S || !kept.contains(&t.net)))
    });
    let (direct, keep): (Vec<mos::Strip>, Vec<mos::Strip>) = rows[mbi]
        .strips
        .iter()
        .cloned()
        .partition(|s| (s.net == mb_int && int_strips == 1) || (s.net == gate_net && diode_free));
    rows[mbi].strips = keep;

    let mut g = Geom::default();
    let mut tracks: Vec<Track> = Vec::new();
    let mut gate_area = BTreeMap::new();
    for r in &rows {
        mos::add_gate_area(&mut gate_area, &r.fingers, &d.devices);
    }
    // vertical placement, top down: row i has its gate side up if i is even
    let nr = rows.len();
    let mut bottoms = vec![0i64; nr]; // Activ bottom of each row
    // (nets of each shared S/D gap and their track slots)
    let mut sd_orders: Vec<Option<(Vec<String>, Vec<i64>)>> = vec![None; nr];
    // Gaps (S/D tracks between rows 2k, 2k+1; a shared gate bar between 2k+1, 2k+2), made mirror
    // symmetric about the MB row (gap k and gap 2m-1-k take the larger of the two): the MT rows
    // then lie symmetrically above and below it, and MB+MBS sit at the MT+MTS centroid in y.
    let mut gaps = vec![GATE_GAP; nr.saturating_sub(1)];
    for i in (0..nr.saturating_sub(1)).step_by(2) {
        let order = gap_order(&rows[i].strips, &rows[i + 1].strips)?;
        let direct_of = |r: usize| if r == mbi { &direct[..] } else { &[][..] };
        let (slots, open) = gap_slots(&order, &rows[i].strips, &rows[i + 1].strips, direct_of(i), direct_of(i + 1), wf);
        // the last track as deep under the lower row's Activ as the first is over the upper's
        let need = slots.last().copied().unwrap_or(0) * TRACK_PITCH - 2 * sd_track_top(wf);
        gaps[i] = snap_up(SD_GAP_MIN.max(need).max(ACT_S).max(open));
        sd_orders[i] = Some((order, slots));
    }
    let mid = nrows / 2;
    if nr == 2 * mid + 1 {
        for k in 0..gaps.len() {
            let j = 2 * mid - 1 - k;
            let g = gaps[k].max(gaps[j]);
            gaps[k] = g;
            gaps[j] = g;
        }
    }
    let mut y = 0; // Activ top of the current row
    for i in 0..nr {
        bottoms[i] = y - wf;
        if i + 1 < nr {
            y = bottoms[i] - gaps[i];
        }
    }
    // transform of a local y of row i to global
    let gy = |i: usize, yl: i64| if i % 2 == 0 { bottoms[i] + yl } else { bottoms[i] + wf - yl };
    let tr = |i: usize, r: &Rect| {
        let (a, b) = (gy(i, r.y0), gy(i, r.y1));
        Rect::new(r.x0, a, r.x1, b)
    };
    for (i, r) in rows.iter().enumerate() {
        for (lay, rc) in &r.geom.rects {
            g.add(*lay, tr(i, rc));
        }
    }
    // strips and S/D tracks
    let track_of = |net: &str, y: i64, tracks: &mut Vec<Track>| -> usize {
        if let Some(k) = tracks.iter().position(|t| t.net == net && t.y == y) {
            return k;
        }
        tracks.push(Track { net: net.to_string(), y, vias: vec![] });
        tracks.len() - 1
    };
    let via_half = VIA_W / 2 + V1_M1_ENDCAP;
    let strip_to = |g: &mut Geom, tracks: &mut Vec<Track>, i: usize, s: &mos::Strip, ty: i64| {
        let (a, b) = (gy(i, s.y_bot), gy(i, s.y_top));
        let (lo, hi) = (a.min(b).min(ty - via_half), a.max(b).max(ty + via_half));
        g.add(METAL1, strip_m1(s.cx, lo, hi));
        let k = track_of(&s.net, ty, tracks);
        if !tracks[k].vias.contains(&s.cx) {
            g.add(VIA1, Rect::centred(s.cx, ty, VIA_W, VIA_W));
            tracks[k].vias.push(s.cx);
        }
    };
    let mut i = 0;
    while i < nr {
        if i % 2 == 0 {
            // S/D side down: shared gap with row i+1, or own tracks below the last row
            let (order, slots) = match &sd_orders[i] {
                Some(o) => o.clone(),
                None => {
                    let mut o: Vec<String> = Vec::new();
                    for s in &rows[i].strips {
                        if !o.contains(&s.net) {
                            o.push(s.net.clone());
                        }
                    }
                    let k = (0..o.len() as i64).collect();
                    (o, k)
                }
            };
            let y0 = bottoms[i] + sd_track_top(wf);
            let ty = |net: &str| y0 - slots[order.iter().position(|o| o == net).unwrap()] * TRACK_PITCH;
            for s in &rows[i].strips {
                strip_to(&mut g, &mut tracks, i, s, ty(&s.net));
            }
            if i + 1 < nr {
                for s in &rows[i + 1].strips {
                    strip_to(&mut g, &mut tracks, i + 1, s, ty(&s.net));
                }
            }
        }
        i += 2;
    }
    // gate bars: above row 0, between rows 2k+1 and 2k+2, below the last row if its gate faces down
    let gate_x = |i: usize| {
        let r = &rows[i];
        (r.gates.iter().map(|x| x.0).min().unwrap(), r.gates.iter().map(|x| x.1).max().unwrap())
    };
    // (a shared bar fills the gate gap between its two rows, Gat.d from each Activ)
    let mut bars: Vec<(i64, i64, Vec<usize>)> = vec![(bottoms[0] + wf + GAT_ACT_S, bottoms[0] + wf + GAT_ACT_S + BAR_H, vec![0])];
    let mut i = 1;
    while i < nr {
        if i + 1 < nr {
            bars.push((bottoms[i + 1] + wf + GAT_ACT_S, bottoms[i] - GAT_ACT_S, vec![i, i + 1]));
        } else {
            bars.push((bottoms[i] - GAT_ACT_S - BAR_H, bottoms[i] - GAT_ACT_S, vec![i]));
        }
        i += 2;
    }
    for s in &direct {
        let (a, b) = (gy(mbi, s.y_bot), gy(mbi, s.y_top));
        if s.net != gate_net {
            // its contacts' Metal1 only
            g.add(METAL1, strip_m1(s.cx, a.min(b), a.max(b)));
            continue;
        }
        // up (or down) to the Metal1 of the row's gate bar, and along it if the strip lies past
        // the bar's contacts (a row-end strip)
        let (y0, _, rs) = bars.iter().find(|b| b.2.contains(&mbi)).expect("MB row has a gate bar");
        let (gx0, gx1) = rs.iter().map(|&r| gate_x(r)).fold((i64::MAX, i64::MIN), |(p, q), (u, v)| (p.min(u), q.max(v)));
        let cs = cut_positions(gx0, gx1, CNT_W, CNT_PITCH, CNT_GAT_ENC);
        let (m0, m1) = (cs[0] - M1_CNT_ENDCAP, cs[cs.len() - 1] + CNT_W + M1_CNT_ENDCAP);
        let (c0, c1) = (y0 + CNT_GAT_ENC, y0 + CNT_GAT_ENC + CNT_W);
        g.add(METAL1, Rect::new(s.cx - STRIP_W / 2, a.min(b).min(c0), s.cx + STRIP_W / 2, a.max(b).max(c1)));
        let (l, r) = ((s.cx - STRIP_W / 2).min(m1), (s.cx + STRIP_W / 2).max(m0));
        g.add(METAL1, Rect::new(l, c0, r, c1));
    }
    for (y0, y1, rs) in bars {
        let (mut x0, mut x1) = (i64::MAX, i64::MIN);
        for &r in &rs {
            let (a, b) = gate_x(r);
            x0 = x0.min(a);
            x1 = x1.max(b);
        }
        g.add(GATPOLY, Rect::new(x0, y0, x1, y1));
        let cy0 = y0 + CNT_GAT_ENC;
        let cs = cut_positions(x0, x1, CNT_W, CNT_PITCH, CNT_GAT_ENC);
        for c in &cs {
            g.add(CONT, Rect::new(*c, cy0, c + CNT_W, cy0 + CNT_W));
        }
        g.add(METAL1, Rect::new(cs[0] - M1_CNT_ENDCAP, cy0, cs[cs.len() - 1] + CNT_W + M1_CNT_ENDCAP, cy0 + CNT_W));
        // Via1 pad in the middle of the first gate of the first row (no strip near)
        let (ga, gb) = rows[rs[0]].gates[0];
        let cx = snap_down((ga + gb) / 2);
        let cy = snap_down(cy0 + CNT_W / 2);
        g.add(METAL1, Rect::new(cx - STRIP_W / 2, cy - via_half, cx + STRIP_W / 2, cy + via_half));
        g.add(VIA1, Rect::centred(cx, cy, VIA_W, VIA_W));
        tracks.push(Track { net: gate_net.clone(), y: cy, vias: vec![cx] });
    }
    // tap columns over the whole block height
    let act = g.bbox(&[ACTIV]).unwrap();
    let (yb, yt) = (act.y0, act.y1.max(act.y0 + super::cell::MIN_TAP_H));
    let mut taps = Vec::new();
    for x in [act.x0 - TAP_GAP - TAP_W, act.x1 + TAP_GAP] {
        taps.push(tap_column(&mut g, x, yb, yt, Polarity::P, &bulk));
    }
    for t in tracks.iter_mut().filter(|t| t.net == bulk) {
        for s in &taps {
            if t.y - via_half >= s.y_bot && t.y + via_half <= s.y_top {
                g.add(VIA1, Rect::centred(s.cx, t.y, VIA_W, VIA_W));
                t.vias.push(s.cx);
            } else {
                let (lo, hi) = ((t.y - via_half).min(s.y_bot), (t.y + via_half).max(s.y_top));
                g.add(METAL1, Rect::new(s.cx - STRIP_W / 2, lo, s.cx + STRIP_W / 2, hi));
                g.add(VIA1, Rect::centred(s.cx, t.y, VIA_W, VIA_W));
                t.vias.push(s.cx);
            }
        }
    }
    Some(Block { geom: g, tracks, gate_area, column: s == 1 })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The golden design with the tail stacks at `wf` x `l` (MB's finger alike).
    fn golden_with_tail(wf: i64, l: i64) -> Design {
        use crate::{params::Params, sizing::Sizing};
        let dir = concat!(env!("CARGO_MANIFEST_DIR"), "/../../tests/cases/golden/");
        let p = Params::from_toml(&std::fs::read_to_string(format!("{dir}golden_ab.toml")).unwrap()).unwrap();
        let mut z = Sizing::from_toml(&std::fs::read_to_string(format!("{dir}golden_ab.sizing.toml")).unwrap()).unwrap();
        for n in ["MT", "MB"] {
            let d = z.devices.get_mut(n).unwrap();
            d.wf_nm = wf;
            d.l_nm = l;
        }
        Design::build(&p, &z).unwrap()
    }

    #[test]
    fn column_block_has_mb_at_the_centroid_of_mt_and_no_dummy() {
        let d = golden_with_tail(440, 7_000);
        assert!(column_mode(440, 7_000, 8) && !column_mode(500, 8_000, 16));
        assert!(d.device("MDT").is_none(), "one pair per row: MB at the row end like MT, no dummy");
        let b = tail_block(&d, crate::layout::cell::MAX_GROUP_W).expect("block");
        assert!(b.column);
        let act: Vec<Rect> = b.geom.rects.iter().filter(|(l, r)| *l == ACTIV && r.w() > TAP_W).map(|x| x.1).collect();
        assert_eq!(act.len(), 8 + 1, "one row per stack pair and the MB row");
        assert!(b.geom.bbox(&[]).unwrap().w() <= COLUMN_MAX_W + 2 * GAT_ENDCAP, "{:?}", b.geom.bbox(&[]));
        // every finger drawn once
        for n in ["MT", "MTS", "MB", "MBS"] {
            let dev = d.device(n).unwrap();
            assert_eq!(b.gate_area[n], dev.wf_nm * dev.l_nm * dev.ng * dev.m, "{n}");
        }
        // MB+MBS (the two gates of the MB row) at the centroid of the MT+MTS gates, in x and y
        let gates: Vec<Rect> = b
            .geom
            .rects
            .iter()
            .filter(|(l, _)| *l == GATPOLY)
            .filter_map(|(_, g)| act.iter().find(|a| a.overlaps(g)).map(|a| Rect::new(g.x0.max(a.x0), g.y0.max(a.y0), g.x1.min(a.x1), g.y1.min(a.y1))))
            .filter(|r| r.h() == 440)
            .collect();
        let ys: Vec<i64> = { let mut v: Vec<i64> = act.iter().map(|a| a.y0).collect(); v.sort(); v };
        let mb_y = ys[ys.len() / 2];
        let (mb, mt): (Vec<Rect>, Vec<Rect>) = gates.iter().partition(|g| g.y0 == mb_y);
        assert_eq!((mb.len(), mt.len()), (2, 16));
        let c = |v: &[Rect]| {
            let n = v.len() as i64;
            (v.iter().map(|r| r.x0 + r.x1).sum::<i64>() / n, v.iter().map(|r| r.y0 + r.y1).sum::<i64>() / n)
        };
        assert_eq!(c(&mb), c(&mt), "{mb:?}");
    }

    #[test]
    fn block_has_mb_at_the_centroid_of_mt() {
        let d = crate::layout::golden_ab_design();
        let b = tail_block(&d, crate::layout::cell::MAX_GROUP_W).expect("block");
        // every finger drawn once
        for n in ["MT", "MTS", "MB", "MBS"] {
            let dev = d.device(n).unwrap();
            assert_eq!(b.gate_area[n], dev.wf_nm * dev.l_nm * dev.ng * dev.m, "{n}");
        }
        // MB+MBS (the first two gates of the one short row; MDT is the third) at the centroid of
        // the MT+MTS gates, exactly, in x and y
        let act: Vec<Rect> = b.geom.rects.iter().filter(|(l, r)| *l == ACTIV && r.w() > TAP_W).map(|x| x.1).collect();
        let gates: Vec<Rect> = b
            .geom
            .rects
            .iter()
            .filter(|(l, r)| *l == GATPOLY && act.iter().any(|a| a.overlaps(r)) && r.h() < 2 * d.device("MB").unwrap().wf_nm)
            .map(|x| {
                // the channel: poly over Activ
                let a = act.iter().find(|a| a.overlaps(&x.1)).unwrap();
                Rect::new(x.1.x0.max(a.x0), x.1.y0.max(a.y0), x.1.x1.min(a.x1), x.1.y1.min(a.y1))
            })
            .collect();
        let mb_row = act.iter().min_by_key(|r| r.w()).unwrap();
        let mut mbg: Vec<Rect> = gates.iter().filter(|g| g.overlaps(mb_row)).copied().collect();
        mbg.sort();
        assert_eq!(mbg.len(), 3, "MBS, MB, MDT");
        let mt: Vec<Rect> = gates.iter().filter(|g| !g.overlaps(mb_row)).copied().collect();
        assert_eq!(mt.len() as i64, 2 * d.device("MT").unwrap().ng);
        let c = |v: &[Rect]| {
            let n = v.len() as i64;
            (v.iter().map(|r| r.x0 + r.x1).sum::<i64>() / n, v.iter().map(|r| r.y0 + r.y1).sum::<i64>() / n)
        };
        assert_eq!(c(&mbg[..2]), c(&mt), "{mbg:?}");
    }
}
