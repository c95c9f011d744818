//! Sizing TOML written by the hand analysis (sizing/nlcm_hand.py). Widths are computed there, never typed
//! into a variant; the generator checks them against the model and drawing limits, and (`check_for`,
//! what `nlcm generate` and `nlcm tile` run) against the variant and the hand analysis: a sizing file
//! that was edited by hand cannot draw another circuit than the one its header and netlists state.
//!
//! Three guards, in the order `check_for` applies them:
//! 1. `params_hash`: the variant's parameters (`Params::params_hash`) the sizing was made from;
//! 2. named consistency checks: every device the topology has and no other, each device's finger width,
//!    length, fingers and multiplier equal to what the hand analysis gives for the variant (crate::hand
//!    follows nlcm_hand.py operation by operation), matched pairs equal, lengths equal to the variant's
//!    `lengths_nm`, x finite, > 0 and equal to what `vds3_mv` / `cascode_ratio_x` gives; each refusal
//!    names the device and key (`sizing.devices.M3C.wf_nm`);
//! 3. `content_hash`: a hash over the file's own content (devices, predictions, x, names; everything but
//!    the hash itself and comments) that the hand sizing writes: an edit of the predictions, which draw
//!    nothing, is caught here.

use crate::hand;
use crate::params::{check_finger_width, check_length, err, fnv1a64, parse_toml, ParamError, Params, Topology};
use serde::Deserialize;
use std::collections::BTreeMap;

// Shared by the NL-CM's sizing (below) and the two-stage's (`TsSizing`, two_stage.rs).

/// One MOS entry of a sizing file: finger width and length in the model's range on the grid, `ng` in
/// 1..64 (fingers per device the layout draws), `m` in 1..`m_max`.
pub(crate) fn check_mos_size(name: &str, wf_nm: i64, l_nm: i64, ng: i64, m: i64, m_max: i64) -> Result<(), ParamError> {
    check_finger_width(&format!("sizing.devices.{name}.wf_nm"), wf_nm)?;
    check_length(&format!("sizing.devices.{name}.l_nm"), l_nm)?;
    for (k, v, hi) in [("ng", ng, 64), ("m", m, m_max)] {
        if !(1..=hi).contains(&v) {
            return Err(err(&format!("sizing.devices.{name}.{k}"), format!("{v} is outside 1..{hi}")));
        }
    }
    Ok(())
}

/// A sizing is computed for one variant: refuse one written for another name.
pub(crate) fn check_sized_for(sizing_variant: &str, variant: &str) -> Result<(), ParamError> {
    if sizing_variant != variant {
        return Err(err("sizing.variant", format!("{sizing_variant:?} does not match the variant name {variant:?}; re-run sizing")));
    }
    Ok(())
}

/// Entry `name` of the sizing file's table `[<table>.*]` (devices, passives), or the error that it is
/// missing.
pub(crate) fn size_entry<'a, T>(entries: &'a BTreeMap<String, T>, table: &str, name: &str) -> Result<&'a T, ParamError> {
    entries.get(name).ok_or_else(|| err(&format!("sizing.{table}.{name}"), "missing from the sizing file".into()))
}

/// Version tag of the canonical text [`content_hash`] hashes (sizing/nlcm_hand.py `content_hash`).
pub const CONTENT_HASH_TAG: &str = "nlcm-sizing-content-v1";

