//! Layout of the two-stage OTA (crates/nlcm/src/two_stage.rs), drawn from its device list:
//!
//! * MOS: the NL-CM's finger arrays ([`mos::draw`]), tap columns ([`tap_column`]) and router
//!   ([`route_row`], [`draw_tracks`]): each self-cascode stack (upper over lower device, one gate) is one
//!   diffusion island in the order U L L U U L ..., the pair halves M1/M1S and M2/M2S one island sharing
//!   s; every other device its own island; groups packed into PMOS rows (top, one NWell) and NMOS rows;
//!   Metal2 tracks per row, Metal3 trunks in a channel on the left carrying the pins.
//! * RZ: the kit's rhigh ([`passives::rhigh`]) in its own row at the bottom, its heads on the row's tracks.
//! * CC: the kit's cap_cmim ([`passives::mim`]) over the rows (it lies between Metal5 and TopMetal1, above
//!   all our routing, which stays on Metal1-Metal3): the Metal5 bottom plate (out) lands on the out trunk
//!   through Via3/Metal4/Via4; the TopMetal1 top plate (nz) leaves the MIM on the right onto a TopVia1
//!   over a Metal5 island, down to a Metal3 riser and the rhigh's nz track.

use super::cell::Layout;
use super::mos::{self, Finger, Strip};
use super::passives;
use super::ring::{guard_ring, tap_column, tap_polarity_for};
use super::route::{draw_tracks, route_row, row_outline, trunk_count, RowParts, Track};
use super::{Geom, Rect};
use crate::design::{Device, Polarity, PINS};
use crate::tech::*;
use crate::two_stage::{Element, TsDesign};
use std::collections::BTreeMap;

/// Widest group before it is split (every finger within LU.a/LU.b of a tap column).
pub const MAX_GROUP_W: i64 = 30_000;
/// Minimum tap column length.
const MIN_TAP_H: i64 = 700;
/// Vertical gap between rows (metal outlines); larger around the resistor row (implants).
const ROW_GAP: i64 = 220;
const RES_ROW_GAP: i64 = 1_000;
/// Extra gap between the last PMOS row and the first NMOS row.
const PSD_S_EXTRA: i64 = 100;
/// Gap from the resistor's implants to the tap column before it.
const RES_GAP: i64 = 400;
/// Self-cascode stacks: (upper, lower) share the middle node.
pub const STACKS: [(&str, &str); 8] =
    [("MB", "MBS"), ("MNP", "MNPS"), ("MR2", "MR1"), ("MND", "MNDS"), ("MN", "MNS"), ("MT", "MTS"), ("M1", "M1S"), ("M2", "M2S")];
/// Devices inside the input pair's guard ring (every gate on inp or inn: GR.1).
pub const RING_DEVICES: [&str; 6] = ["M1", "M1S", "M2", "M2S", "MR1", "MR2"];
/// Clearance from the ring's contents to its inner edge.
const RING_CLEAR: i64 = 250;
/// Gap between the islands inside the ring.
const RING_ISLAND_GAP: i64 = 600;

/// The islands inside the guard ring, left to right, each device split into two fingers of half its
/// width (both LVS tools add them back): the minimum-selector stack MR2/MR1 halved at both ends, and
/// between them the pair as two mirrored islands, d1 M1 a1 M1S s M2S a2 M2 d2 | d2 M2 a2 M2S s M1S a1
/// M1 d1, so that M1+M1S and M2+M2S have one centroid and each finger the same neighbours as its
/// partner (MC.1).
fn ring_islands(devs: &[Device]) -> Option<Vec<Vec<Finger>>> {
    let idx = |n: &str| devs.iter().position(|d| d.name == n);
    let half = |n: &str| -> Option<Finger> {
        let i = idx(n)?;
        let d = &devs[i];
        let wf = d.wf_nm * d.ng * d.m / 2;
        if wf % GRID != 0 || wf < crate::params::W_FINGER_MIN_NM {
            return None;
        }
        Some(Finger { dev: i, gate: d.g.clone(), s: d.s.clone(), d: d.d.clone(), wf, l: d.l_nm })
    };
    let (m1, m1s, m2, m2s) = (half("M1")?, half("M1S")?, half("M2")?, half("M2S")?);
    let mut out = Vec::new();
    let mr = (half("MR2"), half("MR1"));
    if let (Some(r2), Some(r1)) = &mr {
        out.push(vec![r2.clone(), r1.clone()]);
    }
    out.push(vec![m1.clone(), m1s.clone(), m2s.clone(), m2.clone()]);
    out.push(vec![m2, m2s, m1s, m1]);
    if let (Some(r2), Some(r1)) = mr {
        out.push(vec![r1, r2]);
    }
    Some(out)
}

