//! The device geometry that the hand sizing (sizing/nlcm_hand.py, `size_variant`) will give a
//! parameter set, computed here so that `nlcm check` can refuse, before any sizing is run, a variant
//! whose devices cannot be drawn: a finger narrower than the model's 150 nm or wider than 10 um, or a
//! device with more than 64 fingers.
//!
//! The widths depend only on the parameters and on the design current densities (A per square) that
//! sizing/characterise.py fixes in its `DENSITIES` table (docs/milestone1.md gives the reasons); they
//! are copied below and must be changed together. nlcm_hand.py checks the same rules again on the
//! widths it actually computes from build/char.json, with the same wording, so a drift between the two
//! copies is caught there.
//!
//! The arithmetic follows nlcm_hand.py operation by operation (same order of float operations, Python's
//! round-half-to-even in `snap`), so the predicted fingers are the ones the sizing writes.

use crate::params::{Params, Topology, W_FINGER_MAX_NM, W_FINGER_MIN_NM};

/// kT/q at 27 C, as in nlcm_hand.py.
pub const VT_27C: f64 = 0.025852;
/// Design current densities of sizing/characterise.py (A per square W/L).
pub const J_INPUT: f64 = 50e-9;
pub const J_LOAD: f64 = 40e-9;
pub const J_OUT_MIRROR: f64 = 2.0e-6;
/// Lower device of the class-AB sink self-cascode M7 (A per square).
pub const J_SINK_MIRROR: f64 = 0.14e-6;
/// Class-AB sink path: M6 = M5 / SINK_RATIO, M8 = SINK_RATIO x M7 (nlcm_hand.py SINK_RATIO).
pub const SINK_RATIO: f64 = 4.0;
/// Upper device of the self-cascode: this many times the lower one's width (nlcm_hand.py SELF_CASCODE_W).
pub const SELF_CASCODE_W: f64 = 4.0;
pub const J_TAIL: f64 = 2.0e-6;
/// Largest finger count the sizing file may carry (crates/nlcm/src/sizing.rs).
pub const NG_MAX: i64 = 64;

/// x in a shared n-well: x = e^(VDS3/Vt) - 1 (nlcm_hand.py `x_shared_well`).
pub fn x_shared_well(vds3_v: f64) -> f64 {
    (vds3_v / VT_27C).exp() - 1.0
}

/// VDS3 for a given x (exact inverse of [`x_shared_well`]; nlcm_hand.py bisects to the same value).
pub fn vds3_of_x(x: f64) -> f64 {
    VT_27C * (1.0 + x).ln()
}

pub(crate) fn snap(nm: f64) -> i64 {
    (nm / crate::params::GRID_NM as f64).round_ties_even() as i64 * crate::params::GRID_NM
}

fn fingers(w_total_nm: f64, wf_max_nm: f64, even: bool) -> (i64, i64) {
    let mut ng = ((w_total_nm / wf_max_nm).ceil() as i64).max(1);
    if even && ng % 2 == 1 {
        ng += 1;
    }
    (snap(w_total_nm / ng as f64), ng)
}

/// One device as the sizing will draw it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Geom {
    pub name: &'static str,
    pub wf_nm: i64,
    pub ng: i64,
}

impl Geom {
    pub fn too_narrow(&self) -> bool {
        self.wf_nm < W_FINGER_MIN_NM
    }
    pub fn too_large(&self) -> bool {
        self.wf_nm > W_FINGER_MAX_NM || self.ng > NG_MAX
    }
}

/// The cascode ratio the sizing uses (given, or from vds3_mv in a shared well).
pub fn x_of(p: &Params) -> Option<f64> {
    match (p.cascode_ratio_x, p.vds3_mv) {
        (Some(x), _) => Some(x),
        (None, Some(v)) => Some(x_shared_well(v as f64 * 1e-3)),
        _ => None,
    }
}

