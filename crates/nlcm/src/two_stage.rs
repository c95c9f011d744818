//! The two-stage class-AB OTA (issue 11, docs/two-stage-milestone.md) and its class-A reference: typed
//! parameters, the ONE device list (MOS, MIM capacitor, poly resistor) from which both netlists and the
//! layout are drawn, and the two netlist emitters.
//!
//! Parameters are the NL-CM's where they mean the same thing (name, supply, 2Ib and bias ratio, load
//! class, flavour) and are checked by the same functions of params.rs; the fields that only the NL-CM has
//! (K, VDS3/x, lengths) are absent: the two-stage's devices are sized by sizing/two_stage_hand.py, whose
//! sizing TOML (`[devices.*]`, `[passives.*]`) the generator reads. The nets are written here once.

use crate::design::{Device, Polarity};
use crate::netlist::{self, um};
use crate::params::{check_flavour, check_grid, check_load_class, check_name, check_supply, check_tail, err, fnv1a64, parse_toml, Flavour, ParamError};
use crate::sizing::{check_content_hash, check_mos_size, check_sized_for, content_hash_of_text, size_entry};
use serde::Deserialize;
use std::collections::BTreeMap;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum TsTopology {
    /// Adaptive-biased input (folded FVF around a minimum-selector stack), push-pull output, RC Miller.
    TwoStage,
    /// The conventional two-stage Miller OTA at the same current (slew-row reference).
    TwoStageClassA,
}

impl TsTopology {
    pub fn as_str(self) -> &'static str {
        match self {
            TsTopology::TwoStage => "two_stage",
            TsTopology::TwoStageClassA => "two_stage_class_a",
        }
    }
}

/// The two-stage's planted faults: none is drawn by the generator any more (issue 33: each is a damage on a copy
/// of its generated views, tests/faults/), so a `[faults]` table may only be empty; any key is refused, named.
#[derive(Debug, Clone, Default, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TsFaults {}

impl TsFaults {
    pub fn any(&self) -> bool {
        false
    }