/// The guard-ring row: the islands of [`ring_islands`] inside a closed substrate-tie ring (tied to vss
/// where a vss track crosses its left side, else by its own track), no tap columns.
fn ring_row(devs: &[Device], gate_area: &mut BTreeMap<String, i64>) -> Option<Row> {
    let islands = ring_islands(devs)?;
    let mut row = RowParts::default();
    // Every outer gate sees the same poly gap to the next island (MC.1b): an island of fingers narrower
    // than a tap ends in a longer Activ strip (mos::sd_end), so a fixed island gap would give the pair's
    // outer fingers beside the MR islands another poly gap than those beside the other pair island
    // (ts_cl10: 1310 against 1280 nm). The gap between islands is set from the widest such pair of ends.
    let ends: Vec<(i64, i64)> = islands.iter().map(|fs| (mos::sd_end(fs[0].wf), mos::sd_end(fs[fs.len() - 1].wf))).collect();
    let poly_gap = RING_ISLAND_GAP + ends.windows(2).map(|w| w[0].1 + w[1].0).max().unwrap_or(0);
    let mut x = 0;
    for (k, fs) in islands.iter().enumerate() {
        let a = mos::draw(Polarity::N, fs);
        row.place(&a, x);
        mos::add_gate_area(gate_area, fs, devs);
        x += a.width + ends.get(k + 1).map_or(RING_ISLAND_GAP, |next| poly_gap - ends[k].1 - next.0);
    }
    let min_wf = islands.iter().flat_map(|i| i.iter().map(|f| f.wf)).min()?;
    let mut tracks = row.route(min_wf);
    let mut g = row.geom;
    let inside = g.bbox(&[ACTIV, GATPOLY, METAL1, VIA1]).unwrap();
    let inner = Rect::new(snap_down(inside.x0 - RING_CLEAR), snap_down(inside.y0 - RING_CLEAR), snap_up(inside.x1 + RING_CLEAR), snap_up(inside.y1 + RING_CLEAR));
    let outer = guard_ring(&mut g, inner);
    let xl = outer.x0 + TAP_W / 2;
    if let Some(t) = tracks.iter_mut().find(|t| t.net == "vss" && t.y - TRACK_W / 2 > outer.y0 && t.y + TRACK_W / 2 < outer.y1) {
        g.add(VIA1, Rect::centred(xl, t.y, VIA_W, VIA_W));
        t.vias.push(xl);
    } else {
        let y = tracks.iter().map(|t| t.y).min().unwrap_or(0).min(outer.y0 + TAP_W / 2) - TRACK_PITCH;
        g.add(METAL1, Rect::new(xl - STRIP_W / 2, y - VIA_W / 2 - V1_M1_ENDCAP, xl + STRIP_W / 2, outer.y0 + TAP_W));
        g.add(VIA1, Rect::centred(xl, y, VIA_W, VIA_W));
        tracks.push(Track { net: "vss".into(), y, vias: vec![xl] });
    }
    let bbox = row_outline(&g, &tracks, Polarity::N);
    Some(Row { pol: Polarity::N, geom: g, tracks, bbox })
}

/// Trunk columns: pins first (out nearest the MIM's via stack), then the rest.
const TRUNK_ORDER: [&str; 6] = ["out", "vss", "vdd", "ibias", "inp", "inn"];

struct Group {
    pol: Polarity,
    fingers: Vec<Finger>,
}