/// Geometry of M1 (= M2, MD), M3 (= M4), M3C (= M4C, class-AB), M5 (M6 = M5 or M5/4), M7 (M8 = M7 or 4 x M7), M7C, M8 and M8C
/// (class AB: 4 x M7, 4 x M7C), MB (MT has bias_ratio fingers of MB's finger). Mirrors nlcm_hand.py `size_variant`.
pub fn geometry(p: &Params) -> Vec<Geom> {
    let l = &p.lengths_nm;
    let ib = p.tail_current_pa as f64 * 1e-12 / 2.0;
    let k = p.mirror_ratio_k;
    let ab = p.topology == Topology::ClassAb;
    let mut out = Vec::new();
    let w_in = ib / J_INPUT * l.input as f64;
    let (mut wf, mut ng) = fingers(w_in, 5000.0, true);
    if ng < 4 && w_in / 4.0 >= 300.0 {
        // 4 fingers per side for the pair's common centroid (nlcm_hand.py)
        ng = 4;
        wf = snap(w_in / 4.0);
    }
    out.push(Geom { name: "M1", wf_nm: wf, ng });
    // two-finger units in even numbers per matched member (layout/array.rs): M3 a multiple of 4
    // fingers, more for a non-integer K until K x M3's fingers is a multiple of 4 (nlcm_hand.py)
    let w3 = ib / J_LOAD * l.load as f64;
    let (_, ng0) = fingers(w3, 2500.0, false);
    let mut ng3 = 4 * ((ng0 + 3) / 4);
    let whole = |v: f64| (v - v.round()).abs() < 1e-6;
    if (k - k.round()).abs() >= 1e-9 {
        let mut cand = ng3;
        while cand <= 16 {
            if whole(k * cand as f64 / 4.0) && w3 / cand as f64 >= 300.0 {
                ng3 = cand;
                break;
            }
            cand += 4;
        }
    }
    if ab && (k - k.round()).abs() < 1e-9 {
        // M6 = M5 / SINK_RATIO in whole two-finger units (nlcm_hand.py)
        let n2 = 2 * SINK_RATIO as i64;
        while (k.round() as i64 * ng3) % n2 != 0 && w3 / (ng3 + 4) as f64 >= 300.0 {
            ng3 += 4;
        }
    }
    let wf3 = snap(w3 / ng3 as f64);
    out.push(Geom { name: "M3", wf_nm: wf3, ng: ng3 });
    let x = x_of(p);
    if ab {
        if let Some(x) = x {
            let w = x * ng3 as f64 * wf3 as f64;
            let ngc = ng3.max((x * ng3 as f64 * wf3 as f64 / 10000.0).ceil() as i64);
            let ng = 4 * ((ngc + 3) / 4);
            out.push(Geom { name: "M3C", wf_nm: snap(w / ng as f64), ng });
        }
    }
    if whole(k * ng3 as f64 / 4.0) {
        out.push(Geom { name: "M5", wf_nm: wf3, ng: (k * ng3 as f64).round() as i64 });
    } else {
        let (wf, ng) = fingers(k * ng3 as f64 * wf3 as f64, 2500.0, false);
        out.push(Geom { name: "M5", wf_nm: wf, ng });
    }
    if ab {
        // M6 = M5 / SINK_RATIO (nlcm_hand.py: whole fingers when they divide, else the width scaled)
        let g5 = out.last().expect("M5").clone();
        let n = SINK_RATIO as i64;
        if g5.ng % n == 0 {
            out.push(Geom { name: "M6", wf_nm: g5.wf_nm, ng: g5.ng / n });
        } else {
            let (wf, ng) = fingers((g5.wf_nm * g5.ng) as f64 / SINK_RATIO, 2500.0, false);
            out.push(Geom { name: "M6", wf_nm: wf, ng });
        }
    }
    let k1eff = if ab {
        let vds3 = match (p.cascode_ratio_x, p.vds3_mv) {
            (Some(x), _) => vds3_of_x(x),
            (None, Some(v)) => v as f64 * 1e-3,
            _ => f64::NAN,
        };
        1.0 / (1.0 - (-vds3 / VT_27C).exp())
    } else {
        1.0
    };
    let iq_out = k * ib * k1eff;
    if ab {
        let w7 = iq_out / SINK_RATIO / J_SINK_MIRROR * l.out_mirror as f64;
        let (wf, ng) = fingers(w7, 5000.0, w7 >= 300.0);
        out.push(Geom { name: "M7", wf_nm: wf, ng });
        let (wf_c, ng_c) = fingers(SELF_CASCODE_W * (wf * ng) as f64, 5000.0, true);
        out.push(Geom { name: "M7C", wf_nm: wf_c, ng: ng_c });
        // the sink mirror's outputs: M8 = 4 x M7, M8C = 4 x M7C (same finger, 4 times the fingers)
        let n = SINK_RATIO as i64;
        out.push(Geom { name: "M8", wf_nm: wf, ng: n * ng });
        out.push(Geom { name: "M8C", wf_nm: wf_c, ng: n * ng_c });
    } else {
        let w7 = iq_out / J_OUT_MIRROR * l.out_mirror as f64;
        let (wf, ng) = fingers(w7, 5000.0, w7 >= 300.0);
        out.push(Geom { name: "M7", wf_nm: wf, ng });
    }
    let ibias = 2.0 * ib / p.bias_ratio as f64;
    // MB sits in a series stack of two L_tail devices (design.rs): size it for the effective 2 L_tail.
    out.push(Geom { name: "MB", wf_nm: snap(ibias / J_TAIL * 2.0 * l.tail as f64), ng: 1 });
    out
}