/// Hash of a sizing file's content: `fnv1a64:<16 hex>` of a canonical text with one line per value,
/// `<dotted path>=<type>:<value>` in sorted key order, the top-level `content_hash` left out: integers in
/// decimal, floats as the 16 hex digits of their IEEE-754 bits (exact, no formatting in between), strings
/// with their byte length, booleans, arrays with their length then their items (`path[i]`). Comments,
/// spacing, key order and number spelling do not change it; any value does. sizing/nlcm_hand.py and
/// sizing/two_stage_hand.py compute the same (tests hold them equal).
pub fn content_hash(doc: &toml::Table) -> String {
    fn walk(path: &str, v: &toml::Value, out: &mut String) {
        use std::fmt::Write;
        match v {
            toml::Value::Table(t) => {
                let mut keys: Vec<&String> = t.keys().collect();
                keys.sort();
                for k in keys {
                    if path.is_empty() && k == "content_hash" {
                        continue;
                    }
                    let p = if path.is_empty() { k.clone() } else { format!("{path}.{k}") };
                    walk(&p, &t[k.as_str()], out);
                }
            }
            toml::Value::Integer(i) => {
                let _ = writeln!(out, "{path}=i:{i}");
            }
            toml::Value::Float(f) => {
                let _ = writeln!(out, "{path}=f:{:016x}", f.to_bits());
            }
            toml::Value::String(s) => {
                let _ = writeln!(out, "{path}=s:{}:{s}", s.len());
            }
            toml::Value::Boolean(b) => {
                let _ = writeln!(out, "{path}=b:{b}");
            }
            toml::Value::Datetime(d) => {
                let _ = writeln!(out, "{path}=d:{d}");
            }
            toml::Value::Array(a) => {
                let _ = writeln!(out, "{path}=a:{}", a.len());
                for (i, x) in a.iter().enumerate() {
                    walk(&format!("{path}[{i}]"), x, out);
                }
            }
        }
    }
    let mut text = format!("{CONTENT_HASH_TAG}\n");
    walk("", &toml::Value::Table(doc.clone()), &mut text);
    format!("fnv1a64:{:016x}", fnv1a64(text.as_bytes()))
}

/// The content hash of a sizing file's text (which already parsed as its typed form).
pub(crate) fn content_hash_of_text(text: &str) -> String {
    toml::from_str::<toml::Table>(text).map(|t| content_hash(&t)).unwrap_or_default()
}

/// Refuse a sizing file whose content is not what its hand sizing wrote (`script`, for the message).
pub(crate) fn check_content_hash(recorded: &Option<String>, computed: &str, script: &str) -> Result<(), ParamError> {
    match recorded {
        None => Err(err(
            "sizing.content_hash",
            format!("missing: the sizing file does not carry the hash of its own content (it is {computed}); re-run {script} on the variant"),
        )),
        Some(h) if h != computed => Err(err(
            "sizing.content_hash",
            format!(
                "the file records {h} but its content hashes to {computed}: it was edited after {script} wrote it \
                 (a prediction, a size or a name; computed, do not edit); re-run {script} on the variant"
            ),
        )),
        Some(_) => Ok(()),
    }
}

#[derive(Debug, Clone, PartialEq, Eq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DeviceSize {
    /// Width per finger.
    pub wf_nm: i64,
    pub l_nm: i64,
    pub ng: i64,
    #[serde(default = "one")]
    pub m: i64,
}