/// Widest finger the m parallel units of a device are merged into (narrow long units, e.g. MN's
/// 0.8 x 4 um, waste most of their row on the gate bar and tracks; both LVS tools add parallel devices'
/// widths, so k units of wf drawn as one finger of k wf extract as the same device).
/// The candidates tried (the smallest cell wins); at most the model's 10 um finger.
pub const WF_MERGE_MAX: [i64; 5] = [3_200, 4_000, 6_000, 8_000, 10_000];

/// Units merged per finger: the largest divisor k of m with k wf <= `max`.
pub fn merge_factor(d: &Device, max: i64) -> i64 {
    (1..=d.m).rev().find(|k| d.m % k == 0 && k * d.wf_nm <= max.max(d.wf_nm)).unwrap_or(1)
}

/// Parts a finger wider than `max` is split into (the same rule the other way: MP's 9 um fingers drawn
/// as twice as many of 4.5 um sit in a row of 4 um fingers).
pub fn split_factor(d: &Device, max: i64) -> i64 {
    (1..=8).find(|k| d.wf_nm / k <= max && d.wf_nm % (k * GRID) == 0 && d.wf_nm / k >= crate::params::W_FINGER_MIN_NM).unwrap_or(1)
}

fn fingers(devs: &[Device], i: usize, max: i64) -> Vec<Finger> {
    let d = &devs[i];
    let (k, sp) = (merge_factor(d, max), split_factor(d, max));
    let n = d.ng * d.m / k * sp;
    (0..n).map(|_| Finger { dev: i, gate: d.g.clone(), s: d.s.clone(), d: d.d.clone(), wf: d.wf_nm * k / sp, l: d.l_nm }).collect()
}

fn groups(devs: &[Device], max: i64) -> Vec<Group> {
    let idx = |n: &str| devs.iter().position(|d| d.name == n);
    let mut used = vec![false; devs.len()];
    let mut out = Vec::new();
    // the devices with a gate on inp or inn are drawn inside the guard ring (ring_islands)
    for (k, d) in devs.iter().enumerate() {
        if RING_DEVICES.contains(&d.name.as_str()) {
            used[k] = true;
        }
    }
    for (u, l) in STACKS {
        let (Some(iu), Some(il)) = (idx(u), idx(l)) else { continue };
        if used[iu] || used[il] {
            continue;
        }
        let (fu, fl) = (fingers(devs, iu, max), fingers(devs, il, max));
        let mut f = Vec::new();
        for k in 0..fu.len().max(fl.len()) {
            // U L L U U L L U ...: every neighbour pair shares a diffusion
            let pair = if k % 2 == 0 { [fu.get(k), fl.get(k)] } else { [fl.get(k), fu.get(k)] };
            f.extend(pair.into_iter().flatten().cloned());
        }
        out.push(Group { pol: devs[iu].pol, fingers: f });
        used[iu] = true;
        used[il] = true;
    }
    for (i, d) in devs.iter().enumerate() {
        if !used[i] {
            out.push(Group { pol: d.pol, fingers: fingers(devs, i, max) });
        }
    }
    out
}

/// Split groups wider than `limit` into pieces of even finger counts.
fn split(gs: Vec<Group>, limit: i64) -> Vec<Group> {
    gs.iter()
        .flat_map(|g| mos::split_ranges(g.pol, &g.fingers, limit, true).into_iter().map(|r| Group { pol: g.pol, fingers: g.fingers[r].to_vec() }))
        .collect()
}

struct Row {
    pol: Polarity,
    geom: Geom,
    tracks: Vec<Track>,
    bbox: Rect,
}

