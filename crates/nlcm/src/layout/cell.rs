//! The OTA cell: groups of fingers packed into rows (PMOS rows on top in one NWell, the input pair
//! inside its guard ring, the other NMOS below), each row routed on its own Metal2 tracks, the
//! tracks joined by Metal3 trunks in a channel on the left that also carries the six pins.

use super::block;
use super::array::{common_centroid, find, fingers_of, interdigitate, interdigitate_stacks};
use super::mos::{self, Finger, GateConn, Strip};
use super::ring::{guard_ring, tap_column, tap_polarity_for};
use super::route::{self, draw_tracks, route_row, Track};
use super::{Geom, Label, Rect};
use crate::design::{Design, Polarity, PINS};
use crate::params::LayoutFault;
use crate::tech::*;
use std::collections::BTreeMap;

/// Widest group before it is split (keeps every finger within LU.a/LU.b of the end taps).
pub const MAX_GROUP_W: i64 = 36_000;
/// Minimum tap column length: its pSD (0.36 um wide) keeps pSD.k (0.25 um^2).
pub const MIN_TAP_H: i64 = 700;
/// Vertical gap between the metal outlines of two rows.
pub const ROW_GAP: i64 = 400;
/// Clearance from the input pair's shapes to the inner edge of its guard ring.
pub const RING_CLEAR: i64 = 400;
/// Gap between the trunk channel and the rows.
pub const CHANNEL_GAP: i64 = 600;
/// Margin from the drawn shapes to the prBoundary.
pub const BOUNDARY_MARGIN: i64 = 300;
/// Trunk order: fixed so that the planted short joins neighbours, vss first (for the cap plate).
pub const TRUNK_ORDER: [&str; 14] = ["vss", "ibias", "mbs", "mts", "tail", "inp", "inn", "b", "a", "out", "e", "c", "d", "vdd"];

#[derive(Debug, Clone)]
pub struct Group {
    pub pol: Polarity,
    pub fingers: Vec<Finger>,
}

#[derive(Debug, Clone)]
pub struct Layout {
    pub cell: String,
    pub geom: Geom,
    pub boundary: Rect,
    /// Pin shapes (Metal3) by net.
    pub pins: BTreeMap<String, Rect>,
    /// Sum of drawn gate areas by device name (nm^2) and total Activ area of MOS fingers.
    pub gate_area: BTreeMap<String, i64>,
    /// Number of rows (for the report).
    pub rows: usize,
}

impl Layout {
    pub fn area_um2(&self) -> f64 {
        self.boundary.area() as f64 * 1e-6
    }
}

/// Groups of the design: matched pairs first, then every device not yet placed on its own.
pub fn groups(d: &Design) -> (Vec<Group>, Group) {
    let fault = d.params.faults.layout;
    let mut dd = d.clone();
    if fault == Some(LayoutFault::MissizedM1) {
        // layout-only fault: M1 drawn 20 % wider per finger than the netlist says
        if let Some(m1) = dd.devices.iter_mut().find(|x| x.name == "M1") {
            m1.wf_nm = snap_down(m1.wf_nm * 6 / 5);
        }
    }
    let d = &dd;
    let has = |n: &str| find(d, n).is_some();
    let mut used: Vec<String> = Vec::new();
    let pol = |n: &str| find(d, n).unwrap().1.pol;
    let input = if has("M1") && has("M2") {
        used.extend(["M1".to_string(), "M2".to_string()]);
        let dummy = if has("MD") {
            used.push("MD".into());
            Some("MD")
        } else {
            None
        };
        Group { pol: Polarity::N, fingers: common_centroid(d, "M1", "M2", dummy) }
    } else {
        panic!("design without input pair M1/M2");
    };
    let mut gs = Vec::new();
    // Tail mirror as series stacks (MB over MBS at the centroid of MT over MTS), one array.
    if has("MT") && has("MTS") && has("MB") && has("MBS") {
        gs.push(Group { pol: pol("MT"), fingers: interdigitate_stacks(d, ("MB", "MBS"), ("MT", "MTS")) });
        used.extend(["MT", "MTS", "MB", "MBS"].map(String::from));
    }
    for (a, b) in [("M3", "M5"), ("M4", "M6"), ("M7", "M8"), ("M7C", "M8C"), ("MB", "MT")] {
        if has(a) && has(b) && !used.iter().any(|u| u == a || u == b) {
            let (da, db) = (find(d, a).unwrap().1, find(d, b).unwrap().1);
            if da.g == db.g && da.s == db.s && da.pol == db.pol && da.wf_nm == db.wf_nm && da.l_nm == db.l_nm {
                gs.push(Group { pol: pol(a), fingers: interdigitate(d, a, b) });
                used.extend([a.to_string(), b.to_string()]);
            }
        }
    }
    for dev in &d.devices {
        if !used.contains(&dev.name) {
            gs.push(Group { pol: dev.pol, fingers: fingers_of(d, &dev.name, None) });
        }
    }
    (gs, input)
}

