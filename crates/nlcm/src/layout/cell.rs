//! The OTA cell: groups of fingers packed into rows (PMOS rows on top in one NWell, the input pair
//! inside its guard ring, the other NMOS below; a tail block drawn as a column stands beside the
//! guard-ring row and the rows under it; the rows of a matched set of three rows or more open
//! consecutive rows at one pitch), each row routed on its own Metal2 tracks, the tracks joined by
//! vertical Metal3 trunks over the rows that also carry the six pins.

use super::block;
use super::array::{common_centroid, find, fingers_of, interdigitate_stacks, matched_rows};
use super::mos::{self, Finger};
use super::ring::{guard_ring, tap_column, tap_polarity_for};
use super::route::{self, draw_tracks, row_outline, RowParts, Track};
use super::{Geom, Label, Rect};
use crate::design::{matched_sets, Design, Polarity, SetKind, PINS};
use crate::params::LayoutFault;
use crate::tech::*;
use std::collections::BTreeMap;

/// Widest group before it is split (keeps every finger within LU.a/LU.b of the end taps).
pub const MAX_GROUP_W: i64 = 36_000;
/// Widest row of a matched array (never split): every finger within LU.a/LU.b (20 um) of the tap
/// columns at its two ends, with 0.5 um to spare.
pub const MATCHED_ROW_W: i64 = 2 * (LU_MAX - 500);
/// Minimum tap column length: its pSD (0.36 um wide) keeps pSD.k (0.25 um^2).
pub const MIN_TAP_H: i64 = 700;
/// Vertical gap between the metal outlines of two rows.
pub const ROW_GAP: i64 = 300;
/// Clearance from the input pair's shapes to the inner edge of its guard ring.
pub const RING_CLEAR: i64 = 300;
/// Margin from the drawn shapes to the prBoundary.
pub const BOUNDARY_MARGIN: i64 = 0;
/// Trunk order: fixed, a beside out (the planted short, tests/faults/layout/short_nets.py on a copy of the GDS,
/// joins the two trunks with a bar that touches no other), vss first (for the cap plate).
pub const TRUNK_ORDER: [&str; 14] = ["vss", "ibias", "mbs", "mts", "tail", "inp", "inn", "b", "a", "out", "e", "c", "d", "vdd"];

#[derive(Debug, Clone)]
pub struct Group {
    pub pol: Polarity,
    pub fingers: Vec<Finger>,
    /// A row of a matched array: never split.
    pub atomic: bool,
    /// A row of a matched array of three rows or more (a stacked set, [`STACK_ROWS`]): the number of
    /// its set among the stacked sets. Such rows open cell rows of their own, one under the other.
    pub stack: Option<usize>,
}

/// A matched set whose common-centroid order takes this many rows or more is drawn as a stack: its
/// rows one under the other at one pitch, centred on one x. One row is point symmetric on its own,
/// and two rows (the second the first reversed) keep every member's centroid wherever the two land;
/// with more rows, the members' centroids hold only where the rows keep the order's geometry.
pub const STACK_ROWS: usize = 3;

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

/// Largest ratio of the long to the short side of the cell (a macro a floorplan can place).
pub const MAX_ASPECT: f64 = 2.0;

/// The `lengths_nm` field whose devices draw the largest gate area (dummies with their set), and
/// that area in um^2.
/// The variant's length field that sets a device's length.
fn length_field(dev: &str) -> &'static str {
    match dev {
        "M1" | "M2" | "MD" => "lengths_nm.input",
        "M3" | "M4" | "MDL" => "lengths_nm.load",
        "M3C" | "M4C" | "MDC" => "lengths_nm.cascode",
        "M5" | "M6" | "MDO" => "lengths_nm.output",
        "M7" | "M8" | "MDM" | "M7C" | "M8C" | "MDK" => "lengths_nm.out_mirror",
        _ => "lengths_nm.tail",
    }
}

pub fn largest_length_field(lay: &Layout) -> (&'static str, f64) {
    let mut by: BTreeMap<&str, i64> = BTreeMap::new();
    for (d, a) in &lay.gate_area {
        *by.entry(length_field(d)).or_default() += a;
    }
    by.into_iter().max_by_key(|x| x.1).map(|(f, a)| (f, a as f64 * 1e-6)).unwrap_or(("lengths_nm", 0.0))
}