/// One row of groups left to right with tap columns before, between and after them.
fn build_row(pol: Polarity, groups: &[&Group], devs: &[Device], gate_area: &mut BTreeMap<String, i64>, extra: Option<&(Geom, [Strip; 2])>) -> Row {
    let mut row = RowParts::default();
    let tie = tap_polarity_for(pol);
    let bulk = if pol == Polarity::N { "vss" } else { "vdd" };
    let h = |gr: &Group| gr.fingers.iter().map(|f| f.wf).max().unwrap().max(MIN_TAP_H);
    let mut x = 0;
    for (i, gr) in groups.iter().enumerate() {
        let th = if i == 0 { h(gr) } else { h(gr).max(h(groups[i - 1])) };
        row.strips.push(tap_column(&mut row.geom, x, 0, th, tie, bulk));
        x += TAP_W + TAP_GAP;
        let a = mos::draw(pol, &gr.fingers);
        row.place(&a, x);
        mos::add_gate_area(gate_area, &gr.fingers, devs);
        x += a.width + TAP_GAP;
    }
    row.strips.push(tap_column(&mut row.geom, x, 0, h(groups[groups.len() - 1]), tie, bulk));
    if let Some((rg, rs)) = extra {
        // the resistor after the last tap column, its implants RES_GAP clear of the tap's
        let dx = x + TAP_W + RES_GAP - rg.bbox(&[]).unwrap().x0;
        let mut rg = rg.clone();
        rg.shift(dx, 0);
        row.geom.extend(rg);
        row.strips.extend(rs.iter().map(|s| Strip { cx: s.cx + dx, ..s.clone() }));
    }
    let min_wf = groups.iter().flat_map(|g| g.fingers.iter().map(|f| f.wf)).min().unwrap();
    let tracks = row.route(min_wf);
    let bbox = row_outline(&row.geom, &tracks, pol);
    Row { pol, geom: row.geom, tracks, bbox }
}

fn width_of(gr: &Group) -> i64 {
    mos::width(gr.pol, &gr.fingers) + 2 * TAP_GAP + TAP_W
}

/// First-fit into rows of at most `target`: by decreasing width (strategy 0) or by decreasing
/// finger height (1: rows of similar height).
fn pack(gs: &[Group], target: i64, strategy: u8) -> Vec<Vec<&Group>> {
    let mut items: Vec<(i64, &Group)> = gs.iter().map(|g| (width_of(g), g)).collect();
    let height = |g: &Group| g.fingers.iter().map(|f| f.wf).max().unwrap();
    if strategy == 0 {
        items.sort_by_key(|it| std::cmp::Reverse(it.0));
    } else {
        items.sort_by_key(|it| (std::cmp::Reverse(height(it.1)), std::cmp::Reverse(it.0)));
    }
    let mut rows: Vec<(i64, Vec<&Group>)> = Vec::new();
    super::first_fit(&mut rows, items, target);
    rows.into_iter().map(|r| r.1).collect()
}

/// The resistor's row: the rhigh with its heads routed to two tracks below it.
fn res_row(d: &TsDesign) -> Option<(Row, String)> {
    let r = d.elements.iter().find_map(|e| if let Element::Res(r) = e { Some(r) } else { None })?;
    let (mut g, strips) = passives::rhigh(r.w_nm, r.l_nm, &r.a, &r.b);
    let sd_y1 = -passives::RHI_IMP_ENC - M1_S - TRACK_W / 2;
    let tracks = route_row(&mut g, &strips, &[], 0, snap_down(sd_y1));
    let bbox = row_outline(&g, &tracks, Polarity::N);
    Some((Row { pol: Polarity::N, geom: g, tracks, bbox }, r.b.clone()))
}

fn via_stack(g: &mut Geom, cx: i64, cy: i64, from_m3: bool) {
    // Via3 (M3->M4), Metal4 pad, Via4 (M4->M5): cuts of VIA_W, pads keeping the minimum metal area
    let pad = Rect::centred(cx, cy, 400, 400);
    if from_m3 {
        g.add(VIA3, Rect::centred(cx, cy, VIA_W, VIA_W));
    }
    g.add(METAL4, pad);
    g.add(VIA4, Rect::centred(cx, cy, VIA_W, VIA_W));
}

