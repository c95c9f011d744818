//! Layouts of NL-CM variants that the family chooser's ladders reach (sizing/family.py: out_mirror up to
//! 6 um, tail 8 um): the tail block with the dummy MDT at tail fingers of 0.6 to 1.0 um, and the output
//! mirror (and at 6 um the sink cascodes) in common-centroid orders of five rows. Inputs: the variants
//! and their sizings (sizing/nlcm_hand.py) in tests/cases/layout_reach/, and the golden class-AB design
//! (tests/cases/golden/).
//!
//! Each layout is measured on its drawn shapes by a small extraction of this file: conductors (Activ
//! outside the gates, GatPoly, Metal1-3) joined where they touch and through Cont, Via1 and Via2; a gate
//! is GatPoly over Activ, with its poly and the Activ on its two sides. The Metal3 pin labels name six
//! conductors; every other conductor takes its net from the devices whose gates it reaches (device by
//! finger size, polarity and the nets already named), until every conductor of a gate is named.
//! The checks:
//! * connectivity: each net of the netlist is one conductor and each conductor one net (no two nets
//!   merged, none split), every gate is a finger of a device with exactly its nets and size, and every
//!   device has all its fingers; a conductor the naming cannot decide fails the check;
//! * centroid: every matched set (design::matched_sets: input pair, NL-CM load, cascodes, output mirror,
//!   sink cascodes, tail stacks) has every member's gate-area centroid within 5 nm of the first member's
//!   in x and y (the limit of MC.1a, docs/layout-matching.md).
//! Each check is shown to fail on a damaged copy of the golden layout (a Metal3 bar joining the ibias and
//! vss pins; a Via2 removed from the mts net; the output mirror's middle row moved 50 nm).
//! The kit's DRC and LVS and the rules GR.1 and MC.1 are not run here (flow/layout_check.py).

use nlcm::design::{matched_sets, Design, Polarity};
use nlcm::layout::{self, Geom, Layout, Rect};
use nlcm::params::Params;
use nlcm::sizing::Sizing;
use nlcm::tech::*;
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::PathBuf;

fn cases() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases")
}

/// The variant and its sizing, held to each other as `nlcm generate` holds them.
fn design(variant: &str, sizing: &str) -> Design {
    let p = Params::from_toml(&std::fs::read_to_string(cases().join(variant)).unwrap()).unwrap();
    let s = Sizing::from_toml(&std::fs::read_to_string(cases().join(sizing)).unwrap()).unwrap();
    s.check_for(&p).unwrap();
    Design::build(&p, &s).unwrap()
}

fn reach(name: &str) -> Design {
    design(&format!("layout_reach/{name}.toml"), &format!("layout_reach/{name}.sizing.toml"))
}

fn golden_ab() -> Design {
    design("golden/golden_ab.toml", "golden/golden_ab.sizing.toml")
}

// ------------------------------------------------------------------ extraction

const KIND_ACTIV: usize = 0;
const KIND_POLY: usize = 1;
const KIND_M1: usize = 2;
const KIND_M2: usize = 3;
const KIND_M3: usize = 4;
const BUCKET: i64 = 2_000;

fn overlap(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

/// Shapes of one layer that overlap or share an edge of positive length (one conductor).
fn touch(a: &Rect, b: &Rect) -> bool {
    let ox = a.x1.min(b.x1) - a.x0.max(b.x0);
    let oy = a.y1.min(b.y1) - a.y0.max(b.y0);
    ox >= 0 && oy >= 0 && (ox > 0 || oy > 0)
}

struct Uf(Vec<usize>);
impl Uf {
    fn find(&mut self, i: usize) -> usize {
        let mut r = i;
        while self.0[r] != r {
            r = self.0[r];
        }
        let mut j = i;
        while self.0[j] != r {
            let n = self.0[j];
            self.0[j] = r;
            j = n;
        }
        r
    }
    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.0[a.max(b)] = a.min(b);
        }
    }
}

/// Pieces of conductor by kind, with a grid of buckets for the neighbour queries.
struct Pieces {
    rects: Vec<(usize, Rect)>,
    grid: HashMap<(usize, i64, i64), Vec<usize>>,
}