/// Refuse a macro that does not integrate: aspect ratio above MAX_ASPECT, or (if given) an area
/// above the area row's limit; the message names the parameter that draws the largest gate area.
pub fn check_macro(d: &Design, lay: &Layout, area_max_um2: Option<f64>) -> Result<(), String> {
    let (f, a) = largest_length_field(lay);
    let size = format!("{:.2} x {:.2} um", lay.boundary.w() as f64 * 1e-3, lay.boundary.h() as f64 * 1e-3);
    if lay.aspect_ratio() > MAX_ASPECT {
        let now = lay.aspect_ratio();
        return Err(match aspect_advice(d, now) {
            Some((field, factor, after)) => format!(
                "parameter `{field}`: the layout of {} is {size}, aspect ratio {now:.2} above {MAX_ASPECT}:1; {} {field} \
                 reduces it (to {after:.2} as drawn with that length x{factor} at the same W/L; the longest side is \
                 the {})",
                d.cell_name(),
                if factor > 1.0 { "lengthening" } else { "shortening" },
                if lay.boundary.w() >= lay.boundary.h() { "width" } else { "height" }
            ),
            None => format!(
                "parameter `{f}`: the layout of {} is {size}, aspect ratio {now:.2} above {MAX_ASPECT}:1; no single \
                 length drawn x0.8 or x1.25 at the same W/L reduces it ({f} draws the largest gate area, {a:.0} um2): \
                 change the current (tail_current_pa) or K",
                d.cell_name()
            ),
        });
    }
    if let Some(max) = area_max_um2 {
        if lay.area_um2() > max {
            return Err(format!(
                "parameter `{f}`: the layout of {} is {size} = {:.1} um2, above the area row's limit {max} um2 (spec/spec.toml); {f} draws the largest gate area ({a:.0} um2): shorten it (or lower tail_current_pa / raise the current densities)",
                d.cell_name(),
                lay.area_um2()
            ));
        }
    }
    Ok(())
}