/// Split groups wider than `limit` into pieces of even finger counts (LU.a/LU.b distance to the
/// end taps, and row packing).
fn split(gs: Vec<Group>, limit: i64) -> Vec<Group> {
    let mut out = Vec::new();
    for g in gs {
        let w = mos::draw(g.pol, &g.fingers).width;
        let n = g.fingers.len();
        let k = (((w + limit - 1) / limit).max(1) as usize).min(n);
        if k == 1 {
            out.push(g);
            continue;
        }
        let mut start = 0;
        for i in 0..k {
            let mut end = n * (i + 1) / k;
            if end % 2 == 1 && end < n && i + 1 < k && n % 2 == 0 {
                end += 1;
            }
            if end > start {
                out.push(Group { pol: g.pol, fingers: g.fingers[start..end].to_vec() });
            }
            start = end;
        }
    }
    out
}

struct Row {
    pol: Polarity,
    geom: Geom,
    tracks: Vec<Track>,
    /// Outline of everything in the row (y only matters for stacking).
    bbox: Rect,
    /// Outer Activ edge of the guard ring, if the row has one.
    ring: Option<Rect>,
}

/// Place groups left to right with tap columns between and route. With `ring`, the first group
/// is the input pair: it gets a closed guard ring (and no tap columns); the others follow to the
/// right of the ring, outside it.
fn build_row(pol: Polarity, groups: &[Vec<Finger>], ring: bool, gate_area: &mut BTreeMap<String, i64>, d: &Design) -> Row {
    let mut g = Geom::default();
    let mut strips: Vec<Strip> = Vec::new();
    let mut gates: Vec<GateConn> = Vec::new();
    let tie = tap_polarity_for(pol);
    let bulk = d.devices[groups[0][0].dev].b.clone();
    let arrays: Vec<mos::ArrayOut> = groups.iter().map(|f| mos::draw(pol, f)).collect();
    let h = |i: usize| groups[i].iter().map(|f| f.wf).max().unwrap().max(MIN_TAP_H);
    let mut m1_top = 0;
    let mut x = 0;
    // x-range of the ring's inside (input pair at x = 0)
    let mut ring_x = None;
    let mut first_tapped = 0;
    if ring {
        let a = &arrays[0];
        let bb = a.geom.bbox(&[ACTIV, GATPOLY, METAL1]).unwrap();
        let (ix0, ix1) = (snap_down(bb.x0 - RING_CLEAR), snap_up(bb.x1 + RING_CLEAR));
        ring_x = Some((ix0, ix1));
        x = ix1 + TAP_W + TAP_GAP;
        first_tapped = 1;
    }
    for (i, a) in arrays.iter().enumerate() {
        let (ox, tapped) = if ring && i == 0 { (0, false) } else { (x, true) };
        let mut ox = ox;
        if tapped && !(ring && i == first_tapped) {
            // (next to the guard ring the ring itself is the left tie)
            let th = if i == first_tapped { h(i) } else { h(i).max(h(i - 1)) };
            strips.push(tap_column(&mut g, ox, 0, th, tie, &bulk));
            ox += TAP_W + TAP_GAP;
        }
        let mut ag = a.geom.clone();
        ag.shift(ox, 0);
        g.extend(ag);
        strips.extend(a.strips.iter().map(|s| Strip { cx: s.cx + ox, ..s.clone() }));
        gates.extend(a.gates.iter().map(|c| GateConn { cx: c.cx + ox, ..c.clone() }));
        m1_top = m1_top.max(a.m1_top);
        for f in &groups[i] {
            *gate_area.entry(d.devices[f.dev].name.clone()).or_default() += f.wf * f.l;
        }
        if tapped {
            x = ox + a.width + TAP_GAP;
        }
    }
    if arrays.len() > first_tapped {
        let th = h(arrays.len() - 1);
        strips.push(tap_column(&mut g, x, 0, th, tie, &bulk));
    }
    // Gate tracks start right at the top of the highest gate bar; S/D tracks start over the
    // Activ, as high as the lowest finger allows (a Via1 there keeps M1.b to that finger's gate
    // bar: via top + V1.c1 <= wf + GATE_CNT_Y - M1_S).
    let gate_y0 = m1_top;
    let min_wf = groups.iter().flat_map(|g| g.iter().map(|f| f.wf)).min().unwrap();
    let sd_y1 = snap_down(min_wf + GATE_CNT_Y - M1_S - V1_M1_ENDCAP - VIA_W / 2 + TRACK_W / 2);
    let mut tracks = route_row(&mut g, &strips, &gates, gate_y0, sd_y1);
    let mut ring_outer = None;
    if let Some((ix0, ix1)) = ring_x {
        let inside = g
            .rects
            .iter()
            .filter(|(l, r)| [ACTIV, GATPOLY, METAL1, VIA1].contains(l) && r.x0 >= ix0 && r.x1 <= ix1)
            .map(|(_, r)| *r)
            .reduce(|a, b| a.union(&b))
            .unwrap();
        let inner = Rect::new(ix0, snap_down(inside.y0 - RING_CLEAR), ix1, snap_up(inside.y1 + RING_CLEAR));
        let outer = guard_ring(&mut g, inner);
        ring_outer = Some(outer);
        // Ring to the bulk net: Via1 where a bulk track crosses the ring's left side, else a
        // Via1 on the bottom side with its own track below every other track.
        let xl = outer.x0 + TAP_W / 2;
        let cross: Vec<usize> = (0..tracks.len())
            .filter(|&k| tracks[k].net == bulk && tracks[k].y - TRACK_W / 2 > outer.y0 && tracks[k].y + TRACK_W / 2 < outer.y1)
            .collect();
        if let Some(&k) = cross.first() {
            g.add(VIA1, Rect::centred(xl, tracks[k].y, VIA_W, VIA_W));
            tracks[k].vias.push(xl);
        } else {
            let lowest = tracks.iter().map(|t| t.y).min().unwrap_or(0).min(outer.y0 + TAP_W / 2);
            let y = if lowest < outer.y0 + TAP_W / 2 { lowest - TRACK_PITCH } else { outer.y0 + TAP_W / 2 };
            g.add(METAL1, Rect::new(xl - STRIP_W / 2, y - VIA_W / 2 - V1_M1_ENDCAP, xl + STRIP_W / 2, outer.y0 + TAP_W));
            g.add(VIA1, Rect::centred(xl, y, VIA_W, VIA_W));
            tracks.push(Track { net: bulk.clone(), y, vias: vec![xl] });
        }
    }
    let mut bbox = g.bbox(&[]).unwrap();
    if pol == Polarity::P {
        bbox = bbox.union(&g.bbox(&[ACTIV]).unwrap().grow(NW_PACT_ENC));
    }
    for t in &tracks {
        bbox = bbox.union(&Rect::new(bbox.x0, t.y - TRACK_W / 2, bbox.x1, t.y + TRACK_W / 2));
    }
    Row { pol, geom: g, tracks, bbox, ring: ring_outer }
}

