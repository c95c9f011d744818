//! Typed parameter set of one OTA variant, read from TOML and validated.
//!
//! Units are integers wherever the quantity is drawn or biased: lengths in nm, currents in pA,
//! voltages in mV. Ratios (K, x) are plain numbers. Every check names the field, the value and the
//! limit, so that a user sees at once what to change.

use serde::Deserialize;
use std::fmt;

/// Drawing grid of SG13G2 (all shapes and device dimensions snap to it).
pub const GRID_NM: i64 = 5;
/// Shortest channel of sg13_lv_nmos / sg13_lv_pmos (model and PCell minimum).
pub const L_MIN_NM: i64 = 130;
/// Longest channel the PSP model card is qualified for.
pub const L_MAX_NM: i64 = 10_000;
/// Width per finger range the model card is qualified for.
pub const W_FINGER_MIN_NM: i64 = 150;
pub const W_FINGER_MAX_NM: i64 = 10_000;
/// Load classes the users run (pF).
pub const LOAD_CLASSES_PF: [u32; 3] = [10, 47, 160];

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Topology {
    /// The paper's Fig. 2: NL-CM active load with cross-coupled cascodes.
    ClassAb,
    /// The paper's Fig. 1: plain current-mirror OTA, same 2Ib and K (slew-rate reference).
    ClassA,
}

impl Topology {
    pub fn as_str(self) -> &'static str {
        match self {
            Topology::ClassAb => "class_ab",
            Topology::ClassA => "class_a",
        }
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Lengths {
    pub input: i64,
    pub load: i64,
    pub cascode: i64,
    pub output: i64,
    pub out_mirror: i64,
    pub tail: i64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Flavour {
    pub nmos: String,
    pub pmos: String,
}

impl Default for Flavour {
    fn default() -> Self {
        Flavour { nmos: "sg13_lv_nmos".into(), pmos: "sg13_lv_pmos".into() }
    }
}

/// Faults planted on purpose by the test suite. A signed-off variant has all of them off.
#[derive(Debug, Clone, Default, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Faults {
    /// Scale M5's width (0.5 = the brief's "halving M5").
    #[serde(default)]
    pub m5_width_scale: Option<f64>,
    /// Cross-coupled cascode gates swapped (M3C gate to A, M4C gate to B: no cross-coupling).
    #[serde(default)]
    pub cascode_uncrossed: bool,
    /// Layout-only faults (the netlists stay correct so that LVS/DRC/PEX must catch them).
    #[serde(default)]
    pub layout: Option<LayoutFault>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum LayoutFault {
    ShortAOut,
    OpenNet,
    SpacingCut,
    NoGuardRing,
    MissizedM1,
    CapNodeA,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Params {
    pub name: String,
    pub topology: Topology,
    #[serde(default = "default_supply")]
    pub supply_mv: i64,
    /// Tail current 2Ib.
    pub tail_current_pa: i64,
    /// Tail device : bias diode size ratio (the bias branch carries 2Ib / bias_ratio).
    pub bias_ratio: i64,
    pub mirror_ratio_k: f64,
    /// Chosen M3/M4 drain-source voltage (sets x through eq. 6); ignored when `cascode_ratio_x` is given.
    #[serde(default)]
    pub vds3_mv: Option<i64>,
    /// Cascode ratio x = (W/L)3C / (W/L)3, when the user fixes it instead of VDS3.
    #[serde(default)]
    pub cascode_ratio_x: Option<f64>,
    pub load_class_pf: u32,
    pub lengths_nm: Lengths,
    #[serde(default)]
    pub flavour: Flavour,
    #[serde(default)]
    pub faults: Faults,
}

fn default_supply() -> i64 {
    1200
}

#[derive(Debug, Clone, PartialEq)]
pub struct ParamError {
    pub field: String,
    pub message: String,
}

impl fmt::Display for ParamError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "parameter `{}`: {}", self.field, self.message)
    }
}

impl std::error::Error for ParamError {}

fn err(field: &str, message: String) -> ParamError {
    ParamError { field: field.to_string(), message }
}

/// Check one channel length: model range and 5 nm grid.
pub fn check_length(field: &str, l_nm: i64) -> Result<(), ParamError> {
    if l_nm < L_MIN_NM {
        return Err(err(field, format!("L = {l_nm} nm is below the minimum {L_MIN_NM} nm (0.13 um)")));
    }
    if l_nm > L_MAX_NM {
        return Err(err(field, format!("L = {l_nm} nm is above the model limit {L_MAX_NM} nm")));
    }
    check_grid(field, l_nm)
}

pub fn check_grid(field: &str, v_nm: i64) -> Result<(), ParamError> {
    if v_nm % GRID_NM != 0 {
        return Err(err(field, format!("{v_nm} nm is off the {GRID_NM} nm grid")));
    }
    Ok(())
}

/// Check a width per finger: model range and grid.
pub fn check_finger_width(field: &str, w_nm: i64) -> Result<(), ParamError> {
    if !(W_FINGER_MIN_NM..=W_FINGER_MAX_NM).contains(&w_nm) {
        return Err(err(
            field,
            format!("width per finger {w_nm} nm is outside {W_FINGER_MIN_NM}..{W_FINGER_MAX_NM} nm (0.15-10 um)"),
        ));
    }
    check_grid(field, w_nm)
}

