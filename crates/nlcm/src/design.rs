//! The circuit of one variant: devices with nets and sizes, from the parameters and the sizing.
//! Both netlists, the layout and the views are drawn from this one list, so they cannot disagree.
//!
//! Nets (NMOS input pair, PMOS NL-CM load, NMOS output mirror; see docs/milestone1.md for why):
//!   inp, inn   inputs (M1 gate = inp is the non-inverting input)
//!   out        output
//!   ibias      bias current input (current sunk into diode MB)
//!   vdd, vss   supplies
//!   a, b       drains of the input pair = diode nodes of the NL-CM (node A / B of the paper)
//!   c, d       drains of M3 / M4 (sources of the cascodes M3C / M4C)
//!   e          M6 drain = gate of the sink mirror M7/M7C, M8/M8C (output mirror input)
//!   sc7, sc8   class AB: middle nodes of the self-cascodes M7 under M7C and M8 under M8C
//!   tail       common source of the input pair
//!   (ibias is also the gate line of MT / MB)

use crate::params::{Flavour, Params, ParamError, Topology};
use crate::sizing::{check_sized_for, size_entry, Sizing};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub pol: Polarity,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    pub wf_nm: i64,
    pub l_nm: i64,
    pub ng: i64,
    pub m: i64,
}

impl Device {
    /// A device on nets [drain, gate, source, bulk] of the given size (both topologies build their
    /// device lists from the sizing file through this).
    pub fn new(name: &str, pol: Polarity, [d, g, s, b]: [&str; 4], wf_nm: i64, l_nm: i64, ng: i64, m: i64) -> Device {
        Device { name: name.into(), pol, d: d.into(), g: g.into(), s: s.into(), b: b.into(), wf_nm, l_nm, ng, m }
    }
    pub fn w_total_nm(&self) -> i64 {
        self.wf_nm * self.ng
    }
    /// The kit model of the device's polarity in the variant's flavour.
    pub fn model<'a>(&self, f: &'a Flavour) -> &'a str {
        match self.pol {
            Polarity::N => &f.nmos,
            Polarity::P => &f.pmos,
        }
    }
}

/// Lower devices of the tail-mirror stacks and their upper partners, whose size they take.
pub const STACKS: [(&str, &str); 2] = [("MTS", "MT"), ("MBS", "MB")];

/// The device whose sizing entry `name` uses: the upper partner for a stacked device, else itself.
pub fn stack_partner(name: &str) -> &str {
    STACKS.iter().find(|(lo, _)| *lo == name).map_or(name, |(_, up)| up)
}

/// How the layout draws a matched set.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum SetKind {
    /// The input pair: 1-D `D A A B B B B A A D` in its guard ring (layout/array.rs `common_centroid`).
    InputPair,
    /// Members share gate-independent source diffusion: two-finger units (drain inside, source
    /// outside) in a common-centroid order, dummies on the end diffusion.
    SharedSource,
    /// Members share no diffusion: two-finger units as separate islands, dummy islands at the ends.
    Islands,
    /// Series stacks (member = upper + lower device), drawn by layout/block.rs.
    Stacks,
}

/// A set of devices drawn so that every member has the same centroid (and equal neighbours).
/// `members[k]` lists the devices of member k (one device, or a series stack upper + lower).
#[derive(Debug, Clone, PartialEq)]
pub struct MatchedSet {
    pub name: String,
    pub members: Vec<Vec<String>>,
    pub dummy: Option<String>,
    pub kind: SetKind,
}