fn width_of(pol: Polarity, f: &[Finger]) -> i64 {
    mos::draw(pol, f).width + 2 * TAP_GAP + TAP_W
}

/// Pack groups into rows of about `target` width (balanced), in order.
/// Pack groups into rows of at most `target` width (a single group may exceed it). The first row
/// already holds `used` (the guard-ring block). Strategy 0: first-fit by decreasing width;
/// strategy 1: next-fit after sorting by height, so rows hold fingers of similar width.
fn pack(groups: Vec<Group>, target: i64, used: i64, strategy: u8) -> Vec<Vec<Vec<Finger>>> {
    let mut items: Vec<(i64, i64, Vec<Finger>)> = groups
        .into_iter()
        .map(|g| (width_of(g.pol, &g.fingers), g.fingers.iter().map(|f| f.wf).max().unwrap(), g.fingers))
        .collect();
    let mut rows: Vec<(i64, Vec<Vec<Finger>>)> = vec![(used, vec![])];
    if strategy == 0 {
        items.sort_by_key(|it| std::cmp::Reverse(it.0));
        for (w, _, f) in items {
            match rows.iter_mut().find(|r| r.0 + w <= target) {
                Some(r) => {
                    r.0 += w;
                    r.1.push(f);
                }
                None => rows.push((w, vec![f])),
            }
        }
    } else {
        items.sort_by_key(|it| std::cmp::Reverse(it.1));
        for (w, _, f) in items {
            let r = rows.last_mut().unwrap();
            if r.0 + w <= target || (r.1.is_empty() && r.0 == 0) {
                r.0 += w;
                r.1.push(f);
            } else {
                rows.push((w, vec![f]));
            }
        }
    }
    rows.into_iter().map(|r| r.1).collect()
}