/// Name of the TOML key (or table) on the line where a parse error starts, for the error message.
fn key_at(text: &str, pos: usize) -> String {
    let start = text[..pos].rfind('\n').map(|i| i + 1).unwrap_or(0);
    let line = text[start..].lines().next().unwrap_or("").trim();
    if let Some(table) = line.strip_prefix('[') {
        return table.trim_end_matches(']').to_string();
    }
    line.split('=').next().unwrap_or(line).trim().to_string()
}

impl Params {
    pub fn from_toml(text: &str) -> Result<Params, ParamError> {
        let p: Params = toml::from_str(text).map_err(|e| {
            // serde names the offending key in its message; keep it, prefixed with our format.
            let msg = e.message().to_string();
            let field = e.span().map(|s| key_at(text, s.start)).unwrap_or_else(|| "<toml>".into());
            err(&field, msg)
        })?;
        p.validate()?;
        Ok(p)
    }

    pub fn validate(&self) -> Result<(), ParamError> {
        if self.name.is_empty() || !self.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-') {
            return Err(err("name", format!("{:?} must be non-empty and use only [A-Za-z0-9_-]", self.name)));
        }
        if !(900..=1500).contains(&self.supply_mv) {
            return Err(err("supply_mv", format!("{} mV is outside 900..1500 mV (sg13_lv devices, 1.2 V nominal)", self.supply_mv)));
        }
        // Weak-inversion design: a tail above 100 uA leaves the regime the hand analysis holds in.
        if !(10_000..=100_000_000).contains(&self.tail_current_pa) {
            return Err(err("tail_current_pa", format!("{} pA is outside 10 nA..100 uA", self.tail_current_pa)));
        }
        if !(1..=64).contains(&self.bias_ratio) {
            return Err(err("bias_ratio", format!("{} is outside 1..64", self.bias_ratio)));
        }
        if !(self.mirror_ratio_k > 0.0) || !self.mirror_ratio_k.is_finite() {
            return Err(err("mirror_ratio_k", format!("K = {} must be > 0", self.mirror_ratio_k)));
        }
        if self.mirror_ratio_k > 16.0 {
            return Err(err("mirror_ratio_k", format!("K = {} is above 16", self.mirror_ratio_k)));
        }
        if let Some(x) = self.cascode_ratio_x {
            if !(x > 0.0) || !x.is_finite() {
                return Err(err("cascode_ratio_x", format!("x = {x} must be > 0")));
            }
            if x > 32.0 {
                return Err(err("cascode_ratio_x", format!("x = {x} is above 32")));
            }
        }
        match (self.vds3_mv, self.cascode_ratio_x) {
            (None, None) if self.topology == Topology::ClassAb => {
                return Err(err("vds3_mv", "class_ab needs vds3_mv or cascode_ratio_x".into()))
            }
            _ => {}
        }
        if let Some(v) = self.vds3_mv {
            if !(10..=150).contains(&v) {
                return Err(err("vds3_mv", format!("{v} mV is outside 10..150 mV (triode edge region of eq. 6)")));
            }
        }
        if !LOAD_CLASSES_PF.contains(&self.load_class_pf) {
            return Err(err("load_class_pf", format!("{} pF is not a load class; use one of {:?}", self.load_class_pf, LOAD_CLASSES_PF)));
        }
        let l = &self.lengths_nm;
        for (f, v) in [
            ("lengths_nm.input", l.input),
            ("lengths_nm.load", l.load),
            ("lengths_nm.cascode", l.cascode),
            ("lengths_nm.output", l.output),
            ("lengths_nm.out_mirror", l.out_mirror),
            ("lengths_nm.tail", l.tail),
        ] {
            check_length(f, v)?;
        }
        // eq. 6 assumes V_TH3 = V_TH3C: the cascode must share the load's channel length.
        if l.cascode != l.load {
            return Err(err("lengths_nm.cascode", format!("{} nm must equal lengths_nm.load = {} nm (eq. 6 assumes equal thresholds)", l.cascode, l.load)));
        }
        // Same for the mirror M3 -> M5 (K is a pure width ratio).
        if l.output != l.load {
            return Err(err("lengths_nm.output", format!("{} nm must equal lengths_nm.load = {} nm (K is a width ratio)", l.output, l.load)));
        }
        if self.flavour.nmos != "sg13_lv_nmos" {
            return Err(err("flavour.nmos", format!("{:?} is not supported; use \"sg13_lv_nmos\"", self.flavour.nmos)));
        }
        if self.flavour.pmos != "sg13_lv_pmos" {
            return Err(err("flavour.pmos", format!("{:?} is not supported; use \"sg13_lv_pmos\"", self.flavour.pmos)));
        }
        if let Some(s) = self.faults.m5_width_scale {
            if !(s > 0.0 && s <= 4.0) {
                return Err(err("faults.m5_width_scale", format!("{s} is outside (0, 4]")));
            }
        }
        Ok(())
    }
}
