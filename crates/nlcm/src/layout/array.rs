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
use crate::design::{Design, Device};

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