/// Which length field, drawn 0.8 or 1.25 times as long at the same W/L (every finger's width scaled with it,
/// so the devices keep their current density, as the hand sizing keeps it), reduces the aspect ratio most:
/// (field, factor, aspect as drawn), or None when no such change reduces it. Measured on the generator's
/// own drawing (issue 31: the advice "shorten out_mirror" made one cell 2.10 -> 2.43).
pub fn aspect_advice(d: &Design, now: f64) -> Option<(&'static str, f64, f64)> {
    const FIELDS: [&str; 6] = [
        "lengths_nm.input",
        "lengths_nm.load",
        "lengths_nm.cascode",
        "lengths_nm.output",
        "lengths_nm.out_mirror",
        "lengths_nm.tail",
    ];
    let trials: Vec<(&'static str, i64, i64)> =
        FIELDS.iter().flat_map(|&f| [(f, 4_i64, 5_i64), (f, 5, 4)]).collect();
    // the twelve trial layouts are independent: drawn side by side (about 0.5 s each)
    let results: Vec<Option<f64>> = std::thread::scope(|sc| {
        let hs: Vec<_> = trials
            .iter()
            .map(|&(field, num, den)| {
                sc.spawn(move || {
                    let mut t = d.clone();
                    let mut touched = false;
                    for dev in t.devices.iter_mut().filter(|x| length_field(&x.name) == field) {
                        dev.l_nm = snap_down(dev.l_nm * num / den).max(130);
                        dev.wf_nm = snap_down(dev.wf_nm * num / den).clamp(150, 10_000);
                        touched = true;
                    }
                    touched.then(|| build(&t).aspect_ratio())
                })
            })
            .collect();
        hs.into_iter().map(|h| h.join().expect("trial layout")).collect()
    });
    let mut best: Option<(&'static str, f64, f64)> = None;
    for (&(field, num, den), a) in trials.iter().zip(results) {
        if let Some(a) = a {
            if a < now - 1e-3 && best.map_or(true, |b| a < b.2) {
                best = Some((field, num as f64 / den as f64, a));
            }
        }
    }
    best
}

impl Layout {
    pub fn area_um2(&self) -> f64 {
        self.boundary.area() as f64 * 1e-6
    }
    /// Long side / short side of the prBoundary.
    pub fn aspect_ratio(&self) -> f64 {
        let (w, h) = (self.boundary.w() as f64, self.boundary.h() as f64);
        w.max(h) / w.min(h)
    }
}

/// Groups of the design: matched pairs first, then every device not yet placed on its own.
pub fn groups(d: &Design) -> (Vec<Group>, Group) {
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
        Group { pol: Polarity::N, fingers: common_centroid(d, "M1", "M2", dummy), atomic: true, stack: None }
    } else {
        panic!("design without input pair M1/M2");
    };
    let mut gs = Vec::new();
    // Tail mirror as series stacks (MB over MBS at the centroid of MT over MTS), one array.
    if has("MT") && has("MTS") && has("MB") && has("MBS") {
        gs.push(Group { pol: pol("MT"), fingers: interdigitate_stacks(d, ("MB", "MBS"), ("MT", "MTS")), atomic: false, stack: None });
        used.extend(["MT", "MTS", "MB", "MBS"].map(String::from));
    }
    // Matched arrays: each row of a set's common-centroid arrangement is one group that is never
    // split (splitting would move the centroids); the rows of a set of one or two rows may land
    // anywhere (point symmetry), those of a larger set are stacked (STACK_ROWS).
    let mut stacks = 0;
    for set in matched_sets(&d.devices) {
        if !matches!(set.kind, SetKind::SharedSource | SetKind::Islands) {
            continue;
        }
        let names: Vec<String> = set.members.iter().map(|m| m[0].clone()).chain(set.dummy.clone()).collect();
        if names.iter().any(|n| used.contains(n)) {
            continue;
        }
        let p = find(d, &set.members[0][0]).unwrap().1.pol;
        let rows = matched_rows(d, &set, MATCHED_ROW_W);
        let stack = (rows.len() >= STACK_ROWS).then_some(stacks);
        stacks += stack.is_some() as usize;
        for row in rows {
            gs.push(Group { pol: p, fingers: row, atomic: true, stack });
        }
        used.extend(names);
    }
    for dev in &d.devices {
        if !used.contains(&dev.name) {
            gs.push(Group { pol: dev.pol, fingers: fingers_of(d, &dev.name, None), atomic: false, stack: None });
        }
    }
    (gs, input)
}

/// Split groups wider than `limit` into pieces of even finger counts (LU.a/LU.b distance to the
/// end taps, and row packing).
fn split(gs: Vec<Group>, limit: i64) -> Vec<Group> {
    let mut out = Vec::new();
    for g in gs {
        let cuts = mos::split_ranges(g.pol, &g.fingers, limit, g.fingers.len() % 2 == 0);
        if cuts.len() == 1 || g.atomic {
            out.push(g);
            continue;
        }
        out.extend(cuts.into_iter().map(|r| Group { pol: g.pol, fingers: g.fingers[r].to_vec(), atomic: false, stack: None }));
    }
    out
}

struct Row {
    pol: Polarity,
    geom: Geom,
    tracks: Vec<Track>,
    /// Outline of everything in the row (y only matters for stacking).
    bbox: Rect,
}

/// Place groups left to right with tap columns between and route. With `ring`, the first group
/// is the input pair: it gets a closed guard ring (and no tap columns); the others follow to the
/// right of the ring, outside it.
fn build_row(pol: Polarity, groups: &[Vec<Finger>], ring: bool, gate_area: &mut BTreeMap<String, i64>, d: &Design) -> Row {
    let mut row = RowParts::default();
    let tie = tap_polarity_for(pol);
    let bulk = d.devices[groups[0][0].dev].b.clone();
    let arrays: Vec<mos::ArrayOut> = groups.iter().map(|f| mos::draw(pol, f)).collect();
    let h = |i: usize| groups[i].iter().map(|f| f.wf).max().unwrap().max(MIN_TAP_H);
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
            row.strips.push(tap_column(&mut row.geom, ox, 0, th, tie, &bulk));
            ox += TAP_W + TAP_GAP;
        }
        row.place(a, ox);
        mos::add_gate_area(gate_area, &groups[i], &d.devices);
        if tapped {
            x = ox + a.width + TAP_GAP;
        }
    }
    if arrays.len() > first_tapped {
        let th = h(arrays.len() - 1);
        row.strips.push(tap_column(&mut row.geom, x, 0, th, tie, &bulk));
    }
    let min_wf = groups.iter().flat_map(|g| g.iter().map(|f| f.wf)).min().unwrap();
    let mut tracks = row.route(min_wf);
    let mut g = row.geom;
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
    let bbox = row_outline(&g, &tracks, pol);
    Row { pol, geom: g, tracks, bbox }
}