impl Pieces {
    fn add(&mut self, kind: usize, r: Rect) -> usize {
        let i = self.rects.len();
        self.rects.push((kind, r));
        for bx in r.x0.div_euclid(BUCKET)..=r.x1.div_euclid(BUCKET) {
            for by in r.y0.div_euclid(BUCKET)..=r.y1.div_euclid(BUCKET) {
                self.grid.entry((kind, bx, by)).or_default().push(i);
            }
        }
        i
    }
    /// Pieces of `kind` for which `f(piece, r)` holds (r grown by one unit: touching ones are found).
    fn near(&self, kind: usize, r: &Rect, f: fn(&Rect, &Rect) -> bool) -> Vec<usize> {
        let mut out = BTreeSet::new();
        for bx in (r.x0 - 1).div_euclid(BUCKET)..=(r.x1 + 1).div_euclid(BUCKET) {
            for by in (r.y0 - 1).div_euclid(BUCKET)..=(r.y1 + 1).div_euclid(BUCKET) {
                for &i in self.grid.get(&(kind, bx, by)).map_or(&[][..], |v| &v[..]) {
                    if f(&self.rects[i].1, r) {
                        out.insert(i);
                    }
                }
            }
        }
        out.into_iter().collect()
    }
}

struct Gate {
    chan: Rect,
    pol: Polarity,
    /// Conductors (roots): poly, Activ left, Activ right.
    poly: usize,
    left: usize,
    right: usize,
}

struct Extracted {
    gates: Vec<Gate>,
    /// Conductors named by a Metal3 pin label: (root, label).
    pins: Vec<(usize, String)>,
    /// A point of each conductor (for the messages).
    at: BTreeMap<usize, (i64, i64)>,
    /// Every Metal2 rectangle with its conductor.
    m2: Vec<(Rect, usize)>,
    problems: Vec<String>,
}

