//! Sizing TOML written by the hand analysis (sizing/nlcm_hand.py). Widths are computed there, never typed
//! into a variant; the generator only checks them against the model and drawing limits.

use crate::params::{check_finger_width, check_length, err, ParamError, Params};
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

#[derive(Debug, Clone, Deserialize)]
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
pub struct Sizing {
    /// Name of the variant this sizing was computed for.
    pub variant: String,
    /// Cascode ratio actually used (from eq. 6 with the body-effect correction, or as given).
    pub x: f64,
    /// `Params::params_hash` of the variant the sizing was computed from (`nlcm check --hash`).
    #[serde(default)]
    pub params_hash: Option<String>,
    /// Devices by schematic name: M1 M2 M3 M4 M3C M4C M5 M6 M7 M8 MT MB (and MD for dummies).
    pub devices: BTreeMap<String, DeviceSize>,
}

impl Sizing {
    pub fn from_toml(text: &str) -> Result<Sizing, ParamError> {
        let s: Sizing = toml::from_str(text)
            .map_err(|e| ParamError { field: "sizing".into(), message: e.message().to_string() })?;
        for (name, d) in &s.devices {
            // (check_length includes the grid)
            check_mos_size(name, d.wf_nm, d.l_nm, d.ng, d.m, 64)?;
        }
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
}