fn width_of(pol: Polarity, f: &[Finger]) -> i64 {
    mos::width(pol, f) + 2 * TAP_GAP + TAP_W
}

/// Pack groups into rows of at most `target` width (a single group may exceed it). The first row
/// already holds `used` (the guard-ring block); the rows of the stacked sets (in their order) open
/// the rows after it, each the first group of its row, and the other groups may follow them there.
/// Strategy 0: first-fit by decreasing width; strategy 1: next-fit after sorting by height, so rows
/// hold fingers of similar width.
fn pack(groups: Vec<Group>, target: i64, used: i64, strategy: u8) -> Vec<Vec<Vec<Finger>>> {
    let (stacked, groups): (Vec<Group>, Vec<Group>) = groups.into_iter().partition(|g| g.stack.is_some());
    let mut items: Vec<(i64, i64, Vec<Finger>)> = groups
        .into_iter()
        .map(|g| (width_of(g.pol, &g.fingers), g.fingers.iter().map(|f| f.wf).max().unwrap(), g.fingers))
        .collect();
    let mut rows: Vec<(i64, Vec<Vec<Finger>>)> = vec![(used, vec![])];
    rows.extend(stacked.into_iter().map(|g| (width_of(g.pol, &g.fingers), vec![g.fingers])));
    if strategy == 0 {
        items.sort_by_key(|it| std::cmp::Reverse(it.0));
        super::first_fit(&mut rows, items.into_iter().map(|(w, _, f)| (w, f)), target);
    } else {
        items.sort_by_key(|it| std::cmp::Reverse(it.1));
        // the current row, then the next one (a stack's row, or a new row)
        let mut cur = 0;
        for (w, _, f) in items {
            loop {
                let r = &mut rows[cur];
                if r.0 + w <= target || (r.1.is_empty() && r.0 == 0) {
                    r.0 += w;
                    r.1.push(f);
                    break;
                }
                cur += 1;
                if cur == rows.len() {
                    rows.push((w, vec![f]));
                    break;
                }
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
    let mut stacks: Vec<(Polarity, usize)> = Vec::new();
    for g in &gs {
        if let Some(k) = g.stack {
            if stacks.len() <= k {
                stacks.push((g.pol, 0));
            }
            stacks[k].1 += 1;
        }
    }
    let input_w = mos::width(Polarity::N, &input.fingers) + 2 * (TAP_W + RING_CLEAR);
    let wmin = input_w.max(split(gs.clone(), MAX_GROUP_W).iter().map(|g| width_of(g.pol, &g.fingers)).max().unwrap_or(0));
    let mut best: Option<Layout> = None;
    // Most (tp, tn, strategy) give a packing an earlier candidate already had: each packing is drawn
    // once (the first candidate that gives it, as before; an equal layout never replaces the best).
    let mut drawn: std::collections::HashSet<(Packing, bool)> = std::collections::HashSet::new();
    // PMOS and NMOS rows are packed to their own widths; both searched.
    let steps: Vec<i64> = (0..=24).map(|k| wmin + k * wmin / 24).map(snap_down).collect();
    for &tp in &steps {
        for &tn in &steps {
            // next-fit first: on equal area it keeps the groups' order, so the pieces of a split
            // group stay in order and the middle piece (the tail stack's MB/MBS) the middle row
            for (strategy, side) in [(1u8, false), (0, false), (1, true), (0, true)] {
                if side && !block.as_ref().map_or(false, |b| b.column) {
                    continue;
                }
                let packing = pack_rows(&gs, (tp, tn), strategy, input_w);
                if !drawn.insert((packing.clone(), side)) {
                    continue;
                }
                let l = build_target(d, packing, input.clone(), block.as_ref(), side, &stacks);
                // the smallest area among the candidates within the aspect-ratio limit (else the
                // least elongated one)
                let key = |x: &Layout| (x.aspect_ratio() > MAX_ASPECT, if x.aspect_ratio() > MAX_ASPECT { (x.aspect_ratio() * 1e6) as i64 } else { x.boundary.area() });
                if best.as_ref().map_or(true, |b| key(&l) < key(b)) {
                    best = Some(l);
                }
            }
        }
    }
    best.expect("at least one candidate")
}

/// Clearance from the band's rightmost shape to the centre of the gap trunk (Metal2 end cap past
/// the Via1, M2 space, half a Via2 pad), and from there to the block's left Activ edge.
const SIDE_M2_CLEAR: i64 = 50 + MN_S_WIDE + VIA_W / 2 + VN_ENDCAP;
const SIDE_GAP_R: i64 = VIA_W / 2 + VN_ENDCAP + MN_S_WIDE + 20;
/// Reach of MC.1b's neighbour environment (flow/matching_check.py), plus a margin.
const MC_WINDOW: i64 = 3_000 + 100;
/// The block's own trunks start over its first gate (no Via1 there).
const SIDE_TRUNK_X: i64 = 1_200;
/// The bulk of the tail block, and the suffix of its renamed tracks.
const SIDE_BULK: &str = "vss";
pub const BULK_ALIAS: &str = "@blk";

/// The N rows that stand left of a column block: the guard-ring row, then (in order) every row
/// but a stacked set's that keeps the band within the block's height and the widest P row's width
/// less the block's.
/// Empty when the block would not fit beside the ring row, when the block shares more than one net
/// with the band besides the bulk, or when no row outside the band carries the bulk (the bridge).
fn side_band(rows: &[Row], ring_row: usize, bi: usize, tags: &[Option<(usize, usize, i64)>]) -> Vec<usize> {
    let w = |r: &Row| r.geom.bbox(&[]).unwrap().w();
    let b = &rows[bi];
    let (bw, bh) = (w(b) + MC_WINDOW, b.bbox.h());
    let full = (0..ring_row).map(|i| w(&rows[i])).max().unwrap_or(0);
    let cap = (full - bw).max(w(&rows[ring_row]) + 500);
    if rows[ring_row].bbox.h() > bh {
        return vec![];
    }
    let mut band = vec![ring_row];
    let mut h = rows[ring_row].bbox.h();
    for i in ring_row + 1..bi {
        // (a stacked set's rows stay together, under the band)
        if tags[i].is_none() && w(&rows[i]) <= cap && h + ROW_GAP + rows[i].bbox.h() <= bh {
            band.push(i);
            h += ROW_GAP + rows[i].bbox.h();
        }
    }
    let nets = |r: &Row| r.tracks.iter().map(|t| t.net.clone()).collect::<std::collections::BTreeSet<String>>();
    let bn = nets(b);
    let band_n: std::collections::BTreeSet<String> = band.iter().flat_map(|&i| nets(&rows[i])).collect();
    if bn.intersection(&band_n).filter(|n| n.as_str() != SIDE_BULK).count() > 1 {
        return vec![];
    }
    let bridge = (0..rows.len()).any(|i| !band.contains(&i) && i != bi && nets(&rows[i]).contains(SIDE_BULK));
    if !bridge {
        return vec![];
    }
    band
}

fn is_tail(d: &Design, g: &Group) -> bool {
    // the stacks, and the block's dummy MDT (drawn in the block's middle row)
    g.fingers.iter().any(|f| d.devices[f.dev].name == "MTS" || d.devices[f.dev].name == "MDT")
}

/// The rows of fingers that the row widths (tp, tn) and the packing strategy give: the P rows, and the N
/// rows whose first row leaves `ring_w` for the guarded input pair. The whole of a candidate's layout follows
/// from these, so candidates with equal packings are drawn once (cell::build).
type Packing = (Vec<Vec<Vec<Finger>>>, Vec<Vec<Vec<Finger>>>);
fn pack_rows(gs: &[Group], (tp, tn): (i64, i64), strategy: u8, ring_w: i64) -> Packing {
    let gs: Vec<Group> = gs.iter().cloned().flat_map(|g| { let t = if g.pol == Polarity::P { tp } else { tn }; split(vec![g], MAX_GROUP_W.min(t)) }).collect();
    let (pg, ng): (Vec<Group>, Vec<Group>) = gs.into_iter().partition(|g| g.pol == Polarity::P);
    (pack(pg, tp, 0, strategy), pack(ng, tn, ring_w, strategy))
}

/// The stacked set and the row in it of the packer's row `idx` of polarity `pol` ([`pack`]: the rows
/// of the stacked sets of that polarity follow the first row, set by set), if any. `stacks` holds
/// each stacked set's polarity and number of rows.
fn stack_tag(stacks: &[(Polarity, usize)], pol: Polarity, idx: usize) -> Option<(usize, usize)> {
    let mut j = idx.checked_sub(1)?;
    for (k, &(p, n)) in stacks.iter().enumerate() {
        if p != pol {
            continue;
        }
        if j < n {
            return Some((k, j));
        }
        j -= n;
    }
    None
}

fn build_target(d: &Design, (prows, mut nrows): Packing, input: Group, block: Option<&block::Block>, side: bool, stacks: &[(Polarity, usize)]) -> Layout {
    let fault = d.params.faults.layout;
    let mut gate_area = BTreeMap::new();
    let mut rows: Vec<Row> = Vec::new();
    // per cell row: its stacked set, the row in the set and the width of the set's row
    let mut tags: Vec<Option<(usize, usize, i64)>> = Vec::new();
    let tag = |pol: Polarity, idx: usize, r: &[Vec<Finger>]| stack_tag(stacks, pol, idx).map(|(k, j)| (k, j, mos::width(pol, &r[0])));
    for (idx, r) in prows.into_iter().enumerate() {
        if !r.is_empty() {
            tags.push(tag(Polarity::P, idx, &r));
            rows.push(build_row(Polarity::P, &r, false, &mut gate_area, d));
        }
    }
    let mut first = vec![input.fingers.clone()];
    first.append(&mut nrows[0]);
    nrows[0] = first;
    let ring_row = rows.len();
    for (idx, r) in nrows.into_iter().enumerate() {
        if !r.is_empty() {
            tags.push(tag(Polarity::N, idx, &r));
            rows.push(build_row(Polarity::N, &r, rows.len() == ring_row, &mut gate_area, d));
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
        rows.push(Row { pol: Polarity::N, geom: b.geom.clone(), tracks: b.tracks.clone(), bbox });
        tags.push(None);
    }
    // Stack rows top to bottom, all starting at x = 0: the Metal3 trunks run over the rows (the
    // rows use Metal1 and Metal2 only), so the cell has no channel of its own.
    // With a column block and `side`, the block stands to the right of a band of N rows (the
    // guard-ring row first, then the next rows that fit its height and width).
    let mut block_i = block.map(|_| rows.len() - 1);
    let mut band: Vec<usize> = Vec::new();
    if let (Some(bi), true) = (block_i, side && block.map_or(false, |b| b.column)) {
        let bnd = side_band(&rows, ring_row, bi, &tags);
        if !bnd.is_empty() {
            // order: rows above, the band, the block, the rest
            let mut order: Vec<usize> = (0..ring_row).collect();
            order.extend(bnd.iter().copied());
            order.push(bi);
            order.extend((ring_row..rows.len()).filter(|i| !bnd.contains(i) && *i != bi));
            let mut taken: Vec<Option<Row>> = rows.into_iter().map(Some).collect();
            rows = order.iter().map(|&i| taken[i].take().unwrap()).collect();
            tags = order.iter().map(|&i| tags[i]).collect();
            band = (ring_row..ring_row + bnd.len()).collect();
            block_i = Some(ring_row + bnd.len());
        }
    }
    let band_nets: Vec<String> = band.iter().flat_map(|&i| rows[i].tracks.iter().map(|t| t.net.clone())).collect();
    // A stacked set's rows (consecutive cell rows, its row j the first group of the j-th) at one
    // pitch, the fingers' Activ bottom (y = 0 in a row) j pitches under the first row's, the widest
    // row at the left edge and the others centred on it: each row and its reverse (the order's rows
    // j and n-1-j) then lie point symmetric about the stack's centre, and so does every member
    // (exactly when the widths differ by multiples of 10 nm, else within the 2.5 nm the grid rounds
    // the centring to).
    let mut pitch: BTreeMap<usize, i64> = BTreeMap::new();
    let mut widest: BTreeMap<usize, i64> = BTreeMap::new();
    for i in 0..rows.len() {
        if let Some((k, j, w)) = tags[i] {
            let e = widest.entry(k).or_insert(w);
            *e = (*e).max(w);
            if j > 0 {
                // the row above is the set's row j-1 (its extent below y = 0, this one's above it)
                let p = -rows[i - 1].bbox.y0 + rows[i].bbox.y1 + ROW_GAP;
                let e = pitch.entry(k).or_insert(p);
                *e = (*e).max(p);
            }
        }
    }
    let mut stack_y0: BTreeMap<usize, i64> = BTreeMap::new();
    let mut y = 0;
    let mut geom = Geom::default();
    let mut tracks = Vec::new();
    let mut pact: Option<Rect> = None;
    let (mut band_top, mut band_right, mut band_bottom) = (None::<i64>, i64::MIN, i64::MAX);
    let mut block_x0 = 0;
    let mut band_poly_right = i64::MIN;
    let mut block_start = 0;
    for i in 0..rows.len() {
        let r = &mut rows[i];
        let in_band = band.contains(&i);
        let side_block = !band.is_empty() && Some(i) == block_i;
        let (x0, y_top) = if side_block {
            // the trunk gap, and MC.1's window between the band's gates and the block's: the
            // block's fingers see no other poly beside them, as in the other rows
            let first_gate = r.geom.bbox(&[GATPOLY]).unwrap().x0 - r.geom.bbox(&[ACTIV, METAL1]).unwrap().x0;
            block_x0 = (snap_up(band_right + SIDE_M2_CLEAR) + SIDE_GAP_R).max(snap_up(band_poly_right + MC_WINDOW - first_gate));
            (block_x0, band_top.unwrap())
        } else if let Some((k, j, w)) = tags[i] {
            let x0 = snap_down((widest[&k] - w) / 2);
            match stack_y0.get(&k) {
                Some(y0) if j > 0 => (x0, y0 - j as i64 * pitch[&k] + r.bbox.y1),
                _ => {
                    stack_y0.insert(k, y - r.bbox.y1);
                    (x0, y)
                }
            }
        } else {
            (0, y)
        };
        let dx = x0 - r.geom.bbox(&[ACTIV, METAL1]).unwrap().x0;
        let dy = y_top - r.bbox.y1;
        r.geom.shift(dx, dy);
        for t in &mut r.tracks {
            t.shift(dx, dy);
        }
        if r.pol == Polarity::P {
            let a = r.geom.bbox(&[ACTIV]).unwrap();
            pact = Some(pact.map_or(a, |p| p.union(&a)));
        }
        let bottom = r.bbox.y0 + dy;
        if in_band {
            band_top.get_or_insert(y);
            band_poly_right = band_poly_right.max(r.geom.bbox(&[GATPOLY]).map_or(i64::MIN, |b| b.x1));
            band_right = band_right.max(r.geom.bbox(&[]).unwrap().x1);
            band_bottom = band_bottom.min(bottom);
            y = bottom - ROW_GAP;
        } else if side_block {
            band_bottom = band_bottom.min(bottom);
            y = band_bottom - ROW_GAP;
            block_start = tracks.len();
        } else {
            y = bottom - ROW_GAP;
        }
        geom.extend(std::mem::take(&mut r.geom));
        tracks.append(&mut r.tracks);
    }
    let mut fixed: BTreeMap<String, i64> = BTreeMap::new();
    if !band.is_empty() {
        // The block's tracks: the net it shares with the band (besides the bulk) on a trunk in
        // the gap between them; its bulk renamed, on a trunk of its own joined to the bulk by the
        // bulk tracks of the rows below the band; its other nets on trunks over its first gate.
        let nb = block.unwrap().tracks.len();
        let alias = format!("{SIDE_BULK}{BULK_ALIAS}");
        let xt = snap_up(band_right + SIDE_M2_CLEAR);
        for t in tracks[block_start..block_start + nb].iter_mut() {
            if t.net == SIDE_BULK {
                t.net = alias.clone();
            }
        }
        let mut k = 0;
        for t in tracks[block_start..block_start + nb].to_vec() {
            if fixed.contains_key(&t.net) {
                continue;
            }
            if band_nets.contains(&t.net) {
                fixed.insert(t.net.clone(), xt);
            } else {
                fixed.insert(t.net.clone(), block_x0 + SIDE_TRUNK_X + k * TRACK_PITCH);
                k += 1;
            }
        }
        let below: Vec<Track> = tracks.iter().filter(|t| t.net == SIDE_BULK && t.y < band_bottom).cloned().collect();
        for t in below {
            tracks.push(Track { net: alias.clone(), ..t });
        }
    }
    if let Some(p) = pact {
        // NW.c (0.31 around P+Activ) covers NW.e (0.24 around the ties).
        geom.add(NWELL, p.grow(NW_PACT_ENC));
    }
    // Trunks, pins.
    let trunks = draw_tracks(&mut geom, &tracks, &TRUNK_ORDER, &PINS, &fixed);
    let mut pins = BTreeMap::new();
    for p in PINS {
        if let Some(r) = trunks.get(p) {
            pins.insert(p.to_string(), *r);
        }
    }
    match fault {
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
    // Pins on the boundary, on Metal3 (vertical trunks, reached from the edge): the signal pins'
    // trunks run up to the top edge, the supplies' from the bottom to the top edge (stripes a
    // power grid can land on; with the planted node-A plate below the cell only up to the top).
    let mut pins = pins;
    for (net, r) in pins.iter_mut() {
        let power = net == "vdd" || net == "vss";
        let y0 = if power && fault != Some(LayoutFault::CapNodeA) { boundary.y0 } else { r.y0 };
        let ext = Rect::new(r.x0, y0, r.x1, boundary.y1);
        geom.rects.retain(|(l, x)| !(*l == METAL3_PIN && x == r));
        geom.add(METAL3, ext);
        geom.add(METAL3_PIN, ext);
        *r = ext;
    }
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn macro_check_refuses_an_elongated_cell_and_holds_the_area() {
        let d = crate::layout::golden_ab_design();
        let mut l = build(&d);
        assert!(l.aspect_ratio() <= MAX_ASPECT, "{}", l.aspect_ratio());
        assert!(check_macro(&d, &l, None).is_ok());
        assert!(check_macro(&d, &l, Some(l.area_um2() - 1.0)).unwrap_err().contains("above the area row's limit"));
        // planted: the same cell stretched to 5:1
        l.boundary = Rect::new(0, 0, 100_000, 20_000);
        let e = check_macro(&d, &l, None).unwrap_err();
        assert!(e.contains("aspect ratio 5.00 above 2:1") && e.contains("parameter `lengths_nm."), "{e}");
    }

    #[test]
    fn aspect_advice_is_measured_in_the_direction_it_names() {
        // the advised field and direction, redrawn as the advice says, gives the aspect it states, below the
        // cell's own; asked to beat an aspect no trial reaches, it advises nothing
        let d = crate::layout::golden_ab_design();
        let now = build(&d).aspect_ratio();
        let (field, factor, after) = aspect_advice(&d, now + 1.0).expect("some trial is below now + 1");
        assert!(factor == 0.8 || factor == 1.25, "{factor}");
        let mut t = d.clone();
        let (num, den) = if factor > 1.0 { (5, 4) } else { (4, 5) };
        for dev in t.devices.iter_mut().filter(|x| length_field(&x.name) == field) {
            dev.l_nm = snap_down(dev.l_nm * num / den).max(130);
            dev.wf_nm = snap_down(dev.wf_nm * num / den).clamp(150, 10_000);
        }
        assert!((build(&t).aspect_ratio() - after).abs() < 1e-9);
        assert!(after < now + 1.0);
        assert!(aspect_advice(&d, 1.0).is_none(), "no layout is below 1:1");
    }
}