fn extract(g: &Geom) -> Extracted {
    let of = |l: Layer| -> Vec<Rect> { g.rects.iter().filter(|(x, _)| *x == l).map(|(_, r)| *r).collect() };
    let (activ, poly, psd) = (of(ACTIV), of(GATPOLY), of(PSD));
    let mut p = Pieces { rects: Vec::new(), grid: HashMap::new() };
    let mut problems = Vec::new();
    // Activ outside the gates, as cells between the poly edges; the channels
    let mut chans: BTreeSet<Rect> = BTreeSet::new();
    for a in &activ {
        let over: Vec<&Rect> = poly.iter().filter(|q| overlap(q, a)).collect();
        let mut xs: Vec<i64> = vec![a.x0, a.x1];
        let mut ys: Vec<i64> = vec![a.y0, a.y1];
        for q in &over {
            xs.extend([q.x0, q.x1].iter().filter(|&&x| x > a.x0 && x < a.x1));
            ys.extend([q.y0, q.y1].iter().filter(|&&y| y > a.y0 && y < a.y1));
            chans.insert(Rect::new(q.x0.max(a.x0), q.y0.max(a.y0), q.x1.min(a.x1), q.y1.min(a.y1)));
        }
        xs.sort();
        xs.dedup();
        ys.sort();
        ys.dedup();
        for i in 0..xs.len() - 1 {
            for j in 0..ys.len() - 1 {
                let c = Rect::new(xs[i], ys[j], xs[i + 1], ys[j + 1]);
                if !over.iter().any(|q| overlap(q, &c)) {
                    p.add(KIND_ACTIV, c);
                }
            }
        }
    }
    for q in &poly {
        p.add(KIND_POLY, *q);
    }
    for (kind, l) in [(KIND_M1, METAL1), (KIND_M2, METAL2), (KIND_M3, METAL3)] {
        for r in of(l) {
            p.add(kind, r);
        }
    }
    let mut uf = Uf((0..p.rects.len()).collect());
    for i in 0..p.rects.len() {
        let (k, r) = p.rects[i];
        for j in p.near(k, &r, touch) {
            uf.join(i, j);
        }
    }
    for (cut, lo, hi) in [(CONT, &[KIND_ACTIV, KIND_POLY][..], KIND_M1), (VIA1, &[KIND_M1][..], KIND_M2), (VIA2, &[KIND_M2][..], KIND_M3)] {
        for v in of(cut) {
            let below: Vec<usize> = lo.iter().flat_map(|&k| p.near(k, &v, overlap)).collect();
            let above = p.near(hi, &v, overlap);
            for &b in below.iter().chain(&above) {
                uf.join(b, below.first().or(above.first()).copied().unwrap());
            }
        }
    }
    let mut at = BTreeMap::new();
    for i in 0..p.rects.len() {
        let r = uf.find(i);
        at.entry(r).or_insert((p.rects[i].1.x0, p.rects[i].1.y0));
    }
    let mut gates = Vec::new();
    for c in &chans {
        let side = |uf: &mut Uf, x: i64| -> Option<usize> {
            let probe = Rect::new(x - 1, c.y0, x + 1, c.y1);
            let roots: BTreeSet<usize> = p
                .near(KIND_ACTIV, &probe, overlap)
                .into_iter()
                .filter(|&i| {
                    let r = p.rects[i].1;
                    (r.x1 == c.x0 || r.x0 == c.x1) && r.y0 < c.y1 && c.y0 < r.y1
                })
                .map(|i| uf.find(i))
                .collect();
            (roots.len() == 1).then(|| *roots.iter().next().unwrap())
        };
        let polys: BTreeSet<usize> = p.near(KIND_POLY, c, overlap).into_iter().map(|i| uf.find(i)).collect();
        let (l, r) = (side(&mut uf, c.x0), side(&mut uf, c.x1));
        match (polys.len(), l, r) {
            (1, Some(left), Some(right)) => gates.push(Gate {
                chan: *c,
                pol: if psd.iter().any(|s| s.x0 <= c.x0 && c.x1 <= s.x1 && s.y0 <= c.y0 && c.y1 <= s.y1) { Polarity::P } else { Polarity::N },
                poly: *polys.iter().next().unwrap(),
                left,
                right,
            }),
            _ => problems.push(format!("gate at ({}, {}) nm: not one poly and one Activ conductor on each side", c.x0, c.y0)),
        }
    }
    let mut pins = Vec::new();
    for lb in g.labels.iter().filter(|l| l.layer == METAL3_TEXT) {
        let pt = Rect::new(lb.x, lb.y, lb.x, lb.y);
        let hit: BTreeSet<usize> = p
            .near(KIND_M3, &pt, |a, b| a.x0 <= b.x0 && b.x1 <= a.x1 && a.y0 <= b.y0 && b.y1 <= a.y1)
            .into_iter()
            .map(|i| uf.find(i))
            .collect();
        match hit.len() {
            1 => pins.push((*hit.iter().next().unwrap(), lb.text.clone())),
            n => problems.push(format!("pin label {} at ({}, {}) nm on {n} Metal3 conductors", lb.text, lb.x, lb.y)),
        }
    }
    let m2 = (0..p.rects.len()).filter(|&i| p.rects[i].0 == KIND_M2).map(|i| (p.rects[i].1, uf.find(i))).collect();
    Extracted { gates, pins, at, m2, problems }
}

// ------------------------------------------------------------------ naming and the two checks

/// The nets of the conductors and the device of each gate, or the problems (connectivity check).
struct Named {
    net: BTreeMap<usize, String>,
    /// Per gate: the devices it can be a finger of (same nets, size and polarity).
    dev_of: Vec<Vec<usize>>,
    problems: Vec<String>,
}