/// What a device is, and how its width follows from the parameters, for the error message.
pub fn describe(name: &str) -> &'static str {
    match name {
        "M1" => "the input pair M1/M2 (W = Ib / 50 nA/sq x lengths_nm.input, an even number of fingers of at most 5 um)",
        "M3" => "the NL-CM load M3/M4 (W = Ib / 40 nA/sq x lengths_nm.load, fingers of at most 2.5 um, a multiple of 4 fingers)",
        "M3C" => "the cascodes M3C/M4C (W = x . W3, fingers of at most 10 um, at least as many as M3, a multiple of 4)",
        "M5" => "the output devices M5/M6 (K . W3: K times M3's fingers when that is a multiple of 4)",
        "M7" => "the output mirror M7/M8 (class AB: W = K . Ib . K1eff / 4 / 0.14 uA/sq x lengths_nm.out_mirror; class A: W = K . Ib / 2 uA/sq x lengths_nm.out_mirror; an even number of fingers of at most 5 um)",
        "M6" => "the sink-side output device M6 (M5 / 4 in class AB)",
        "M7C" => "the upper devices M7C/M8C of the sink self-cascodes (4 x W7, an even number of fingers of at most 5 um)",
        "M8" => "the sink mirror's output M8 (class AB: 4 x M7's fingers)",
        "M8C" => "the upper device M8C of the sink self-cascode (class AB: 4 x M7C's fingers)",
        "MB" => "the bias diode MB (one finger, W = 2Ib/bias_ratio / 2 uA/sq x 2 lengths_nm.tail, stacked with MBS; MT is bias_ratio such fingers)",
        _ => "a device",
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn x_law_and_inverse() {
        assert!((x_shared_well(0.060) - 9.1849).abs() < 1e-3);
        for x in [1.0, 3.0, 9.18, 32.0] {
            assert!((x_shared_well(vds3_of_x(x)) - x).abs() < 1e-9);
        }
        // the vds3_mv range of params.rs: x = 32 at Vt ln 33 = 90.4 mV
        assert!(x_shared_well(0.090) <= 32.0 && x_shared_well(0.091) > 32.0);
    }

    #[test]
    fn snap_rounds_half_to_even_like_python() {
        assert_eq!(snap(7.5), 10); // 1.5 -> 2
        assert_eq!(snap(12.5), 10); // 2.5 -> 2
        assert_eq!(snap(147.5), 150); // 29.5 -> 30
    }

    #[test]
    fn fnv1a64_reference_vectors() {
        use crate::params::fnv1a64;
        assert_eq!(fnv1a64(b""), 0xcbf29ce484222325);
        assert_eq!(fnv1a64(b"a"), 0xaf63dc4c8601ec8c);
        assert_eq!(fnv1a64(b"foobar"), 0x85944171f73967e8);
    }
}
