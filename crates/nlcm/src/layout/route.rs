//! Routing: per row, one horizontal Metal2 track per net above the gates (gate nets) and one per
//! net below the Activ (S/D and tap nets); Metal1 strips and gate stubs drop a Via1 on their net's
//! track. Tracks reach to vertical Metal3 trunks over the rows (one per net that spans more than
//! one track, or is a pin; in columns from the left edge, or at a column the cell fixes), joined
//! with Via2. Different nets never share a track or a trunk column, so no two nets can touch by
//! construction.

use super::mos::{ArrayOut, GateConn, Strip};
use super::{Geom, Label, Rect};
use crate::design::Polarity;
use crate::tech::*;
use std::collections::BTreeMap;

#[derive(Debug, Clone, PartialEq)]
pub struct Track {
    pub net: String,
    /// Centre line.
    pub y: i64,
    /// x centres of the Via1s on the track.
    pub vias: Vec<i64>,
}

impl Track {
    pub fn shift(&mut self, dx: i64, dy: i64) {
        self.y += dy;
        for v in &mut self.vias {
            *v += dx;
        }
    }
}

fn first_seen<'a>(nets: impl Iterator<Item = (i64, &'a str)>) -> Vec<String> {
    let mut v: Vec<(i64, &str)> = nets.collect();
    v.sort();
    let mut out: Vec<String> = Vec::new();
    for (_, n) in v {
        if !out.iter().any(|o| o == n) {
            out.push(n.to_string());
        }
    }
    out
}

fn via(g: &mut Geom, layer: crate::tech::Layer, cx: i64, cy: i64) {
    g.add(layer, Rect::centred(cx, cy, VIA_W, VIA_W));
}

/// Minimum length of a strip or stub of width STRIP_W: keeps M1.d (0.09 um^2) with margin.
pub const M1_MIN_LEN: i64 = 400;

/// Top of a row's S/D tracks: as high over the Activ as its narrowest finger `min_wf` allows (a
/// Via1 there keeps M1.b to that finger's gate bar: via top + V1.c1 <= wf + GATE_CNT_Y - M1_S).
pub fn sd_track_top(min_wf: i64) -> i64 {
    snap_down(min_wf + GATE_CNT_Y - M1_S - V1_M1_ENDCAP - VIA_W / 2 + TRACK_W / 2)
}

/// One row being assembled left to right from finger arrays and tap columns: its geometry and the
/// strips and gate runs [`route_row`] connects, kept in drawing order (the GDS keeps that order).
#[derive(Default)]
pub struct RowParts {
    pub geom: Geom,
    pub strips: Vec<Strip>,
    pub gates: Vec<GateConn>,
    /// Top of the highest Metal1 gate bar placed so far (where the gate tracks start).
    pub m1_top: i64,
}

impl RowParts {
    /// Place an array drawn in its local frame (first Activ edge at x = 0) at x = `ox`.
    pub fn place(&mut self, a: &ArrayOut, ox: i64) {
        let mut ag = a.geom.clone();
        ag.shift(ox, 0);
        self.geom.extend(ag);
        self.strips.extend(a.strips.iter().map(|s| Strip { cx: s.cx + ox, ..s.clone() }));
        self.gates.extend(a.gates.iter().map(|c| GateConn { cx: c.cx + ox, ..c.clone() }));
        self.m1_top = self.m1_top.max(a.m1_top);
    }

    /// Route the row ([`route_row`]): gate tracks from the highest gate bar up, S/D tracks from
    /// [`sd_track_top`] of the narrowest finger `min_wf` down.
    pub fn route(&mut self, min_wf: i64) -> Vec<Track> {
        route_row(&mut self.geom, &self.strips, &self.gates, self.m1_top, sd_track_top(min_wf))
    }
}

/// Outline of a routed row: everything drawn, the NWell around a PMOS row's Activ, and the full
/// width of every track (rows are stacked on these outlines).
pub fn row_outline(g: &Geom, tracks: &[Track], pol: Polarity) -> Rect {
    let mut bbox = g.bbox(&[]).unwrap();
    if pol == Polarity::P {
        bbox = bbox.union(&g.bbox(&[ACTIV]).unwrap().grow(NW_PACT_ENC));
    }
    for t in tracks {
        bbox = bbox.union(&Rect::new(bbox.x0, t.y - TRACK_W / 2, bbox.x1, t.y + TRACK_W / 2));
    }
    bbox
}

