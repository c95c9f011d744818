//! Finger orderings of the matched groups.
//!
//! * input pair: 1-D common centroid `D.. A.. B.. A.. D..` (A split in halves around B, dummies
//!   split over both ends); with the usual even finger counts all inner strips are the shared tail;
//! * mirrors (M3/M5, M4/M6, M7/M8, MT/MB): units of two fingers (one if a count is odd) of the
//!   smaller device spread evenly and symmetrically among the units of the larger one;
//! * series-stacked mirrors (MT over MTS, MB over MBS): the upper devices ordered as a mirror, each
//!   upper finger followed by a finger of its lower partner, the pairs alternately mirrored so that
//!   one row of fingers shares every diffusion it can: `tail MT mts MTS vss MTS mts MT tail ...`
//!   (the internal node between the two gates of each pair).

use super::mos::Finger;
use crate::design::{Design, Device, MatchedSet, SetKind};

/// All fingers (ng x m) of one device, unflipped.
pub fn fingers_of(d: &Design, name: &str, count: Option<i64>) -> Vec<Finger> {
    let (i, dev) = find(d, name).expect("device exists");
    let n = count.unwrap_or(dev.ng * dev.m);
    (0..n).map(|_| finger(i, dev)).collect()
}

pub fn find<'a>(d: &'a Design, name: &str) -> Option<(usize, &'a Device)> {
    d.devices.iter().enumerate().find(|(_, x)| x.name == name)
}

fn finger(i: usize, dev: &Device) -> Finger {
    Finger { dev: i, gate: dev.g.clone(), s: dev.s.clone(), d: dev.d.clone(), wf: dev.wf_nm, l: dev.l_nm }
}

/// 1-D common-centroid order of the input pair A/B with optional dummies D at both ends.
pub fn common_centroid(d: &Design, a: &str, b: &str, dummy: Option<&str>) -> Vec<Finger> {
    let fa = fingers_of(d, a, None);
    let fb = fingers_of(d, b, None);
    let fd = dummy.map(|n| fingers_of(d, n, None)).unwrap_or_default();
    let (ha, hd) = (fa.len() / 2, fd.len() / 2);
    let mut out = Vec::new();
    out.extend_from_slice(&fd[..hd]);
    out.extend_from_slice(&fa[..ha]);
    out.extend(fb);
    out.extend_from_slice(&fa[ha..]);
    out.extend_from_slice(&fd[hd..]);
    out
}

/// Positions (0-based, among n_big + n_small slots) of the smaller set, spread symmetrically.
pub fn spread(n_big: usize, n_small: usize) -> Vec<usize> {
    let total = n_big + n_small;
    (0..n_small)
        .map(|k| (((k as f64 + 0.5) * total as f64 / n_small as f64) - 0.5).round() as usize)
        .collect()
}

/// Interdigitated order of two devices sharing gate and source.
pub fn interdigitate(d: &Design, a: &str, b: &str) -> Vec<Finger> {
    let fa = fingers_of(d, a, None);
    let fb = fingers_of(d, b, None);
    let u = if fa.len() % 2 == 0 && fb.len() % 2 == 0 { 2 } else { 1 };
    let (big, small) = if fa.len() >= fb.len() { (&fa, &fb) } else { (&fb, &fa) };
    let (nb, ns) = (big.len() / u, small.len() / u);
    let pos = spread(nb, ns);
    let (mut ib, mut is) = (0, 0);
    let mut out = Vec::new();
    for slot in 0..nb + ns {
        if pos.contains(&slot) {
            out.extend_from_slice(&small[is * u..is * u + u]);
            is += 1;
        } else {
            out.extend_from_slice(&big[ib * u..ib * u + u]);
            ib += 1;
        }
    }
    out
}