/// Build the cell: the PMOS and NMOS row widths are chosen among candidates from the widest
/// fixed row up to twice that for the smallest prBoundary area (ties: the first found, strategy 1
/// before 0).
pub fn build(d: &Design) -> Layout {
    let (gs, input) = groups(d);
    // The tail stacks as one compact block (if their geometry allows), else as a split group.
    let block = block::tail_block(d, MAX_GROUP_W);
    let gs: Vec<Group> = if block.is_some() { gs.into_iter().filter(|g| !is_tail(d, g)).collect() } else { gs };
    let input_w = mos::draw(Polarity::N, &input.fingers).width + 2 * (TAP_W + RING_CLEAR);
    let wmin = input_w.max(split(gs.clone(), MAX_GROUP_W).iter().map(|g| width_of(g.pol, &g.fingers)).max().unwrap_or(0));
    let mut best: Option<Layout> = None;
    // PMOS and NMOS rows are packed to their own widths; both searched.
    let steps: Vec<i64> = (0..=16).map(|k| wmin + k * wmin / 16).map(snap_down).collect();
    for &tp in &steps {
        for &tn in &steps {
            // next-fit first: on equal area it keeps the groups' order, so the pieces of a split
            // group stay in order and the middle piece (the tail stack's MB/MBS) the middle row
            for strategy in [1u8, 0] {
                let l = build_target(d, gs.clone(), input.clone(), (tp, tn), strategy, block.as_ref());
                if best.as_ref().map_or(true, |b| l.boundary.area() < b.boundary.area()) {
                    best = Some(l);
                }
            }
        }
    }
    best.expect("at least one candidate")
}

fn is_tail(d: &Design, g: &Group) -> bool {
    g.fingers.iter().any(|f| d.devices[f.dev].name == "MTS")
}