/// Build the cell at NMOS/PMOS row width `target`.
fn build_at(d: &TsDesign, target: i64, merge: i64, strategy: u8, overlay: bool) -> Result<Layout, String> {
    let devs: Vec<Device> = d.mos().cloned().collect();
    let gs = split(groups(&devs, merge), MAX_GROUP_W.min(target));
    let (pg, ng): (Vec<Group>, Vec<Group>) = gs.into_iter().partition(|g| g.pol == Polarity::P);
    let mut gate_area = BTreeMap::new();
    let mut rows: Vec<(Row, i64)> = Vec::new();
    for r in pack(&pg, target, strategy) {
        rows.push((build_row(Polarity::P, &r, &devs, &mut gate_area, None), ROW_GAP));
    }
    rows.push((ring_row(&devs, &mut gate_area).ok_or("the input pair cannot be drawn in its ring")?, ROW_GAP));
    let res = d.elements.iter().find_map(|e| if let Element::Res(r) = e { Some(r) } else { None }).ok_or("two-stage design without its resistor RZ")?;
    let rz = passives::rhigh(res.w_nm, res.l_nm, &res.a, &res.b);
    let rz_w = rz.0.bbox(&[]).unwrap().w() + RES_GAP;
    let nz = res.b.clone();
    let npacked = pack(&ng, target, strategy);
    // the resistor goes at the end of the N row with the most room, if it fits in `target`, else in a row of its own
    // (the cell is at least as wide as the MIM's Metal5 plate)
    let plate_w = d.elements.iter().find_map(|e| if let Element::Mim(c) = e { Some(c.w_nm + 2 * passives::MIM_M5_ENC) } else { None }).unwrap_or(0);
    let room = |r: &Vec<&Group>| target.max(plate_w) - r.iter().map(|g| width_of(g)).sum::<i64>();
    let host = (0..npacked.len()).filter(|&i| room(&npacked[i]) >= rz_w).max_by_key(|&i| room(&npacked[i]));
    for (i, r) in npacked.iter().enumerate() {
        rows.push((build_row(Polarity::N, r, &devs, &mut gate_area, if host == Some(i) { Some(&rz) } else { None }), ROW_GAP));
    }
    if host.is_none() {
        let (rrow, _) = res_row(d).ok_or("two-stage design without its resistor RZ")?;
        rows.push((rrow, RES_ROW_GAP));
    }
    // The Metal3 trunks run over the rows (which use Metal1 and Metal2 only; a trunk meets only its own
    // net's tracks with a Via2), not in a channel beside them.
    let ntrunks = trunk_count(rows.iter().flat_map(|r| r.0.tracks.iter()), &PINS) as i64;
    let x_rows = if overlay { 0 } else { ntrunks * TRACK_PITCH };
    let mut y = 0;
    let mut geom = Geom::default();
    let mut tracks = Vec::new();
    let mut pact: Option<Rect> = None;
    let nrows = rows.len();
    let mut prev = Polarity::P;
    for (r, gap) in rows.iter_mut() {
        let dx = x_rows - r.geom.bbox(&[ACTIV, METAL1, GATPOLY]).unwrap().x0 + if *gap == RES_ROW_GAP { 1_000 } else { 0 };
        // below the PMOS rows, the PMOS pSD (0.30 um beyond the gates) keeps pSD.b (0.31 um) to an
        // NMOS row's substrate ties
        let extra = if prev == Polarity::P && r.pol == Polarity::N { PSD_S_EXTRA } else { 0 };
        prev = r.pol;
        let dy = y - r.bbox.y1 - extra - if *gap == RES_ROW_GAP { *gap } else { 0 };
        r.geom.shift(dx, dy);
        for t in &mut r.tracks {
            t.shift(dx, dy);
        }
        if r.pol == Polarity::P {
            let a = r.geom.bbox(&[ACTIV]).unwrap();
            pact = Some(pact.map_or(a, |p| p.union(&a)));
        }
        y = r.bbox.y0 + dy - ROW_GAP;
        geom.extend(std::mem::take(&mut r.geom));
        tracks.append(&mut r.tracks);
    }
    if let Some(p) = pact {
        geom.add(NWELL, p.grow(NW_PACT_ENC));
    }
    let nz_track = tracks.iter().find(|t| t.net == nz).cloned().ok_or("no track for the resistor's nz head")?;
    let trunks = draw_tracks(&mut geom, &tracks, &TRUNK_ORDER, &PINS, &std::collections::BTreeMap::new());
    // (draw_tracks runs a track from the trunk rightwards; over the rows a trunk may lie right of some
    // of its net's vias: the track then reaches it here)
    for t in &tracks {
        if let Some(r) = trunks.get(&t.net) {
            let cx = (r.x0 + r.x1) / 2;
            let e = VIA_W / 2 + VN_ENDCAP;
            let vmax = t.vias.iter().copied().max().unwrap_or(cx);
            if cx > vmax {
                geom.add(METAL2, Rect::new(vmax - e, t.y - TRACK_W / 2, cx + e, t.y + TRACK_W / 2));
            }
        }
    }
    // ---- the MIM over the rows: its Metal5 plate from the channel's left edge, at the top
    let cc = d.elements.iter().find_map(|e| if let Element::Mim(c) = e { Some(c) } else { None }).ok_or("no CC")?;
    let (mut mg, m5, tm1) = passives::mim(cc.w_nm, cc.l_nm);
    let top = geom.bbox(&[]).unwrap().y1;
    let (mx, my) = (0 - m5.x0, top - m5.y1);
    mg.shift(mx, my);
    let (m5, tm1) = (m5.shift(mx, my), tm1.shift(mx, my));
    geom.extend(mg);
    // bottom plate -> out trunk (Via4/Metal4/Via3 stacks along the trunk inside the plate)
    let out = trunks.get("out").ok_or("no out trunk")?;
    let ocx = (out.x0 + out.x1) / 2;
    // (the out trunk is a pin: it is extended to the top edge below, over the whole plate)
    let (oy0, oy1) = (out.y0.max(m5.y0) + 400, m5.y1 - 400);
    if oy1 <= oy0 {
        return Err("the out trunk does not reach under the MIM".into());
    }
    let mut yv = oy0;
    while yv <= oy1 && yv < oy0 + 4 * 1_000 {
        via_stack(&mut geom, ocx, snap_down(yv), true);
        yv += 1_000;
    }
    // top plate -> TopMetal1 strap down out of the MIM, TopVia1 on a Metal5 island below the bottom
    // plate (over the rows: they use Metal1-Metal2 only), down to a Metal3 riser
    let rows_x1 = geom.bbox(&[ACTIV]).unwrap().x1;
    let isl_y1 = m5.y0 - 1_000;
    let tv_c = (snap_down((tm1.x1 - TM1_STRAP).min(rows_x1 - 1_000)), isl_y1 - 1_000);
    geom.add(TOPMETAL1, Rect::new(tv_c.0 - TM1_STRAP / 2, tv_c.1 - TM1_STRAP / 2, tv_c.0 + TM1_STRAP / 2, tm1.y0 + 1_000));
    geom.add(TOPVIA1, Rect::centred(tv_c.0, tv_c.1, passives::TV1_W, passives::TV1_W));
    let island = Rect::new(tv_c.0 - 1_000, isl_y1 - 2_000, tv_c.0 + 1_000, isl_y1);
    geom.add(METAL5, island);
    // the riser: Metal3 from the nz track up to the island (nothing of ours on Metal3 out there)
    let rx = tv_c.0;
    let ry = tv_c.1 - 600;
    if ry <= nz_track.y {
        return Err("the MIM's top-plate landing is below the resistor's track".into());
    }
    via_stack(&mut geom, rx, ry, true);
    geom.add(METAL3, Rect::new(rx - TRACK_W / 2, nz_track.y - VIA_W / 2 - VN_ENDCAP, rx + TRACK_W / 2, ry + VIA_W / 2 + VN_ENDCAP));
    geom.add(VIA2, Rect::centred(rx, nz_track.y, VIA_W, VIA_W));
    let e = VIA_W / 2 + VN_ENDCAP;
    let x0 = nz_track.vias.iter().copied().min().unwrap().min(rx) - e;
    let x1 = nz_track.vias.iter().copied().max().unwrap().max(rx) + e;
    geom.add(METAL2, Rect::new(x0, nz_track.y - TRACK_W / 2, x1, nz_track.y + TRACK_W / 2));
    // ---- boundary, pins on the edge (signals up to the top, supplies edge to edge)
    let bb = geom.bbox(&[]).unwrap();
    let boundary = Rect::new(snap_down(bb.x0), snap_down(bb.y0), snap_up(bb.x1), snap_up(bb.y1));
    let mut pins = BTreeMap::new();
    for p in PINS {
        let r = *trunks.get(p).ok_or(format!("no trunk for pin {p}"))?;
        let y0 = if p == "vdd" || p == "vss" { boundary.y0 } else { r.y0 };
        let ext = Rect::new(r.x0, y0, r.x1, boundary.y1);
        geom.rects.retain(|(l, x)| !(*l == METAL3_PIN && *x == r));
        geom.add(METAL3, ext);
        geom.add(METAL3_PIN, ext);
        pins.insert(p.to_string(), ext);
    }
    geom.shift(-boundary.x0, -boundary.y0);
    let pins = pins.into_iter().map(|(k, r)| (k, r.shift(-boundary.x0, -boundary.y0))).collect();
    let boundary = boundary.shift(-boundary.x0, -boundary.y0);
    geom.add(PR_BOUNDARY, boundary);
    geom.normalise();
    Ok(Layout { cell: d.cell_name(), geom, boundary, pins, gate_area, rows: nrows })
}

