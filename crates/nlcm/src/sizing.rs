//! Sizing TOML written by the hand analysis (sizing/nlcm_hand.py). Widths are computed there, never typed
//! into a variant; the generator only checks them against the model and drawing limits.

use crate::params::{check_finger_width, check_grid, ParamError, Params};
use serde::Deserialize;
use std::collections::BTreeMap;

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
            check_finger_width(&format!("sizing.devices.{name}.wf_nm"), d.wf_nm)?;
            crate::params::check_length(&format!("sizing.devices.{name}.l_nm"), d.l_nm)?;
            check_grid(&format!("sizing.devices.{name}.l_nm"), d.l_nm)?;
            if !(1..=64).contains(&d.ng) {
                return Err(ParamError { field: format!("sizing.devices.{name}.ng"), message: format!("{} is outside 1..64", d.ng) });
            }
            if !(1..=64).contains(&d.m) {
                return Err(ParamError { field: format!("sizing.devices.{name}.m"), message: format!("{} is outside 1..64", d.m) });
            }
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