fn build_target(d: &Design, gs: Vec<Group>, input: Group, (tp, tn): (i64, i64), strategy: u8, block: Option<&block::Block>) -> Layout {
    let fault = d.params.faults.layout;
    let mut gate_area = BTreeMap::new();
    let gs: Vec<Group> = gs.into_iter().flat_map(|g| { let t = if g.pol == Polarity::P { tp } else { tn }; split(vec![g], MAX_GROUP_W.min(t)) }).collect();
    let (pg, ng): (Vec<Group>, Vec<Group>) = gs.into_iter().partition(|g| g.pol == Polarity::P);
    let mut rows: Vec<Row> = Vec::new();
    for r in pack(pg, tp, 0, strategy) {
        if !r.is_empty() {
            rows.push(build_row(Polarity::P, &r, false, &mut gate_area, d));
        }
    }
    let ring = fault != Some(LayoutFault::NoGuardRing);
    let ring_w = mos::draw(Polarity::N, &input.fingers).width + 2 * (TAP_W + RING_CLEAR);
    let mut nrows = pack(ng, tn, ring_w, strategy);
    let mut first = vec![input.fingers.clone()];
    first.append(&mut nrows[0]);
    nrows[0] = first;
    let ring_row = rows.len();
    for r in nrows {
        if !r.is_empty() {
            rows.push(build_row(Polarity::N, &r, ring && rows.len() == ring_row, &mut gate_area, d));
        }
    }
    if let Some(b) = block {
        let mut bbox = b.geom.bbox(&[]).unwrap();
        for t in &b.tracks {
            bbox = bbox.union(&Rect::new(bbox.x0, t.y - TRACK_W / 2, bbox.x1, t.y + TRACK_W / 2));
        }
        for (k, v) in &b.gate_area {
            *gate_area.entry(k.clone()).or_default() += v;
        }
        rows.push(Row { pol: Polarity::N, geom: b.geom.clone(), tracks: b.tracks.clone(), bbox, ring: None });
    }
    // Stack rows top to bottom; x: rows start after the trunk channel.
    let ntrunks = route::trunk_count(rows.iter().flat_map(|r| r.tracks.iter()), &PINS) as i64;
    let x_rows = ntrunks * TRACK_PITCH + CHANNEL_GAP;
    let mut y = 0;
    let mut geom = Geom::default();
    let mut tracks = Vec::new();
    let mut pact: Option<Rect> = None;
    let mut ring_outer = None;
    for (i, r) in rows.iter_mut().enumerate() {
        let dx = x_rows - r.geom.bbox(&[ACTIV, METAL1]).unwrap().x0;
        let dy = y - r.bbox.y1;
        r.geom.shift(dx, dy);
        for t in &mut r.tracks {
            t.shift(dx, dy);
        }
        if r.pol == Polarity::P {
            let a = r.geom.bbox(&[ACTIV]).unwrap();
            pact = Some(pact.map_or(a, |p| p.union(&a)));
        }
        if i == ring_row {
            ring_outer = r.ring.map(|o| o.shift(dx, dy));
        }
        y = r.bbox.y0 + dy - ROW_GAP;
        geom.extend(std::mem::take(&mut r.geom));
        tracks.append(&mut r.tracks);
    }
    if let Some(p) = pact {
        // NW.c (0.31 around P+Activ) covers NW.e (0.24 around the ties).
        geom.add(NWELL, p.grow(NW_PACT_ENC));
    }
    // Trunks, pins.
    let skip = if fault == Some(LayoutFault::OpenNet) {
        let n = if tracks.iter().filter(|t| t.net == "c").count() > 1 { "c" } else { "e" };
        Some((n, 0usize))
    } else {
        None
    };
    let trunks = draw_tracks(&mut geom, &tracks, &TRUNK_ORDER, &PINS, skip);
    let mut pins = BTreeMap::new();
    for p in PINS {
        if let Some(r) = trunks.get(p) {
            pins.insert(p.to_string(), *r);
        }
    }
    match fault {
        Some(LayoutFault::ShortAOut) => {
            let (a, o) = (trunks["a"], trunks["out"]);
            let yc = snap_down((a.y0 + a.y1) / 2);
            let bar = Rect::new(a.x0.min(o.x0), yc - TRACK_W / 2, a.x1.max(o.x1), yc + TRACK_W / 2);
            geom.add(METAL3, bar);
            geom.add(METAL3, o.union(&Rect::new(o.x0, yc - TRACK_W / 2, o.x1, yc + TRACK_W / 2)));
        }
        Some(LayoutFault::SpacingCut) => {
            // floating Metal1 square 0.10 um from the guard ring (M1.b asks 0.18)
            let ro = ring_outer.expect("ring");
            let m1_edge = ro.x0 + (TAP_W - STRIP_W) / 2;
            let yc = snap_down((ro.y0 + ro.y1) / 2);
            geom.add(METAL1, Rect::new(m1_edge - 100 - 500, yc - 250, m1_edge - 100, yc + 250));
        }
        Some(LayoutFault::CapNodeA) => {
            let bb = geom.bbox(&[]).unwrap();
            let (a, v) = (trunks["a"], trunks["vss"]);
            let top = bb.y0 - 1_000;
            let (w, h) = (30_000, 20_000);
            let x0 = a.x0;
            // Metal3 plate on node A under its trunk, Metal2 plate on vss below it
            geom.add(METAL3, Rect::new(a.x0, top, a.x1, a.y0 + 1));
            geom.add(METAL3, Rect::new(x0, top - h, x0 + w, top));
            geom.add(METAL2, Rect::new(v.x0 - VN_ENDCAP, top - h - 300, x0 + w + 300, top - 300));
            geom.add(METAL3, Rect::new(v.x0, top - h - 300, v.x1, v.y0 + 1));
            let vx = (v.x0 + v.x1) / 2;
            let mut yv = top - h;
            while yv < top - 600 {
                geom.add(VIA2, Rect::centred(vx, yv, VIA_W, VIA_W));
                yv += 2 * VIA_S + VIA_W;
            }
        }
        _ => {}
    }
    let bb = geom.bbox(&[]).unwrap().grow(BOUNDARY_MARGIN);
    let boundary = Rect::new(snap_down(bb.x0), snap_down(bb.y0), snap_up(bb.x1), snap_up(bb.y1));
    // origin at the lower-left corner of the boundary
    geom.shift(-boundary.x0, -boundary.y0);
    let pins = pins.into_iter().map(|(k, r): (String, Rect)| (k, r.shift(-boundary.x0, -boundary.y0))).collect();
    let boundary = boundary.shift(-boundary.x0, -boundary.y0);
    geom.add(PR_BOUNDARY, boundary);
    geom.normalise();
    Layout { cell: d.cell_name(), geom, boundary, pins, gate_area, rows: rows.len() }
}