/// Interdigitated order of two series stacks (`a` over `a_lo`, `b` over `b_lo`; `a`/`b` share gate,
/// `a_lo`/`b_lo` share gate and source): the order of [`interdigitate`] on the upper devices (units
/// of one finger, so the smaller stack stays at the centroid), each upper finger paired with a finger
/// of its lower partner, and every second pair reversed so that neighbouring pairs share the
/// lower devices' source or the upper devices' drain.
pub fn interdigitate_stacks(d: &Design, (a, a_lo): (&str, &str), (b, b_lo): (&str, &str)) -> Vec<Finger> {
    let fa = fingers_of(d, a, None);
    let fb = fingers_of(d, b, None);
    let (mut la, mut lb) = (fingers_of(d, a_lo, None), fingers_of(d, b_lo, None));
    assert_eq!((fa.len(), fb.len()), (la.len(), lb.len()), "a stack's devices have equal finger counts");
    let (big, small) = if fa.len() >= fb.len() { ((&fa, &mut la), (&fb, &mut lb)) } else { ((&fb, &mut lb), (&fa, &mut la)) };
    let pos = spread(big.0.len(), small.0.len());
    let (mut ib, mut is) = (0, 0);
    let mut out = Vec::new();
    for slot in 0..big.0.len() + small.0.len() {
        let (up, lo) = if pos.contains(&slot) {
            is += 1;
            (small.0[is - 1].clone(), small.1[is - 1].clone())
        } else {
            ib += 1;
            (big.0[ib - 1].clone(), big.1[ib - 1].clone())
        };
        if slot % 2 == 0 {
            out.extend([lo, up]);
        } else {
            out.extend([up, lo]);
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::spread;
    #[test]
    fn spread_is_symmetric() {
        assert_eq!(spread(2, 1), vec![1]);
        assert_eq!(spread(1, 1), vec![1]);
        assert_eq!(spread(4, 2), vec![1, 4]);
        assert_eq!(spread(2, 2), vec![1, 3]);
    }

    /// Every member's centroid at the array centre, in x (finger slots) and y (rows), exactly.
    fn assert_common_centroid(counts: &[usize], unit: usize, rows: usize) {
        let p = super::centroid_units(counts, unit, rows).unwrap_or_else(|| panic!("{counts:?} in {rows} rows"));
        assert_eq!(p.len(), rows);
        let w = p[0].iter().map(|u| u.fingers).sum::<usize>();
        assert!(p.iter().all(|r| r.iter().map(|u| u.fingers).sum::<usize>() == w), "rows of equal length");
        for m in 0..counts.len() {
            let (mut n, mut sx, mut sy) = (0usize, 0usize, 0usize);
            for (r, row) in p.iter().enumerate() {
                let mut x = 0;
                for u in row {
                    for _ in 0..u.fingers {
                        if u.member == m {
                            n += 1;
                            sx += 2 * x + 1;
                            sy += 2 * r + 1;
                        }
                        x += 1;
                    }
                }
            }
            assert_eq!(n, counts[m] * unit, "{counts:?}");
            // 2 * centroid == width (x) and rows (y)
            assert_eq!(sx, n * w, "member {m} of {counts:?} in {rows} rows: x");
            assert_eq!(sy, n * rows, "member {m} of {counts:?} in {rows} rows: y");
        }
    }

    #[test]
    fn centroid_units_are_common_centroid_for_any_ratio() {
        // NL-CM K = 1, 2, 3, 1.5 (M3 M4 M5 M6 in two-finger units), ratioed M5 != M6
        assert_common_centroid(&[2, 2, 2, 2], 2, 1);
        assert_common_centroid(&[2, 2, 4, 4], 2, 1);
        assert_common_centroid(&[2, 2, 4, 4], 2, 2);
        assert_common_centroid(&[2, 2, 6, 6], 2, 2);
        assert_common_centroid(&[4, 4, 6, 6], 2, 4);
        assert_common_centroid(&[2, 2, 4, 1], 2, 1);
        // output mirror 1:1 and 1:N in two-finger units (one odd member split to the ends)
        assert_common_centroid(&[1, 1], 2, 1);
        assert_common_centroid(&[1, 3], 2, 1);
        assert_common_centroid(&[1, 4], 2, 1);
        // cascode pair, 2-D
        assert_common_centroid(&[4, 4], 2, 2);
        // impossible orders are refused, not drawn off-centre
        assert!(super::centroid_units(&[1, 1, 1], 2, 1).is_none());
        assert!(super::centroid_units(&[1, 1], 2, 2).is_none());
    }

    #[test]
    fn stacks_share_diffusion_with_mb_in_the_middle() {
        use super::{interdigitate_stacks, super::mos};
        let d = crate::layout::golden_ab_design();
        let f = interdigitate_stacks(&d, ("MB", "MBS"), ("MT", "MTS"));
        let names: Vec<&str> = f.iter().map(|x| d.devices[x.dev].name.as_str()).collect();
        assert_eq!(names.len(), 18);
        // pairs (lower, upper) / (upper, lower) alternating, MB's pair the middle one
        assert_eq!(&names[8..10], ["MBS", "MB"]);
        assert_eq!(names.iter().filter(|n| **n == "MT").count(), 8);
        assert_eq!(names.iter().filter(|n| **n == "MTS").count(), 8);
        // one row of fingers: every internal node between its pair's gates; one island break only
        // (ibias of MB next to tail of MT)
        let a = mos::draw(crate::design::Polarity::N, &f);
        let nets: Vec<&str> = a.strips.iter().map(|s| s.net.as_str()).collect();
        assert_eq!(nets.len(), 18 + 1 + 1, "{nets:?}");
        assert_eq!(nets.iter().filter(|n| **n == "mts").count(), 8);
        assert_eq!(nets.iter().filter(|n| **n == "mbs").count(), 1);
    }
}

// ------------------------------------------------------------------ matched sets (generic)

/// `Unit::member` of a dummy finger inside a row.
pub const DUMMY: usize = usize::MAX;

/// One unit of a common-centroid arrangement: `fingers` fingers of member `member`.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Unit {
    pub member: usize,
    pub fingers: usize,
}

/// Common-centroid order of units: `counts[k]` units of member k in `rows` rows of equal length.
///
/// A palindrome S of all units (each member's units split in halves spread evenly over the left
/// half by largest deficit, the one member with an odd count at the centre) is folded row-major
/// into the rows: row `rows-1-r` is then row `r` reversed, so every member's units are point
/// symmetric about the array centre and all centroids coincide, in 1-D (one row) and 2-D. With
/// one row, two members with odd counts are allowed: one unit of the first is split into two
/// single fingers at the two ends (`fingers = unit / 2`). Returns None if no such order exists
/// (more odd counts, or a length the rows do not divide).
pub fn centroid_units(counts: &[usize], unit: usize, rows: usize) -> Option<Vec<Vec<Unit>>> {
    let mut c = counts.to_vec();
    let odd: Vec<usize> = (0..c.len()).filter(|&k| c[k] % 2 == 1).collect();
    let mut split = None;
    if odd.len() > 2 || (odd.len() == 2 && (rows != 1 || unit % 2 == 1)) {
        return None;
    }
    if odd.len() == 2 {
        split = Some(odd[0]);
        c[odd[0]] -= 1;
    }
    let centre = (0..c.len()).find(|&k| c[k] % 2 == 1);
    let half: Vec<usize> = c.iter().map(|n| n / 2).collect();
    let h: usize = half.iter().sum();
    let total: usize = c.iter().sum();
    if rows == 0 || total % rows != 0 || total == 0 {
        return None;
    }
    let mut placed = vec![0usize; c.len()];
    let mut left = Vec::with_capacity(h);
    for t in 0..h {
        // largest deficit half_k (t+1)/h - placed_k, first member on ties (exact in integers)
        let k = (0..c.len())
            .filter(|&k| placed[k] < half[k])
            .max_by(|&a, &b| {
                let da = half[a] as i64 * (t as i64 + 1) - placed[a] as i64 * h as i64;
                let db = half[b] as i64 * (t as i64 + 1) - placed[b] as i64 * h as i64;
                da.cmp(&db).then(b.cmp(&a))
            })
            .unwrap();
        placed[k] += 1;
        left.push(k);
    }
    let mut s: Vec<Unit> = left.iter().map(|&m| Unit { member: m, fingers: unit }).collect();
    if let Some(m) = centre {
        s.push(Unit { member: m, fingers: unit });
    }
    s.extend(left.iter().rev().map(|&m| Unit { member: m, fingers: unit }));
    let w = total / rows;
    let mut out: Vec<Vec<Unit>> = s.chunks(w).map(|r| r.to_vec()).collect();
    if let Some(m) = split {
        let half_unit = Unit { member: m, fingers: unit / 2 };
        out[0].insert(0, half_unit);
        out[0].push(half_unit);
    }
    Some(out)
}

/// Units of the members of a SharedSource/Islands set: two-finger units when every member has an
/// even finger count, else single fingers.
fn set_counts(set: &MatchedSet, devices: &[Device]) -> (Vec<usize>, usize) {
    let ng: Vec<usize> = set
        .members
        .iter()
        .map(|m| devices.iter().find(|d| d.name == m[0]).map_or(0, |d| (d.ng * d.m) as usize))
        .collect();
    let unit = if ng.iter().all(|n| n % 2 == 0) { 2 } else { 1 };
    (ng.iter().map(|n| n / unit).collect(), unit)
}

/// The rows of a set's arrangement: the fewest rows whose widest row (with its two end dummies)
/// fits in `max_w`, else the widest legal split; None if no common-centroid order exists.
pub fn set_plan(set: &MatchedSet, devices: &[Device], max_w: i64) -> Option<Vec<Vec<Unit>>> {
    let (counts, unit) = set_counts(set, devices);
    let f0 = devices.iter().find(|d| d.name == set.members[0][0])?;
    let pol = f0.pol;
    let probe = |n_fingers: usize| -> i64 {
        // width of one row of n fingers (+ 2 dummies) of the set's finger, drawn like the real row
        let f = Finger { dev: 0, gate: "g".into(), s: "s".into(), d: "d".into(), wf: f0.wf_nm, l: f0.l_nm };
        let mut v = Vec::new();
        let island = set.kind == SetKind::Islands;
        for k in 0..n_fingers + 2 {
            let mut g = f.clone();
            if island {
                g.s = format!("s{}", k / unit);
                g.d = format!("d{}", k / unit);
            }
            v.push(g);
        }
        super::mos::width(pol, &v)
    };
    let mut last = None;
    for rows in 1..=8 {
        if let Some(mut p) = centroid_units(&counts, unit, rows) {
            if set.kind == SetKind::Islands {
                // two units of one member side by side would share their drain (one island, other
                // neighbours): a dummy finger between them (the order stays point symmetric)
                for r in p.iter_mut() {
                    let mut v: Vec<Unit> = Vec::new();
                    for u in r.iter() {
                        if v.last().map_or(false, |l: &Unit| l.member == u.member) {
                            v.push(Unit { member: DUMMY, fingers: 1 });
                        }
                        v.push(*u);
                    }
                    *r = v;
                }
            }
            let widest = p.iter().map(|r| r.iter().map(|u| u.fingers).sum::<usize>()).max().unwrap_or(0);
            // (a dummy inside the row counts as one finger of the row; the probe draws islands of
            // `unit` fingers, a slight overestimate)
            if probe(widest) <= max_w {
                return Some(p);
            }
            last = Some(p);
        }
    }
    last
}

/// The dummy device of a set: one finger at each end of each row, the set's finger. SharedSource:
/// its diffusion on the net of the end strip it abuts (the common source, or the drain of the
/// member whose unit was split to the ends), gate at vss. Islands (or no common-centroid order):
/// an island of its own, diffusions on the other supply, gate on its bulk's supply.
pub fn dummy_device(set: &MatchedSet, devices: &[Device], name: &str) -> Device {
    let f0 = devices.iter().find(|d| d.name == set.members[0][0]).expect("member");
    // the supply of the set's bulk, and the gate at vss: an NMOS dummy is off; a PMOS dummy has its
    // channel on between diffusions at one potential (no current), a vdd-vss decoupling gate; a
    // gate at vdd would short all its terminals to vdd, and the kit LVS purges such devices
    let rail = match f0.pol {
        crate::design::Polarity::P => "vdd",
        crate::design::Polarity::N => "vss",
    };
    let mut gate = "vss".to_string();
    let plan = set_plan(set, devices, super::cell::MATCHED_ROW_W);
    let rows = plan.as_ref().map_or(1, |p| p.len()) as i64;
    let inner = plan.as_ref().map_or(0, |p| p.iter().flatten().filter(|u| u.member == DUMMY).count()) as i64;
    let end = match (&set.kind, &plan) {
        (SetKind::SharedSource, Some(p)) => {
            let first = p[0][0];
            let m = devices.iter().find(|d| d.name == set.members[first.member][0]).unwrap();
            if first.fingers == 1 && p[0].len() > 1 { m.d.clone() } else { m.s.clone() }
        }
        // Islands (or no common-centroid order): an island of its own, diffusions on the other
        // supply (a reverse-biased junction), gate on its bulk's supply: off, and no two dummies
        // alike (the benches bind devices by gate and diffusion nets)
        _ => {
            gate = rail.to_string();
            (if rail == "vdd" { "vss" } else { "vdd" }).to_string()
        }
    };
    if end == gate {
        // every terminal on vss would be purged by the kit LVS: the gate on the set's gate instead
        // (channel between diffusions at one potential: no current)
        gate = f0.g.clone();
    }
    Device {
        name: name.into(),
        pol: f0.pol,
        d: end.clone(),
        g: gate,
        s: end,
        b: f0.b.clone(),
        wf_nm: f0.wf_nm,
        l_nm: f0.l_nm,
        ng: 2 * rows + inner,
        m: 1,
    }
}

/// The finger rows of a SharedSource/Islands set, each row `dummy units.. dummy`.
pub fn matched_rows(d: &Design, set: &MatchedSet, max_w: i64) -> Vec<Vec<Finger>> {
    let plan = set_plan(set, &d.devices, max_w).unwrap_or_else(|| {
        // no common-centroid order: members side by side (MC.1 reports it)
        let (counts, unit) = set_counts(set, &d.devices);
        vec![counts.iter().enumerate().flat_map(|(m, &n)| (0..n).map(move |_| Unit { member: m, fingers: unit })).collect()]
    });
    let mut plan = plan;
    if d.params.faults.layout == Some(crate::params::LayoutFault::CentroidOffset) && set.name == "nlcm_load" {
        // planted fault: the first two units of the first row swapped (same fingers, same
        // neighbours, no longer point symmetric)
        if plan[0].len() >= 2 {
            plan[0].swap(0, 1);
        }
    }
    let dummy = set.dummy.as_deref().and_then(|n| find(d, n));
    let moved = d.params.faults.layout == Some(crate::params::LayoutFault::DummyMoved) && set.name == "nlcm_load";
    plan.iter()
        .map(|row| {
            let mut v = Vec::new();
            if let Some((i, dev)) = dummy {
                v.push(finger(i, dev));
            }
            for u in row {
                if u.member == DUMMY {
                    let (i, dev) = dummy.expect("a set with inner dummies has a dummy device");
                    v.push(finger(i, dev));
                    continue;
                }
                let (i, dev) = find(d, &set.members[u.member][0]).expect("member");
                v.extend((0..u.fingers).map(|_| finger(i, dev)));
            }
            if let Some((i, dev)) = dummy {
                if moved {
                    // planted fault: both end dummies on the left
                    v.insert(0, finger(i, dev));
                } else {
                    v.push(finger(i, dev));
                }
            }
            v
        })
        .collect()
}