fn name_nets(d: &Design, x: &Extracted) -> Named {
    let mut problems = x.problems.clone();
    let mut net: BTreeMap<usize, String> = BTreeMap::new();
    let mut comp: BTreeMap<String, usize> = BTreeMap::new();
    let where_ = |c: usize| x.at.get(&c).map_or("?".to_string(), |p| format!("({}, {}) nm", p.0, p.1));
    // name conductor c as n; a conductor already named otherwise is two nets merged, a net already on
    // another conductor is one net split
    let name = |c: usize, n: &str, net: &mut BTreeMap<usize, String>, comp: &mut BTreeMap<String, usize>, problems: &mut Vec<String>| {
        match (net.get(&c), comp.get(n)) {
            (Some(m), _) if m != n => problems.push(format!("nets {m} and {n} merged: one conductor at {}", where_(c))),
            (_, Some(&o)) if o != c => problems.push(format!("net {n} split: conductors at {} and {}", where_(o), where_(c))),
            _ => {
                net.insert(c, n.to_string());
                comp.insert(n.to_string(), c);
            }
        }
    };
    for (c, n) in &x.pins {
        name(*c, n, &mut net, &mut comp, &mut problems);
    }
    let devs = &d.devices;
    // assignments (poly, left, right) of device k to gate g allowed by the names so far
    let options = |g: &Gate, k: usize, net: &BTreeMap<usize, String>, comp: &BTreeMap<String, usize>| -> Vec<[String; 3]> {
        let dv = &devs[k];
        if dv.wf_nm != g.chan.h() || dv.l_nm != g.chan.w() || dv.pol != g.pol {
            return vec![];
        }
        let fits = |c: usize, n: &str| net.get(&c).map_or(true, |m| m == n) && comp.get(n).map_or(true, |&o| o == c);
        let mut out = Vec::new();
        for (a, b) in [(&dv.s, &dv.d), (&dv.d, &dv.s)] {
            // one conductor on both sides: a device whose two diffusions are one net, and back
            let same_ok = (g.left == g.right) == (a == b);
            if fits(g.poly, &dv.g) && fits(g.left, a) && fits(g.right, b) && same_ok && (g.poly != g.left || dv.g == *a) && (g.poly != g.right || dv.g == *b) {
                out.push([dv.g.clone(), a.clone(), b.clone()]);
            }
        }
        out
    };
    for _round in 0..10_000 {
        let mut progress = false;
        for g in &x.gates {
            let opts: Vec<[String; 3]> = (0..devs.len()).flat_map(|k| options(g, k, &net, &comp)).collect();
            if opts.is_empty() {
                continue; // reported below
            }
            for (slot, c) in [g.poly, g.left, g.right].into_iter().enumerate() {
                if !net.contains_key(&c) && opts.iter().all(|o| o[slot] == opts[0][slot]) {
                    name(c, &opts[0][slot].clone(), &mut net, &mut comp, &mut problems);
                    progress = true;
                }
            }
        }
        if !progress {
            break;
        }
    }
    let mut dev_of = Vec::new();
    let mut fingers = vec![0i64; devs.len()];
    for g in &x.gates {
        let cs = [g.poly, g.left, g.right];
        if let Some(c) = cs.iter().find(|c| !net.contains_key(c)) {
            problems.push(format!("conductor at {} of the gate at ({}, {}) nm: its net cannot be decided", where_(*c), g.chan.x0, g.chan.y0));
            dev_of.push(vec![]);
            continue;
        }
        let (pn, ln, rn) = (&net[&g.poly], &net[&g.left], &net[&g.right]);
        let ks: Vec<usize> = (0..devs.len())
            .filter(|&k| {
                let dv = &devs[k];
                dv.wf_nm == g.chan.h() && dv.l_nm == g.chan.w() && dv.pol == g.pol && &dv.g == pn && ((&dv.s == ln && &dv.d == rn) || (&dv.d == ln && &dv.s == rn))
            })
            .collect();
        if ks.is_empty() {
            problems.push(format!("gate at ({}, {}) nm ({} x {} nm, gate {pn}, diffusions {ln}/{rn}) is a finger of no device", g.chan.x0, g.chan.y0, g.chan.h(), g.chan.w()));
        }
        // fingers of devices alike (same nets and size) counted together, on the first
        if let Some(&k) = ks.first() {
            fingers[k] += 1;
        }
        dev_of.push(ks);
    }
    // every device has its fingers (devices alike: their sum)
    let mut want = vec![0i64; devs.len()];
    for dv in devs {
        let first = (0..devs.len())
            .find(|&j| {
                let o = &devs[j];
                o.wf_nm == dv.wf_nm && o.l_nm == dv.l_nm && o.pol == dv.pol && o.g == dv.g && ((o.s == dv.s && o.d == dv.d) || (o.s == dv.d && o.d == dv.s))
            })
            .unwrap();
        want[first] += dv.ng * dv.m;
    }
    for k in 0..devs.len() {
        if fingers[k] != want[k] {
            problems.push(format!("device {}: {} fingers drawn, {} in the netlist", devs[k].name, fingers[k], want[k]));
        }
    }
    for dv in devs {
        for n in [&dv.g, &dv.s, &dv.d] {
            if !comp.contains_key(n.as_str()) {
                problems.push(format!("net {n} of {} is on no conductor", dv.name));
            }
        }
    }
    problems.sort();
    problems.dedup();
    Named { net, dev_of, problems }
}