    /// The planted faults, one `key=value` each (for the mark every view carries): none.
    pub fn describe(&self) -> Vec<String> {
        Vec::new()
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TsParams {
    pub name: String,
    pub topology: TsTopology,
    #[serde(default = "crate::params::default_supply")]
    pub supply_mv: i64,
    /// The bench's 2Ib: the current into pin ibias is tail_current_pa / bias_ratio.
    pub tail_current_pa: i64,
    pub bias_ratio: i64,
    pub load_class_pf: u32,
    #[serde(default)]
    pub flavour: Flavour,
    #[serde(default)]
    pub faults: TsFaults,
}

/// The window of the current into ibias (tail_current_pa / bias_ratio, pA) that the two-stage's hand
/// sizing builds (see `TsParams::validate`; tests/test_two_stage.py sweeps it).
pub const TS_IBIAS_MIN_PA: f64 = 61_000.0;
pub const TS_IBIAS_MAX_PA: f64 = 160_000.0;

/// The `topology` key of a variant file, if it names one of the two-stage topologies (main.rs dispatches
/// on it; everything else goes to `Params`).
pub fn is_two_stage(text: &str) -> bool {
    #[derive(Deserialize)]
    struct T {
        topology: Option<String>,
    }
    #[derive(Deserialize)]
    struct Any {
        #[serde(flatten)]
        t: T,
        #[serde(flatten)]
        _rest: BTreeMap<String, toml::Value>,
    }
    toml::from_str::<Any>(text)
        .ok()
        .and_then(|a| a.t.topology)
        .is_some_and(|t| t == "two_stage" || t == "two_stage_class_a")
}

impl TsParams {
    pub fn from_toml(text: &str) -> Result<TsParams, ParamError> {
        let p: TsParams = parse_toml(text, "")?;
        p.validate()?;
        Ok(p)
    }

    pub fn validate(&self) -> Result<(), ParamError> {
        check_name(&self.name, "ts_ota_")?;
        check_supply(self.supply_mv)?;
        check_tail(self.tail_current_pa)?;
        // (the NL-CM states its own reason for the same range: its MT is bias_ratio fingers of MB)
        if !(1..=64).contains(&self.bias_ratio) {
            return Err(err("bias_ratio", format!("{} is outside 1..64", self.bias_ratio)));
        }
        check_load_class(self.load_class_pf)?;
        // The current into ibias: sizing/two_stage_hand.py builds the two-stage (and its class-A reference)
        // only in this window (a sweep over the load classes, supplies 0.9-1.5 V and bias ratios:
        // tests/test_two_stage.py holds every point of it buildable and generated).
        let ib_pa = self.tail_current_pa as f64 / self.bias_ratio as f64;
        if !(TS_IBIAS_MIN_PA..=TS_IBIAS_MAX_PA).contains(&ib_pa) {
            return Err(err(
                "tail_current_pa",
                format!(
                    "{} pA / bias_ratio {} = {:.1} nA into ibias is outside {:.0}..{:.0} nA, the window the two-stage's hand sizing \
                     builds: it spends a fixed quiescent budget of 1.75 uA (sizing/two_stage_hand.py IQ_TARGET) on its branches, so \
                     above {:.0} nA the bias branches leave its output stage (and the class-A reference's layout) too little or \
                     nothing, and below {:.0} nA the minimum-selector stack MR1/MR2 rounds to no width; change tail_current_pa \
                     or bias_ratio",
                    self.tail_current_pa,
                    self.bias_ratio,
                    ib_pa * 1e-3,
                    TS_IBIAS_MIN_PA * 1e-3,
                    TS_IBIAS_MAX_PA * 1e-3,
                    TS_IBIAS_MAX_PA * 1e-3,
                    TS_IBIAS_MIN_PA * 1e-3
                ),
            ));
        }
        check_flavour(&self.flavour)?;
        Ok(())
    }

    pub fn cell_name(&self) -> String {
        // (the class-A reference of variant v is named v_class_a by the flow: ts_ota_v_class_a)
        format!("ts_ota_{}", self.name)
    }

    /// Canonical text of the parameters the hand sizing reads (faults excluded), as Params::canonical.
    pub fn canonical(&self) -> String {
        format!(
            "nlcm-ts-params-v1\nname={}\ntopology={}\nsupply_mv={}\ntail_current_pa={}\nbias_ratio={}\nload_class_pf={}\nflavour.nmos={}\nflavour.pmos={}\n",
            self.name,
            self.topology.as_str(),
            self.supply_mv,
            self.tail_current_pa,
            self.bias_ratio,
            self.load_class_pf,
            self.flavour.nmos,
            self.flavour.pmos
        )
    }

    pub fn params_hash(&self) -> String {
        format!("fnv1a64:{:016x}", fnv1a64(self.canonical().as_bytes()))
    }
}

// ------------------------------------------------------------------ sizing

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MosSize {
    pub wf_nm: i64,
    pub l_nm: i64,
    pub ng: i64,
    pub m: i64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PassiveSize {
    pub w_nm: i64,
    pub l_nm: i64,
}

/// The sizing TOML that sizing/two_stage_hand.py writes for a two-stage variant.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TsSizing {
    pub variant: String,
    #[serde(default)]
    pub params_hash: Option<String>,
    /// `sizing::content_hash` of the file as two_stage_hand.py wrote it.
    #[serde(default)]
    pub content_hash: Option<String>,
    /// The hand analysis's predicted rows (the OTA's file; its class-A reference's has none).
    #[serde(default)]
    pub predicted: BTreeMap<String, f64>,
    pub devices: BTreeMap<String, MosSize>,
    pub passives: BTreeMap<String, PassiveSize>,
    #[serde(skip)]
    pub computed_content_hash: String,
}

/// MIM: kit rule MIM.a (minimum width 1.14 um) and MIM.g (at most 5625 um^2 per device).
pub const MIM_W_MIN_NM: i64 = 1_140;
pub const MIM_AREA_MAX_UM2: f64 = 5625.0;
/// rhigh: minimum width 0.5 um (Rhi.a); at least one square long.
pub const RHIGH_W_MIN_NM: i64 = 500;
/// rhigh sheet resistance and width loss of sizing/two_stage_hand.py (RSH_RHIGH, weff = w - 0.04 um;
/// the kit's cornerRES.lib res_typ): change together.
pub const RHIGH_OHM_SQ: f64 = 1360.0;
pub const RHIGH_DW_NM: i64 = 40;
const TS_HAND: &str = "sizing/two_stage_hand.py";

/// Matched devices of the two-stage: equal in every key (pairs and the halves of each self-cascode
/// stack, as two_stage_hand.py draws them), or (`same_finger`) equal in finger width and length.
const TS_PAIRS: [(&str, &str); 11] = [
    ("M1", "M2"),
    ("M1S", "M2S"),
    ("M1", "M1S"),
    ("M3", "M4"),
    ("MR1", "MR2"),
    ("MB", "MBS"),
    ("MNP", "MNPS"),
    ("MND", "MNDS"),
    ("MN", "MNS"),
    ("MCD", "MCM"),
    ("MT", "MTS"),
];
const TS_SAME_FINGER: [(&str, &str); 2] = [("M3", "MQ"), ("MND", "MN")];

impl TsSizing {
    pub fn from_toml(text: &str) -> Result<TsSizing, ParamError> {
        let mut s: TsSizing = parse_toml(text, "sizing.")?;
        for (name, d) in &s.devices {
            check_mos_size(name, d.wf_nm, d.l_nm, d.ng, d.m, 128)?;
        }
        for (name, z) in &s.passives {
            let f = |k: &str| format!("sizing.passives.{name}.{k}");
            for (k, v) in [("w_nm", z.w_nm), ("l_nm", z.l_nm)] {
                if v <= 0 {
                    return Err(err(&f(k), format!("{v} nm must be > 0")));
                }
            }
            check_grid(&f("w_nm"), z.w_nm)?;
            check_grid(&f("l_nm"), z.l_nm)?;
        }
        for (k, v) in &s.predicted {
            if !v.is_finite() {
                return Err(err(&format!("sizing.predicted.{k}"), format!("{v} is not a finite prediction")));
            }
        }
        s.computed_content_hash = content_hash_of_text(text);
        Ok(s)
    }

    pub fn check_made_from(&self, p: &TsParams) -> Result<(), ParamError> {
        let want = p.params_hash();
        match &self.params_hash {
            Some(h) if *h == want => Ok(()),
            Some(h) => Err(err(
                "sizing.params_hash",
                format!("the sizing was made from parameters {h} but variant {:?} now has {want}; re-run sizing/two_stage_hand.py on the variant", p.name),
            )),
            None => Err(err("sizing.params_hash", format!("missing (variant has {want}); re-run sizing/two_stage_hand.py on the variant"))),
        }
    }

    /// Everything `generate` holds a two-stage sizing file to, in order: made for this variant (name,
    /// parameter hash); every device of the topology and no other (TsDesign::build); matched devices
    /// equal; the passives the predictions state (RZ's resistance, CC's area); the content as written.
    pub fn check_for(&self, p: &TsParams) -> Result<(), ParamError> {
        check_sized_for(&self.variant, &p.name)?;
        self.check_made_from(p)?;
        TsDesign::build(p, self)?;
        self.check_consistent()?;
        check_content_hash(&self.content_hash, &self.computed_content_hash, TS_HAND)
    }

    fn check_consistent(&self) -> Result<(), ParamError> {
        let redo = format!("a sizing file is computed, not edited; re-run {TS_HAND} on the variant");
        for (same_finger, pairs) in [(false, &TS_PAIRS[..]), (true, &TS_SAME_FINGER[..])] {
            for (a, b) in pairs {
                let (Some(x), Some(y)) = (self.devices.get(*a), self.devices.get(*b)) else { continue };
                let keys: &[(&str, i64, i64)] = &[("wf_nm", x.wf_nm, y.wf_nm), ("l_nm", x.l_nm, y.l_nm), ("ng", x.ng, y.ng), ("m", x.m, y.m)];
                for (k, va, vb) in keys.iter().take(if same_finger { 2 } else { 4 }) {
                    if va != vb {
                        let how = if same_finger { "they share the unit finger" } else { "a matched pair" };
                        return Err(err(&format!("sizing.devices.{b}.{k}"), format!("{vb} but {a} has {va} ({a}/{b}: {how}); {redo}")));
                    }
                }
            }
        }
        if let (Some(rz), Some(&want_kohm)) = (self.passives.get("RZ"), self.predicted.get("rz_kohm")) {
            // two_stage_hand.py: l = snap(R (w - 0.04 um) / 1360 ohm/sq), so one grid step of slack
            let want_l = want_kohm * 1e3 * (rz.w_nm - RHIGH_DW_NM) as f64 / RHIGH_OHM_SQ;
            if (rz.l_nm as f64 - want_l).abs() > crate::params::GRID_NM as f64 {
                let got = RHIGH_OHM_SQ * rz.l_nm as f64 / (rz.w_nm - RHIGH_DW_NM) as f64 * 1e-3;
                return Err(err(
                    "sizing.passives.RZ.l_nm",
                    format!(
                        "{} nm draws {got:.1} kOhm of rhigh ({RHIGH_OHM_SQ} Ohm/sq, width {} nm - {RHIGH_DW_NM} nm) but the hand analysis \
                         predicts sizing.predicted.rz_kohm = {want_kohm}: about {:.0} nm; {redo}",
                        rz.l_nm, rz.w_nm, want_l
                    ),
                ));
            }
        }
        if let (Some(cc), Some(&area)) = (self.passives.get("CC"), self.predicted.get("mim_area_um2")) {
            // two_stage_hand.py draws a square MIM of that area
            let side = area.sqrt() * 1e3;
            for (k, v) in [("w_nm", cc.w_nm), ("l_nm", cc.l_nm)] {
                if (v as f64 - side).abs() > crate::params::GRID_NM as f64 {
                    return Err(err(
                        &format!("sizing.passives.CC.{k}"),
                        format!("{v} nm but the hand analysis draws a square MIM of sizing.predicted.mim_area_um2 = {area} um2: sides of {side:.0} nm; {redo}"),
                    ));
                }
            }
        }
        Ok(())
    }
}

// ------------------------------------------------------------------ the device list

/// A kit MIM capacitor `cap_cmim` (plus = TopMetal1 top plate, minus = Metal5 bottom plate).
#[derive(Debug, Clone, PartialEq)]
pub struct MimCap {
    pub name: String,
    pub plus: String,
    pub minus: String,
    pub w_nm: i64,
    pub l_nm: i64,
}

/// A kit poly resistor (here `rhigh`): terminals a, b and the substrate terminal.
#[derive(Debug, Clone, PartialEq)]
pub struct PolyRes {
    pub name: String,
    pub model: String,
    pub a: String,
    pub b: String,
    pub sub: String,
    pub w_nm: i64,
    pub l_nm: i64,
}

/// One element of the device list: the emitters match on the kind, not on the topology.
#[derive(Debug, Clone, PartialEq)]
pub enum Element {
    Mos(Device),
    Mim(MimCap),
    Res(PolyRes),
}

impl Element {
    pub fn name(&self) -> &str {
        match self {
            Element::Mos(d) => &d.name,
            Element::Mim(c) => &c.name,
            Element::Res(r) => &r.name,
        }
    }
}

#[derive(Debug, Clone)]
pub struct TsDesign {
    pub params: TsParams,
    pub elements: Vec<Element>,
}

impl TsDesign {
    pub fn cell_name(&self) -> String {
        self.params.cell_name()
    }

    pub fn mos(&self) -> impl Iterator<Item = &Device> {
        self.elements.iter().filter_map(|e| if let Element::Mos(d) = e { Some(d) } else { None })
    }

    pub fn element(&self, name: &str) -> Option<&Element> {
        self.elements.iter().find(|e| e.name() == name)
    }

    pub fn build(p: &TsParams, z: &TsSizing) -> Result<TsDesign, ParamError> {
        check_sized_for(&z.variant, &p.name)?;
        let mut el = Vec::new();
        let mut used = Vec::new();
        {
            let mut mos = |name: &str, pol: Polarity, d: &str, g: &str, s: &str| -> Result<(), ParamError> {
                let k = size_entry(&z.devices, "devices", name)?;
                used.push(name.to_string());
                let b = if pol == Polarity::N { "vss" } else { "vdd" };
                el.push(Element::Mos(Device::new(name, pol, [d, g, s, b], k.wf_nm, k.l_nm, k.ng, k.m)));
                Ok(())
            };
            use Polarity::*;
            // bias: ibias -> MB/MBS (NMOS self-cascode diode)
            mos("MB", N, "ibias", "ibias", "b1")?;
            mos("MBS", N, "b1", "ibias", "vss")?;
            match p.topology {
                TsTopology::TwoStage => {
                    // PMOS bias line MNP/MNPS -> MPB; I_Y (MPY) into the FVF node y
                    mos("MNP", N, "pb", "ibias", "p1")?;
                    mos("MNPS", N, "p1", "ibias", "vss")?;
                    mos("MPB", P, "pb", "pb", "vdd")?;
                    mos("MPY", P, "y", "pb", "vdd")?;
                    // the fold: MC (gate y, source s) -> MCD/MCM -> MTD -> tail MT
                    mos("MC", N, "dc", "y", "s")?;
                    mos("MCD", P, "dc", "dc", "vdd")?;
                    mos("MCM", P, "td", "dc", "vdd")?;
                    mos("MTD", N, "td", "td", "vss")?;
                    mos("MT", N, "s", "td", "vss")?;
                    // minimum-selector stack MR2 (gate inn) over MR1 (gate inp), from s up to y
                    mos("MR2", N, "y", "inn", "z")?;
                    mos("MR1", N, "z", "inp", "s")?;
                }
                TsTopology::TwoStageClassA => {}
            }
            // the pair: self-cascodes M1 over M1S, M2 over M2S
            mos("M1", N, "d1", "inp", "a1")?;
            mos("M1S", N, "a1", "inp", "s")?;
            mos("M2", N, "d2", "inn", "a2")?;
            mos("M2S", N, "a2", "inn", "s")?;
            mos("M3", P, "d2", "d2", "vdd")?;
            mos("M4", P, "d1", "d2", "vdd")?;
            match p.topology {
                TsTopology::TwoStage => {
                    // push-pull sink path: MQ (copy of the inn-side current) + MPN into diode MND/MNDS
                    mos("MQ", P, "nd", "d2", "vdd")?;
                    mos("MPN", P, "nd", "pb", "vdd")?;
                    mos("MND", N, "nd", "nd", "n1")?;
                    mos("MNDS", N, "n1", "nd", "vss")?;
                    mos("MN", N, "out", "nd", "n2")?;
                    mos("MNS", N, "n2", "nd", "vss")?;
                    mos("MP", P, "out", "d1", "vdd")?;
                    // MOS capacitor from y to s: the FVF loop's dominant pole
                    mos("CY", N, "s", "y", "s")?;
                }
                TsTopology::TwoStageClassA => {
                    mos("MP", P, "out", "d1", "vdd")?;
                    mos("MT", N, "s", "ibias", "t1")?;
                    mos("MTS", N, "t1", "ibias", "vss")?;
                    mos("MN", N, "out", "ibias", "n2")?;
                    mos("MNS", N, "n2", "ibias", "vss")?;
                }
            }
        }
        if let Some(extra) = z.devices.keys().find(|k| !used.contains(k)) {
            return Err(err(&format!("sizing.devices.{extra}"), format!("is not a device of topology {}", p.topology.as_str())));
        }
        if let Some(extra) = z.passives.keys().find(|k| *k != "RZ" && *k != "CC") {
            return Err(err(&format!("sizing.passives.{extra}"), "is not a passive of the two-stage (RZ, CC)".into()));
        }
        let passive = |name: &str| size_entry(&z.passives, "passives", name);
        let rz = passive("RZ")?;
        if rz.w_nm < RHIGH_W_MIN_NM {
            return Err(err("sizing.passives.RZ.w_nm", format!("{} nm is below the rhigh minimum width {RHIGH_W_MIN_NM} nm (Rhi.a)", rz.w_nm)));
        }
        if rz.l_nm < rz.w_nm {
            return Err(err("sizing.passives.RZ.l_nm", format!("{} nm is shorter than its width {} nm (less than one square)", rz.l_nm, rz.w_nm)));
        }
        el.push(Element::Res(PolyRes { name: "RZ".into(), model: "rhigh".into(), a: "d1".into(), b: "nz".into(), sub: "vss".into(), w_nm: rz.w_nm, l_nm: rz.l_nm }));
        let cc = passive("CC")?;
        let (w, l) = (cc.w_nm, cc.l_nm);
        let field = "sizing.passives.CC.w_nm";
        if w.min(l) < MIM_W_MIN_NM {
            return Err(err(field, format!("MIM side {} nm is below the kit minimum {MIM_W_MIN_NM} nm (MIM.a)", w.min(l))));
        }
        if (w as f64) * (l as f64) * 1e-6 > MIM_AREA_MAX_UM2 {
            return Err(err(field, format!("MIM area {:.1} um2 is above the kit maximum {MIM_AREA_MAX_UM2} um2 per device (MIM.g)", w as f64 * l as f64 * 1e-6)));
        }
        el.push(Element::Mim(MimCap { name: "CC".into(), plus: "nz".into(), minus: "out".into(), w_nm: w, l_nm: l }));
        Ok(TsDesign { params: p.clone(), elements: el })
    }

    fn header(&self, kind: &str) -> String {
        let p = &self.params;
        let facts = format!(
            "topology={} 2Ib={}pA bias_ratio={} load_class={}pF supply={}mV",
            p.topology.as_str(),
            p.tail_current_pa,
            p.bias_ratio,
            p.load_class_pf,
            p.supply_mv
        );
        netlist::header(kind, &self.cell_name(), &p.name, &facts)
    }

    /// Simulation subcircuit: X-cards of the kit's subcircuits (MOS, cap_cmim, rhigh); the passive
    /// models' typical sections are loaded here, as in the reference netlists of designs/two_stage/.
    pub fn spice(&self) -> String {
        let mut s = self.header("simulation netlist");
        s += ".lib cornerCAP.lib cap_typ\n.lib cornerRES.lib res_typ\n";
        let cards: String = self
            .elements
            .iter()
            .map(|e| match e {
                Element::Mos(d) => netlist::mos_card(d, d.model(&self.params.flavour), 'X', "w", "l"),
                Element::Res(r) => format!("X{} {} {} {} {} w={} l={}\n", r.name, r.a, r.b, r.sub, r.model, um(r.w_nm), um(r.l_nm)),
                Element::Mim(c) => format!("X{} {} {} cap_cmim w={} l={}\n", c.name, c.plus, c.minus, um(c.w_nm), um(c.l_nm)),
            })
            .collect();
        s + &netlist::spice_subckt(&self.cell_name(), &cards)
    }

    /// The matched sets (`<cell>.match.json`, read by flow/matching_check.py): the input pair, each
    /// member a self-cascode stack.
    pub fn match_json(&self) -> String {
        "{\"sets\": [\n  {\"name\": \"input_pair\", \"kind\": \"Stacks\", \"members\": [[\"M1\", \"M1S\"], [\"M2\", \"M2S\"]]}\n]}\n".into()
    }

    /// LVS netlist in the forms the kit's KLayout deck reads (rule_decks/custom_reader.lvs):
    /// `M.. d g s b model W= L= ng= m=`, `C.. plus minus cap_cmim w= l= m=1`, `R.. a b sub rhigh w= l= m=1`.
    /// `extra` holds the tap devices the layout adds.
    pub fn cdl(&self, extra: &[String]) -> String {
        let cards: String = self
            .elements
            .iter()
            .map(|e| match e {
                Element::Mos(d) => netlist::mos_card(d, d.model(&self.params.flavour), 'M', "W", "L"),
                Element::Res(r) => format!("R{} {} {} {} {} w={} l={} m=1\n", r.name, r.a, r.b, r.sub, r.model, um(r.w_nm), um(r.l_nm)),
                Element::Mim(c) => format!("C{} {} {} cap_cmim w={} l={} m=1\n", c.name, c.plus, c.minus, um(c.w_nm), um(c.l_nm)),
            })
            .collect();
        self.header("LVS netlist") + &netlist::cdl_subckt(&self.cell_name(), &cards, extra)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> std::path::PathBuf {
        std::path::PathBuf::from(concat!(env!("CARGO_MANIFEST_DIR"), "/../.."))
    }

    /// The instance cards of a netlist's one subcircuit, comments dropped.
    fn cards(text: &str) -> Vec<String> {
        text.lines().map(str::trim).filter(|l| !l.is_empty() && !l.starts_with('*')).map(String::from).collect()
    }

    fn design(variant: &str, sizing: &str) -> TsDesign {
        let d = root().join("designs/two_stage");
        let p = TsParams::from_toml(&std::fs::read_to_string(d.join("variants").join(variant)).unwrap()).unwrap();
        let z = TsSizing::from_toml(&std::fs::read_to_string(d.join(sizing)).unwrap()).unwrap();
        z.check_made_from(&p).unwrap();
        TsDesign::build(&p, &z).unwrap()
    }

    /// The generator's netlists equal the reference netlists of designs/two_stage/ card for card (same
    /// devices, nets, sizes and order; only the comment lines differ).
    #[test]
    fn netlists_equal_the_hand_written_ones() {
        for (variant, sizing, golden) in [
            ("ts_cl160.toml", "cl160_sizing.toml", "ts_ota_cl160.spice"),
            ("ts_cl160_class_a.toml", "cl160_class_a_sizing.toml", "ts_ota_cl160_class_a.spice"),
        ] {
            let d = design(variant, sizing);
            let want = std::fs::read_to_string(root().join("designs/two_stage").join(golden)).unwrap();
            assert_eq!(cards(&d.spice()), cards(&want), "{golden}");
        }
    }

    #[test]
    fn cdl_has_the_kit_deck_forms() {
        let d = design("ts_cl160.toml", "cl160_sizing.toml");
        let c = d.cdl(&[]);
        assert!(c.contains("\nCCC nz out cap_cmim w=31.6u l=31.6u m=1\n"), "{c}");
        assert!(c.lines().any(|l| l.starts_with("RRZ d1 nz vss rhigh w=0.5u l=")), "{c}");
        assert!(c.contains("\nMMP out d1 vdd vdd sg13_lv_pmos W=27u L=1u ng=3 m=1\n"), "{c}");
    }

    #[test]
    fn bad_input_names_the_field() {
        let base = std::fs::read_to_string(root().join("designs/two_stage/variants/ts_cl160.toml")).unwrap();
        for (from, to, field) in [
            ("load_class_pf = 160", "load_class_pf = 100", "load_class_pf"),
            ("bias_ratio = 16", "bias_ratio = 0", "bias_ratio"),
            ("bias_ratio = 16", "bias_ratio = 16\nvds3_mv = 40", "vds3_mv"),
        ] {
            let e = TsParams::from_toml(&base.replace(from, to)).unwrap_err();
            assert_eq!(e.field, field, "{e}");
        }
        assert!(is_two_stage(&base));
        let z = std::fs::read_to_string(root().join("designs/two_stage/cl160_sizing.toml")).unwrap();
        let p = TsParams::from_toml(&base).unwrap();
        let bad = z.replace("[passives.RZ]\nw_nm = 500", "[passives.RZ]\nw_nm = 300");
        let e = TsDesign::build(&p, &TsSizing::from_toml(&bad).unwrap()).unwrap_err();
        assert_eq!(e.field, "sizing.passives.RZ.w_nm");
    }
}