/// Route one row. Gate tracks start at `gate_y0` going up, S/D tracks at `sd_y1` going down.
/// Returns the tracks (Metal2 still to be drawn by [`draw_tracks`]).
pub fn route_row(g: &mut Geom, strips: &[Strip], gates: &[GateConn], gate_y0: i64, sd_y1: i64) -> Vec<Track> {
    let gnets = first_seen(gates.iter().map(|c| (c.cx, c.net.as_str())));
    let snets = first_seen(strips.iter().map(|s| (s.cx, s.net.as_str())));
    let mut tracks = Vec::new();
    for (k, n) in gnets.iter().enumerate() {
        let y = gate_y0 + TRACK_W / 2 + k as i64 * TRACK_PITCH;
        let mut t = Track { net: n.clone(), y, vias: vec![] };
        for c in gates.iter().filter(|c| &c.net == n) {
            let top = (y + VIA_W / 2 + V1_M1_ENDCAP).max(c.y + M1_MIN_LEN);
            g.add(METAL1, Rect::new(c.cx - STRIP_W / 2, c.y, c.cx + STRIP_W / 2, top));
            via(g, VIA1, c.cx, y);
            t.vias.push(c.cx);
        }
        tracks.push(t);
    }
    for (k, n) in snets.iter().enumerate() {
        let y = sd_y1 - TRACK_W / 2 - k as i64 * TRACK_PITCH;
        let mut t = Track { net: n.clone(), y, vias: vec![] };
        for s in strips.iter().filter(|s| &s.net == n) {
            let (y0, y1) = (y - VIA_W / 2 - V1_M1_ENDCAP, y + VIA_W / 2 + V1_M1_ENDCAP);
            let top = y1.max(s.y_top);
            let bot = y0.min(s.y_bot).min(top - M1_MIN_LEN);
            g.add(METAL1, Rect::new(s.cx - STRIP_W / 2, bot, s.cx + STRIP_W / 2, top));
            via(g, VIA1, s.cx, y);
            t.vias.push(s.cx);
        }
        tracks.push(t);
    }
    tracks
}

/// Minimum length of a track or trunk (keeps M2.d / M3.d area with margin).
pub const MIN_LINE: i64 = 1_000;

/// x of trunk column `k` (channel starts at x = 0).
pub fn trunk_x(k: usize) -> i64 {
    TRACK_PITCH / 2 + k as i64 * TRACK_PITCH
}

/// Number of trunk columns `draw_tracks` draws for these tracks (a net with more than one track, or a
/// pin): the width of a trunk channel for a layout that keeps one (the two-stage's, layout/two_stage.rs).
pub fn trunk_count<'a>(tracks: impl Iterator<Item = &'a Track>, pins: &[&str]) -> usize {
    let mut n: BTreeMap<&str, usize> = BTreeMap::new();
    for t in tracks {
        *n.entry(t.net.as_str()).or_default() += 1;
    }
    n.iter().filter(|(k, v)| **v > 1 || pins.contains(k)).count()
}

/// Draw all tracks and the trunks. `order` fixes the trunk columns (nets not in it follow,
/// sorted); `pins` get Metal3 pin shapes and labels. Returns the trunk rectangles by net.
pub fn draw_tracks(
    g: &mut Geom,
    tracks: &[Track],
    order: &[&str],
    pins: &[&str],
    fixed: &BTreeMap<String, i64>,
) -> BTreeMap<String, Rect> {
    let mut by_net: BTreeMap<&str, Vec<&Track>> = BTreeMap::new();
    for t in tracks {
        by_net.entry(t.net.as_str()).or_default().push(t);
    }
    let mut trunk_nets: Vec<&str> = Vec::new();
    let needs = |n: &str| by_net.get(n).map_or(false, |v| v.len() > 1) || pins.contains(&n);
    for n in order {
        if needs(n) && by_net.contains_key(n) {
            trunk_nets.push(n);
        }
    }
    for n in by_net.keys() {
        if needs(n) && !trunk_nets.contains(n) {
            trunk_nets.push(n);
        }
    }
    let mut trunks = BTreeMap::new();
    let mut col = 0;
    for n in trunk_nets.iter() {
        // a net with a fixed trunk x (over a block beside others) keeps it; the others fill the
        // columns from the left edge
        let x = match fixed.get(*n) {
            Some(x) => *x,
            None => {
                col += 1;
                trunk_x(col - 1)
            }
        };
        let ts = &by_net[n];
        let ymin = ts.iter().map(|t| t.y).min().unwrap();
        let ymax = ts.iter().map(|t| t.y).max().unwrap();
        let mut r = Rect::new(x - TRACK_W / 2, ymin - VIA_W / 2 - VN_ENDCAP, x + TRACK_W / 2, ymax + VIA_W / 2 + VN_ENDCAP);
        if r.h() < MIN_LINE {
            let c = (r.y0 + r.y1) / 2;
            r = Rect::new(r.x0, snap_down(c - MIN_LINE / 2), r.x1, snap_down(c - MIN_LINE / 2) + MIN_LINE);
        }
        g.add(METAL3, r);
        if pins.contains(n) {
            g.add(METAL3_PIN, r);
            g.labels.push(Label { layer: METAL3_TEXT, text: n.to_string(), x, y: snap_down((r.y0 + r.y1) / 2) });
        }
        for t in ts.iter() {
            via(g, VIA2, x, t.y);
        }
        trunks.insert(n.to_string(), r);
    }
    for t in tracks {
        let mut x0 = t.vias.iter().copied().min().unwrap_or(0) - VIA_W / 2 - VN_ENDCAP;
        let mut x1 = t.vias.iter().copied().max().unwrap_or(0) + VIA_W / 2 + VN_ENDCAP;
        if let Some(r) = trunks.get(&t.net) {
            x0 = x0.min((r.x0 + r.x1) / 2 - VIA_W / 2 - VN_ENDCAP);
            x1 = x1.max((r.x0 + r.x1) / 2 + VIA_W / 2 + VN_ENDCAP);
        }
        if x1 - x0 < MIN_LINE {
            x1 = x0 + MIN_LINE;
        }
        g.add(METAL2, Rect::new(x0, t.y - TRACK_W / 2, x1, t.y + TRACK_W / 2));
    }
    trunks
}