/// MC.1a's limit (nm): a true common centroid of fingers on the 5 nm grid is exact.
const CENTROID_LIMIT_NM: i128 = 5;

/// Every matched set: each member's gate-area centroid within the limit of the first member's.
fn centroid_problems(d: &Design, x: &Extracted, nm: &Named) -> Vec<String> {
    let mut out = Vec::new();
    for set in matched_sets(&d.devices) {
        // per member: sum of area, of 2 x centre x area in x and y
        let mut sums: Vec<(i128, i128, i128)> = Vec::new();
        for m in &set.members {
            let ks: Vec<usize> = m.iter().map(|n| d.devices.iter().position(|v| &v.name == n).unwrap()).collect();
            let mut s = (0i128, 0i128, 0i128);
            for (g, cand) in x.gates.iter().zip(&nm.dev_of) {
                if cand.iter().any(|k| ks.contains(k)) {
                    if cand.iter().any(|k| !ks.contains(k)) {
                        out.push(format!("set {}: the gate at ({}, {}) nm fits a member and another device", set.name, g.chan.x0, g.chan.y0));
                    }
                    let a = g.chan.area() as i128;
                    s.0 += a;
                    s.1 += (g.chan.x0 + g.chan.x1) as i128 * a;
                    s.2 += (g.chan.y0 + g.chan.y1) as i128 * a;
                }
            }
            if s.0 == 0 {
                out.push(format!("set {}: member {m:?} has no gate", set.name));
            }
            sums.push(s);
        }
        if sums.iter().any(|s| s.0 == 0) {
            continue;
        }
        let f = sums[0];
        for (m, s) in set.members.iter().zip(&sums).skip(1) {
            // |c_m - c_0| <= limit, with c = sum / (2 area)
            for (a, b, axis) in [(s.1, f.1, "x"), (s.2, f.2, "y")] {
                let diff = (a * f.0 - b * s.0).abs();
                if diff > CENTROID_LIMIT_NM * 2 * s.0 * f.0 {
                    let nm_off = diff as f64 / (2.0 * s.0 as f64 * f.0 as f64);
                    out.push(format!("set {}: member {m:?} off {:?} by {nm_off:.1} nm in {axis}", set.name, set.members[0]));
                }
            }
        }
    }
    out
}

/// (connectivity problems, centroid problems) of a layout of `d`.
fn check(d: &Design, g: &Geom) -> (Vec<String>, Vec<String>) {
    let x = extract(g);
    let nm = name_nets(d, &x);
    let c = centroid_problems(d, &x, &nm);
    (nm.problems, c)
}

fn assert_clean(d: &Design) -> Layout {
    let l = layout::build(d);
    let (conn, cent) = check(d, &l.geom);
    assert!(conn.is_empty(), "{}: connectivity: {conn:#?}", d.params.name);
    assert!(cent.is_empty(), "{}: centroid: {cent:#?}", d.params.name);
    l
}

// ------------------------------------------------------------------ the cases

#[test]
fn tail_block_with_mdt_keeps_ibias_off_vss() {
    // tail fingers 0.6, 0.7 and 1.0 um with the dummy MDT (output mirror in one row)
    for n in ["reach_w06_om20", "reach_w07_om20", "reach_w10_om25"] {
        let d = reach(n);
        assert!(d.device("MDT").is_some(), "{n}: the case has the dummy MDT");
        assert_clean(&d);
    }
}