/// The matched sets of a device list (dummies excluded), from the circuit: the input pair; the
/// NL-CM load M3/M4 with the output devices M5/M6 (one array when all four share the unit finger,
/// else two); the cascodes M3C/M4C; the output mirror M7/M8 and (class AB) its self-cascodes' upper
/// devices M7C/M8C; the tail mirror stacks MT+MTS / MB+MBS.
pub fn matched_sets(devices: &[Device]) -> Vec<MatchedSet> {
    let get = |n: &str| devices.iter().find(|d| d.name == n);
    let has = |ns: &[&str]| ns.iter().all(|n| get(n).is_some());
    let same = |ns: &[&str]| {
        let f = get(ns[0]).unwrap();
        ns.iter().all(|n| {
            let d = get(n).unwrap();
            d.wf_nm == f.wf_nm && d.l_nm == f.l_nm && d.pol == f.pol && d.b == f.b
        })
    };
    let set = |name: &str, ms: &[&str], dummy: Option<&str>, kind: SetKind| MatchedSet {
        name: name.into(),
        members: ms.iter().map(|m| vec![m.to_string()]).collect(),
        dummy: dummy.map(String::from),
        kind,
    };
    let mut out = Vec::new();
    if has(&["M1", "M2"]) {
        out.push(set("input_pair", &["M1", "M2"], get("MD").map(|_| "MD"), SetKind::InputPair));
    }
    let shared = |ns: &[&str]| same(ns) && ns.iter().all(|n| get(n).unwrap().s == get(ns[0]).unwrap().s);
    if has(&["M3", "M4", "M5", "M6"]) && shared(&["M3", "M4", "M5", "M6"]) {
        out.push(set("nlcm_load", &["M3", "M4", "M5", "M6"], Some("MDL"), SetKind::SharedSource));
    } else {
        for (name, pair, dummy) in [("nlcm_load", ["M3", "M4"], "MDL"), ("nlcm_output", ["M5", "M6"], "MDO")] {
            if has(&pair) && shared(&pair) {
                out.push(set(name, &pair, Some(dummy), SetKind::SharedSource));
            }
        }
    }
    if has(&["M3C", "M4C"]) && same(&["M3C", "M4C"]) {
        out.push(set("cascode", &["M3C", "M4C"], Some("MDC"), SetKind::Islands));
    }
    if has(&["M7", "M8"]) && shared(&["M7", "M8"]) {
        out.push(set("out_mirror", &["M7", "M8"], Some("MDM"), SetKind::SharedSource));
    }
    // the upper devices of the sink self-cascodes (class AB): no shared diffusion (sources sc7/sc8)
    if has(&["M7C", "M8C"]) && same(&["M7C", "M8C"]) {
        out.push(set("sink_cascode", &["M7C", "M8C"], Some("MDK"), SetKind::Islands));
    }
    if has(&["MT", "MTS", "MB", "MBS"]) {
        out.push(MatchedSet {
            name: "tail_mirror".into(),
            members: vec![vec!["MT".into(), "MTS".into()], vec!["MB".into(), "MBS".into()]],
            dummy: None,
            kind: SetKind::Stacks,
        });
    }
    out
}

/// The matched sets as JSON (`<cell>.match.json`, read by flow/matching_check.py): each set's name,
/// kind and members (a member is one device or a series stack).
pub fn matched_sets_json(devices: &[Device]) -> String {
    let q = |v: &str| format!("\"{v}\"");
    let sets: Vec<String> = matched_sets(devices)
        .iter()
        .map(|s| {
            let ms: Vec<String> = s.members.iter().map(|m| format!("[{}]", m.iter().map(|x| q(x)).collect::<Vec<_>>().join(", "))).collect();
            format!("  {{\"name\": {}, \"kind\": \"{:?}\", \"members\": [{}]}}", q(&s.name), s.kind, ms.join(", "))
        })
        .collect();
    format!("{{\"sets\": [\n{}\n]}}\n", sets.join(",\n"))
}

/// Names of the dummy devices the matched arrays add (not in the sizing file).
pub const ARRAY_DUMMIES: [&str; 6] = ["MDL", "MDO", "MDC", "MDM", "MDK", "MDT"];

pub const PINS: [&str; 6] = ["inp", "inn", "out", "ibias", "vdd", "vss"];

#[derive(Debug, Clone)]
pub struct Design {
    pub params: Params,
    pub x: f64,
    pub devices: Vec<Device>,
}