/// TopMetal1 strap width (TM1.a 1.64 um, and the TopVia1's 0.42 um enclosure on both sides).
const TM1_STRAP: i64 = 1_700;

/// The cell: the row width chosen among candidates for the smallest prBoundary within 2:1.
pub fn build(d: &TsDesign) -> Result<Layout, String> {
    let mut best: Option<Layout> = None;
    for merge in WF_MERGE_MAX {
        for (strategy, overlay) in [(0u8, false), (1, false), (0, true), (1, true)] {
            for k in 0..=80 {
                let target = 20_000 + k * 500;
                let Ok(l) = build_at(d, target, merge, strategy, overlay) else { continue };
                let key = |x: &Layout| (x.aspect_ratio() > super::cell::MAX_ASPECT, x.boundary.area());
                if best.as_ref().map_or(true, |b| key(&l) < key(b)) {
                    best = Some(l);
                }
            }
        }
    }
    best.ok_or_else(|| "no row width gives a two-stage layout".into())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::two_stage::{TsParams, TsSizing};

    fn design() -> TsDesign {
        let dir = concat!(env!("CARGO_MANIFEST_DIR"), "/../../designs/two_stage/");
        let p = TsParams::from_toml(&std::fs::read_to_string(format!("{dir}variants/ts_cl160.toml")).unwrap()).unwrap();
        let z = TsSizing::from_toml(&std::fs::read_to_string(format!("{dir}cl160_sizing.toml")).unwrap()).unwrap();
        TsDesign::build(&p, &z).unwrap()
    }

    fn count(l: &Layout, ly: crate::tech::Layer) -> usize {
        l.geom.rects.iter().filter(|(x, _)| *x == ly).count()
    }

    #[test]
    fn deterministic_within_the_area_row_and_every_gate_drawn() {
        let d = design();
        let (a, b) = (build(&d).unwrap(), build(&d).unwrap());
        assert_eq!(a.to_gds(), b.to_gds());
        assert!(a.area_um2() <= 1500.0 && a.aspect_ratio() <= 2.0, "{} um2, {}", a.area_um2(), a.aspect_ratio());
        // every MOS device drawn with its whole gate area (merged or split fingers included)
        for m in d.mos() {
            assert_eq!(a.gate_area.get(&m.name).copied(), Some(m.wf_nm * m.ng * m.m * m.l_nm), "{}", m.name);
        }
        assert_eq!(count(&a, passives::MIM), 1);
        assert_eq!(count(&a, passives::POLYRES), 1);
        assert!(count(&a, passives::VMIM) > 400);
        assert_eq!(a.pins.len(), 6);
    }
}