#[test]
fn output_mirror_in_five_rows_is_a_common_centroid() {
    // out_mirror 3, 3.5, 4 (golden_ab) and 6 um: the output mirror's order takes five rows (at 6 um the
    // sink cascodes' too); reach_w06_om40 has tail fingers whose block was drawn right before (0.6 um)
    for d in [reach("reach_w10_om30"), reach("reach_w10_om35"), reach("reach_w06_om40"), reach("reach_w07_om40"), golden_ab(), reach("reach_w10_om60")] {
        let rows = nlcm::layout::array::set_plan(
            &matched_sets(&d.devices).into_iter().find(|s| s.name == "out_mirror").unwrap(),
            &d.devices,
            nlcm::layout::cell::MATCHED_ROW_W,
        )
        .unwrap()
        .len();
        assert!(rows >= nlcm::layout::cell::STACK_ROWS, "{}: out_mirror in {rows} rows", d.params.name);
        assert_clean(&d);
    }
}

// ------------------------------------------------------------------ the checks fail on damaged copies

#[test]
fn connectivity_check_finds_a_planted_short() {
    // deliberate test damage on a copy: a Metal3 bar joins the ibias and vss pins at the cell's top edge
    // (their trunks are neighbours, TRUNK_ORDER), the short the tail block made at tail fingers >= 0.7 um
    let d = golden_ab();
    let l = assert_clean(&d);
    let mut g = l.geom.clone();
    let (a, b) = (l.pins["ibias"], l.pins["vss"]);
    g.add(METAL3, Rect::new(a.x0.min(b.x0), a.y1 - TRACK_W, a.x1.max(b.x1), a.y1));
    let (conn, _) = check(&d, &g);
    assert!(conn.iter().any(|p| p.contains("merged") && p.contains("ibias") && p.contains("vss")), "{conn:#?}");
}

#[test]
fn connectivity_check_finds_a_planted_open() {
    // deliberate test damage on a copy: one Via2 of the net mts (the tail stacks' internal node, on a
    // trunk joining its tracks between the block's rows) removed
    let d = golden_ab();
    let l = assert_clean(&d);
    let x = extract(&l.geom);
    let nm = name_nets(&d, &x);
    let mts = *nm.net.iter().find(|(_, n)| n.as_str() == "mts").unwrap().0;
    let via = l
        .geom
        .rects
        .iter()
        .filter(|(ly, _)| *ly == VIA2)
        .map(|(_, r)| *r)
        .find(|v| x.m2.iter().any(|(r, c)| *c == mts && overlap(r, v)))
        .expect("a Via2 on the mts net");
    let mut g = l.geom.clone();
    g.rects.retain(|(ly, r)| !(*ly == VIA2 && *r == via));
    let (conn, _) = check(&d, &g);
    assert!(conn.iter().any(|p| p.contains("net mts split") || (p.contains("cannot be decided"))), "{conn:#?}");
}

#[test]
fn centroid_check_finds_a_planted_offset() {
    // deliberate test damage on a copy: every shape of the output mirror's middle row (its M7 row: M7
    // is the centre of the five-row order) moved 50 nm to the right; the Via2s on the trunks still
    // overlap them, so the conductors stay as they were
    let d = golden_ab();
    let l = assert_clean(&d);
    let x = extract(&l.geom);
    let nm = name_nets(&d, &x);
    let m7 = d.devices.iter().position(|v| v.name == "M7").unwrap();
    let band = x
        .gates
        .iter()
        .zip(&nm.dev_of)
        .filter(|(_, k)| k.contains(&m7))
        .map(|(g, _)| g.chan)
        .reduce(|a, b| a.union(&b))
        .unwrap();
    let (y0, y1) = (band.y0 - 1_000, band.y1 + 1_000);
    let mut g = l.geom.clone();
    for (_, r) in g.rects.iter_mut() {
        if r.y0 >= y0 && r.y1 <= y1 {
            *r = r.shift(50, 0);
        }
    }
    let (conn, cent) = check(&d, &g);
    assert!(conn.is_empty(), "the move keeps the conductors: {conn:#?}");
    assert!(cent.iter().any(|p| p.contains("set out_mirror") && p.contains("in x")), "{cent:#?}");
}