impl Design {
    pub fn cell_name(&self) -> String {
        format!("nlcm_ota_{}", self.params.name)
    }

    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|d| d.name == name)
    }

    pub fn build(params: &Params, sizing: &Sizing) -> Result<Design, ParamError> {
        check_sized_for(&sizing.variant, &params.name)?;
        let size = |name: &str| size_entry(&sizing.devices, "devices", name);
        let mut devices = Vec::new();
        let mut add = |name: &str, pol: Polarity, d: &str, g: &str, s: &str, b: &str| -> Result<(), ParamError> {
            // the lower device of a stack has its upper partner's size (not in the sizing file)
            // (the tail-block dummy MDT has MB's finger)
            let z = size(if name == "MDT" { "MB" } else { stack_partner(name) })?;
            devices.push(Device::new(name, pol, [d, g, s, b], z.wf_nm, z.l_nm, z.ng, z.m));
            Ok(())
        };
        use Polarity::*;
        add("M1", N, "a", "inp", "tail", "vss")?;
        add("M2", N, "b", "inn", "tail", "vss")?;
        match params.topology {
            Topology::ClassAb => {
                // NL-CM: cascode gates cross-coupled to the opposite diode node (paper Fig. 2/3).
                add("M3", P, "c", "a", "vdd", "vdd")?;
                add("M4", P, "d", "b", "vdd", "vdd")?;
                add("M3C", P, "a", "b", "c", "vdd")?;
                add("M4C", P, "b", "a", "d", "vdd")?;
            }
            Topology::ClassA => {
                add("M3", P, "a", "a", "vdd", "vdd")?;
                add("M4", P, "b", "b", "vdd", "vdd")?;
            }
        }
        add("M5", P, "out", "a", "vdd", "vdd")?;
        add("M6", P, "e", "b", "vdd", "vdd")?;
        match params.topology {
            Topology::ClassAb => {
                // Sink path (docs/milestone3.md): M6 = M5/N into a 1:N mirror whose sides are
                // self-cascodes, the lower device M7 (M8) under a wider, shorter M7C (M8C) on the same
                // gate: the wide M8 the sink current needs keeps the output resistance.
                add("M7", N, "sc7", "e", "vss", "vss")?;
                add("M7C", N, "e", "e", "sc7", "vss")?;
                add("M8", N, "sc8", "e", "vss", "vss")?;
                add("M8C", N, "out", "e", "sc8", "vss")?;
            }
            Topology::ClassA => {
                add("M7", N, "e", "e", "vss", "vss")?;
                add("M8", N, "out", "e", "vss", "vss")?;
            }
        }
        // Tail mirror MB -> MT as series stacks: XMT over XMTS (internal node mts), XMB over XMBS
        // (internal node mbs), all four gates on ibias; each stacked device has its upper partner's
        // size, so `lengths_nm.tail` is the length of each device and the effective length is twice
        // that. Why: the mirror's mismatch dominated sigma(Iq) (88 % of its variance at ff, Iq reaching
        // 2.51 uA > 2.5 uA over the mismatch Monte Carlo) and its Early/DIBL error sets Iq; a longer
        // effective L at the same current density cuts both, and the PSP card is qualified only up to
        // L = 10 um, so a longer L has to be made of devices in series.
        add("MT", N, "tail", "ibias", "mts", "vss")?;
        add("MTS", N, "mts", "ibias", "vss", "vss")?;
        add("MB", N, "ibias", "ibias", "mbs", "vss")?;
        add("MBS", N, "mbs", "ibias", "vss", "vss")?;
        // Tail-block dummy: one finger of MB's size beside MB in the middle row (layout/block.rs),
        // so that MB and MBS have the neighbours MT and MTS have; its diffusions on MB's drain
        // (ibias), gate on the block's common gate bar (ibias): no current. Only when the MT rows
        // hold an even number of stack pairs (`mb_row_has_dummy`).
        let mt = size("MT")?;
        if mt.l_nm >= 1_000 && crate::layout::block::mb_row_has_dummy(mt.wf_nm, mt.l_nm, (mt.ng * mt.m) as usize) {
            add("MDT", N, "ibias", "ibias", "ibias", "vss")?;
        }
        if sizing.devices.contains_key("MD") {
            // Input-pair dummies: off (gate at vss), both diffusions on the tail they abut.
            add("MD", N, "tail", "vss", "tail", "vss")?;
        }
        // Dummy fingers at every end of the matched arrays (layout/array.rs decides how many and
        // on which net their diffusion sits); they are devices of the netlist like MD.
        for set in matched_sets(&devices) {
            if let (Some(name), SetKind::SharedSource | SetKind::Islands) = (&set.dummy, &set.kind) {
                devices.push(crate::layout::array::dummy_device(&set, &devices, name));
            }
        }
        Ok(Design { params: params.clone(), x: sizing.x, devices })
    }
}