impl Layout {
    /// GDS bytes: one structure, shapes sorted, fixed dates (byte-reproducible).
    pub fn to_gds(&self) -> Vec<u8> {
        gds_of(&[(self.cell.clone(), self.geom.clone())])
    }

    /// Extra CDL lines the layout adds for the kit LVS. Our taps carry no `sub!`/`well` marker
    /// text, so the kit deck treats them as plain ties (short connections), not ptap1/ntap1
    /// devices: nothing to add.
    pub fn cdl_extra(&self) -> Vec<String> {
        vec![]
    }
}

/// One device drawn exactly as in the cell (same finger array), standing alone for the peer
/// comparison with the kit PCell: a tie column on its left (LU.a/LU.b), NWell for PMOS, and the
/// minimum Metal1 stubs the router would add on the gate bars and single-contact strips.
pub fn peer_device(pol: Polarity, wf: i64, l: i64, ng: i64) -> (Geom, mos::ArrayOut) {
    let (s, dn, gn) = ("s".to_string(), "d".to_string(), "g".to_string());
    let fingers: Vec<Finger> = (0..ng).map(|_| Finger { dev: 0, gate: gn.clone(), s: s.clone(), d: dn.clone(), wf, l }).collect();
    let a = mos::draw(pol, &fingers);
    let mut g = a.geom.clone();
    let th = wf.max(MIN_TAP_H);
    let _ = tap_column(&mut g, -(TAP_W + TAP_GAP), 0, th, tap_polarity_for(pol), "b");
    for c in &a.gates {
        g.add(METAL1, Rect::new(c.cx - STRIP_W / 2, c.y, c.cx + STRIP_W / 2, c.y + route::M1_MIN_LEN));
    }
    for st in &a.strips {
        if st.y_top - st.y_bot < route::M1_MIN_LEN {
            g.add(METAL1, Rect::new(st.cx - STRIP_W / 2, st.y_top - route::M1_MIN_LEN, st.cx + STRIP_W / 2, st.y_top));
        }
    }
    if pol == Polarity::P {
        g.add(NWELL, g.bbox(&[ACTIV]).unwrap().grow(NW_PACT_ENC));
    }
    g.normalise();
    (g, a)
}

pub fn gds_struct(name: &str, g: &Geom) -> gds21::GdsStruct {
    use gds21::*;
    let mut g = g.clone();
    g.normalise();
    let mut s = GdsStruct::new(name);
    for (l, r) in &g.rects {
        let pts = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
        let xy: Vec<GdsPoint> = pts.iter().map(|(x, y)| GdsPoint::new(*x as i32, *y as i32)).collect();
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer: l.0, datatype: l.1, xy, ..Default::default() }));
    }
    for Label { layer, text, x, y } in &g.labels {
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: text.clone(),
            layer: layer.0,
            texttype: layer.1,
            xy: GdsPoint::new(*x as i32, *y as i32),
            ..Default::default()
        }));
    }
    s
}

/// GDS of several geometries, one structure each (sorted by name), shapes sorted, fixed dates.
pub fn gds_of(cells: &[(String, Geom)]) -> Vec<u8> {
    let mut cells: Vec<&(String, Geom)> = cells.iter().collect();
    cells.sort_by(|a, b| a.0.cmp(&b.0));
    let mut lib = gds21::GdsLibrary::new("nlcm");
    for (name, g) in cells {
        lib.structs.push(gds_struct(name, g));
    }
    let t = chrono::NaiveDate::from_ymd_opt(2024, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    lib.set_all_dates(t);
    let mut buf = Vec::new();
    lib.write(&mut buf).expect("GDS write to memory");
    buf
}