fn one() -> i64 {
    1
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sizing {
    /// Name of the variant this sizing was computed for.
    pub variant: String,
    /// Cascode ratio actually used (from eq. 6 with the body-effect correction, or as given).
    pub x: f64,
    /// `Params::params_hash` of the variant the sizing was computed from (`nlcm check --hash`).
    #[serde(default)]
    pub params_hash: Option<String>,
    /// [`content_hash`] of the file as the hand sizing wrote it.
    #[serde(default)]
    pub content_hash: Option<String>,
    /// The hand analysis's predicted rows (informative: they draw nothing; the content hash holds them).
    #[serde(default)]
    pub predicted: BTreeMap<String, f64>,
    /// Devices by schematic name: M1 M2 M3 M4 M3C M4C M5 M6 M7 M8 M7C M8C MT MB MD.
    pub devices: BTreeMap<String, DeviceSize>,
    /// [`content_hash`] of the text this was read from.
    #[serde(skip)]
    pub computed_content_hash: String,
}

/// What the flow runs to make a sizing file, for the messages.
const NLCM_HAND: &str = "sizing/nlcm_hand.py";

/// One key of one device as the variant and the hand analysis fix it, and why.
struct Want {
    dev: &'static str,
    key: &'static str,
    value: i64,
    why: String,
}

impl Sizing {
    pub fn from_toml(text: &str) -> Result<Sizing, ParamError> {
        let mut s: Sizing = parse_toml(text, "sizing.")?;
        if !(s.x.is_finite() && s.x > 0.0) {
            return Err(err("sizing.x", format!("x = {} must be a finite number > 0 (the cascode ratio the netlists state)", s.x)));
        }
        for (name, d) in &s.devices {
            // (check_length includes the grid)
            check_mos_size(name, d.wf_nm, d.l_nm, d.ng, d.m, 64)?;
        }
        for (k, v) in &s.predicted {
            // gm3_ro3 is infinite by construction in class A (nlcm_hand.py check_predicted)
            if v.is_nan() || (v.is_infinite() && k != "gm3_ro3") {
                return Err(err(&format!("sizing.predicted.{k}"), format!("{v} is not a finite prediction")));
            }
        }
        s.computed_content_hash = content_hash_of_text(text);
        Ok(s)
    }

    /// A sizing is only valid for the parameters it was computed from: refuse a stale one.
    pub fn check_made_from(&self, p: &Params) -> Result<(), ParamError> {
        let want = p.params_hash();
        match &self.params_hash {
            None => Err(ParamError {
                field: "sizing.params_hash".into(),
                message: format!(
                    "missing: the sizing does not say which parameters it was made from (variant has {want}); \
                     re-run sizing/nlcm_hand.py on the variant"
                ),
            }),
            Some(h) if *h != want => Err(ParamError {
                field: "sizing.params_hash".into(),
                message: format!(
                    "the sizing was made from parameters {h} but variant {:?} now has {want}: the variant changed \
                     since it was sized; re-run sizing/nlcm_hand.py on the variant",
                    p.name
                ),
            }),
            Some(_) => Ok(()),
        }
    }

    /// Everything `generate` and `tile` hold a sizing file to, in order: made for this variant (name,
    /// parameter hash), consistent with the variant and the hand analysis device by device, and its
    /// content as written (content hash). See the module comment.
    pub fn check_for(&self, p: &Params) -> Result<(), ParamError> {
        check_sized_for(&self.variant, &p.name)?;
        self.check_made_from(p)?;
        self.check_consistent(p)?;
        check_content_hash(&self.content_hash, &self.computed_content_hash, NLCM_HAND)
    }

    /// The cascode ratio the variant gives (as nlcm_hand.py computes it): the given x, or e^(VDS3/Vt) - 1;
    /// class A with neither uses the default's 60 mV for the informative rows (nlcm_hand.py
    /// VDS3_CLASS_A_NOMINAL).
    fn x_wanted(p: &Params) -> (f64, String) {
        match (p.cascode_ratio_x, p.vds3_mv) {
            (Some(x), _) => (x, format!("the variant's cascode_ratio_x = {x}")),
            (None, Some(v)) => (hand::x_shared_well(v as f64 * 1e-3), format!("the variant's vds3_mv = {v} gives x = e^(VDS3/Vt) - 1")),
            (None, None) => (hand::x_shared_well(0.060), "class A without vds3_mv / cascode_ratio_x uses 60 mV: x = e^(60 mV/Vt) - 1".into()),
        }
    }

    /// Every device of the topology with the size the hand analysis gives it (crate::hand, which follows
    /// nlcm_hand.py `size_variant`), key by key, with the reason for the message.
    fn wanted(p: &Params) -> Vec<Want> {
        let ab = p.topology == Topology::ClassAb;
        let l = &p.lengths_nm;
        let g = hand::geometry(p);
        let geo = |n: &str| g.iter().find(|x| x.name == n).copied();
        let mut out: Vec<Want> = Vec::new();
        let hand_why = |v: i64, unit: &str| format!("the hand analysis gives {v}{unit} for this variant (sizing/nlcm_hand.py = crates/nlcm/src/hand.rs)");
        // (device, leader for pair-equal devices, length and its field)
        let mut own = |dev: &'static str, gname: &str, l_nm: i64, lfield: &str| {
            if let Some(x) = geo(gname) {
                out.push(Want { dev, key: "wf_nm", value: x.wf_nm, why: hand_why(x.wf_nm, " nm") });
                out.push(Want { dev, key: "l_nm", value: l_nm, why: format!("{lfield} of the variant gives {l_nm} nm") });
                out.push(Want { dev, key: "ng", value: x.ng, why: hand_why(x.ng, " fingers") });
                out.push(Want { dev, key: "m", value: 1, why: "every device is drawn as one multiplier (m = 1)".into() });
            }
        };
        let half_out_mirror = hand::snap(l.out_mirror as f64 / 2.0);
        own("M1", "M1", l.input, "lengths_nm.input");
        own("M3", "M3", l.load, "lengths_nm.load");
        if ab {
            own("M3C", "M3C", l.cascode, "lengths_nm.cascode");
        }
        own("M5", "M5", l.output, "lengths_nm.output");
        if ab {
            own("M6", "M6", l.output, "lengths_nm.output");
        }
        own("M7", "M7", l.out_mirror, "lengths_nm.out_mirror");
        if ab {
            own("M7C", "M7C", half_out_mirror, "half of lengths_nm.out_mirror");
        }
        own("MB", "MB", l.tail, "lengths_nm.tail");
        // followers: a matched partner equal key by key, or a fixed multiple of its leader
        let find = |out: &Vec<Want>, dev: &str, key: &str| out.iter().find(|w| w.dev == dev && w.key == key).map(|w| w.value);
        let follow = |out: &mut Vec<Want>, dev: &'static str, lead: &'static str, ng: Option<(i64, String)>, why: &str| {
            for key in ["wf_nm", "l_nm", "ng", "m"] {
                let Some(v) = find(out, lead, key) else { return };
                let (value, why) = match (&ng, key) {
                    (Some((n, w)), "ng") => (*n, w.clone()),
                    _ => (v, format!("{lead} has {v} ({why})")),
                };
                out.push(Want { dev, key, value, why });
            }
        };
        follow(&mut out, "M2", "M1", None, "M1/M2 are the matched input pair");
        let md = (2, "the input pair's dummies MD are 2 fingers of M1's size".to_string());
        follow(&mut out, "MD", "M1", Some(md), "the input pair's dummies have M1's finger");
        follow(&mut out, "M4", "M3", None, "M3/M4 are the matched NL-CM load");
        if ab {
            follow(&mut out, "M4C", "M3C", None, "M3C/M4C are the matched cross-coupled cascodes");
            let n7 = find(&out, "M7", "ng").unwrap_or(0);
            let n7c = find(&out, "M7C", "ng").unwrap_or(0);
            let r = hand::SINK_RATIO as i64;
            follow(&mut out, "M8", "M7", Some((r * n7, format!("M8 = {r} x M7 ({n7} fingers): the sink mirror's 1:{r}"))), "the sink mirror M7/M8 shares the finger");
            follow(&mut out, "M8C", "M7C", Some((r * n7c, format!("M8C = {r} x M7C ({n7c} fingers): the sink mirror's 1:{r}"))), "the self-cascodes M7C/M8C share the finger");
        } else {
            follow(&mut out, "M6", "M5", None, "class A: M6 = M5, the matched output pair");
            follow(&mut out, "M8", "M7", None, "class A: M7/M8 are the matched output mirror");
        }
        let mt = (p.bias_ratio, format!("MT is bias_ratio = {} fingers of MB's finger", p.bias_ratio));
        follow(&mut out, "MT", "MB", Some(mt), "the tail mirror MT/MB shares MB's finger");
        out
    }

    /// The named consistency checks (see the module comment).
    pub fn check_consistent(&self, p: &Params) -> Result<(), ParamError> {
        let (x, why) = Self::x_wanted(p);
        if !((self.x - x).abs() <= 1e-6 * x.max(1.0)) {
            return Err(err(
                "sizing.x",
                format!("x = {} but {why} = {x:.6} (the netlists state x and the cascodes M3C/M4C are drawn x times M3); re-run {NLCM_HAND}", self.x),
            ));
        }
        let wanted = Self::wanted(p);
        let names: Vec<&str> = {
            let mut v: Vec<&str> = wanted.iter().map(|w| w.dev).collect();
            v.dedup();
            v
        };
        if let Some(extra) = self.devices.keys().find(|k| !names.contains(&k.as_str())) {
            return Err(err(
                &format!("sizing.devices.{extra}"),
                format!("is not a device of the {} NL-CM (its devices: {})", p.topology.as_str(), {
                    let mut n = names.clone();
                    n.sort();
                    n.join(" ")
                }),
            ));
        }
        for dev in &names {
            let d = self.devices.get(*dev).ok_or_else(|| {
                err(&format!("sizing.devices.{dev}"), format!("missing from the sizing file (the {} NL-CM has it); re-run {NLCM_HAND} on the variant", p.topology.as_str()))
            })?;
            for w in wanted.iter().filter(|w| w.dev == *dev) {
                let got = match w.key {
                    "wf_nm" => d.wf_nm,
                    "l_nm" => d.l_nm,
                    "ng" => d.ng,
                    _ => d.m,
                };
                if got != w.value {
                    return Err(err(
                        &format!("sizing.devices.{dev}.{}", w.key),
                        format!(
                            "{got} but {}: must be {} (a sizing file is computed, not edited; re-run {NLCM_HAND} on the variant)",
                            w.why, w.value
                        ),
                    ));
                }
            }
        }
        Ok(())
    }
}
