//! `nlcm check|generate` for the two-stage topologies (main.rs dispatches here on `topology`).

use crate::layout::cell::MAX_ASPECT;
use crate::output::finish;
use crate::params::check_test_faults;
use crate::two_stage::{TsDesign, TsParams, TsSizing};
use std::path::{Path, PathBuf};

/// Aspect ratio of the two-stage's layout with RZ drawn `l_nm` long (the rest as sized).
fn aspect_with_rz(p: &TsParams, z: &TsSizing, l_nm: i64) -> Option<f64> {
    let mut z = z.clone();
    z.passives.get_mut("RZ")?.l_nm = l_nm;
    let d = TsDesign::build(p, &z).ok()?;
    crate::layout::two_stage::build(&d).ok().map(|l| l.aspect_ratio())
}

/// Which field an aspect ratio above 2:1 is to be put on: RZ's length when the cell integrates with RZ
/// one square long (then the longest RZ that still does, on the grid), else the device sizes.
fn aspect_blame(p: &TsParams, z: &TsSizing) -> (String, String) {
    let Some(rz) = z.passives.get("RZ") else { return ("sizing.devices".into(), String::new()) };
    let (mut ok, mut bad) = (rz.w_nm, rz.l_nm);
    if aspect_with_rz(p, z, ok).map_or(true, |a| a > MAX_ASPECT) {
        return ("sizing.devices".into(), " (the devices' sizes as the sizing file gives them)".into());
    }
    // bisection on the 5 nm grid (a bounded count: at most 64 halvings of an i64 range)
    for _ in 0..64 {
        if bad - ok <= crate::params::GRID_NM {
            break;
        }
        let mid = (ok + (bad - ok) / 2) / crate::params::GRID_NM * crate::params::GRID_NM;
        let mid = if mid <= ok { ok + crate::params::GRID_NM } else { mid };
        if aspect_with_rz(p, z, mid).map_or(false, |a| a <= MAX_ASPECT) {
            ok = mid;
        } else {
            bad = mid;
        }
    }
    ("sizing.passives.RZ.l_nm".into(), format!(": RZ {} nm long draws the resistor's row past the cell; at most {ok} nm fits within 2:1", rz.l_nm))
}

#[allow(clippy::too_many_arguments)]
pub fn run(cmd: &str, file: &Path, text: &str, sizing: Option<PathBuf>, out: Option<PathBuf>, hash: bool, area_max: Option<f64>, test_faults: bool) -> Result<(), String> {
    let p = TsParams::from_toml(text).map_err(|e| format!("{}: {e}", file.display()))?;
    check_test_faults(text, test_faults).map_err(|e| format!("{}: {e}", file.display()))?;
    match cmd {
        "check" => {
            if hash {
                println!("{}", p.params_hash());
            } else {
                println!("{}: ok ({} {}, {})", file.display(), p.name, p.topology.as_str(), p.params_hash());
            }
            Ok(())
        }
        "generate" => {
            let sizing_file = sizing.ok_or("--sizing is required")?;
            let out = out.ok_or("--out is required")?;
            let st = std::fs::read_to_string(&sizing_file).map_err(|e| format!("cannot read {}: {e}", sizing_file.display()))?;
            let z = TsSizing::from_toml(&st).map_err(|e| format!("{}: {e}", sizing_file.display()))?;
            z.check_for(&p).map_err(|e| format!("{}: {e}", sizing_file.display()))?;
            let d = TsDesign::build(&p, &z).map_err(|e| e.to_string())?;
            let cell = d.cell_name();
            let mut files: Vec<(String, Vec<u8>)> = vec![(format!("{cell}.spice"), d.spice().into_bytes())];
            // (a sizing the hand analysis made always draws; one that cannot is the sizing's, not the variant's)
            let lay = crate::layout::two_stage::build(&d)
                .map_err(|e| format!("{}: parameter `sizing.devices`: the layout of {cell} cannot be drawn with these sizes: {e}", sizing_file.display()))?;
            // the macro must integrate: 2:1 at most, and within the area row's limit when given (a
            // planted-fault variant is a test input: only the aspect ratio is held on it)
            let mim_um2 = d.elements.iter().find_map(|e| if let crate::two_stage::Element::Mim(c) = e { Some(c.w_nm as f64 * c.l_nm as f64 * 1e-6) } else { None }).unwrap_or(0.0);
            if lay.aspect_ratio() > MAX_ASPECT {
                let (field, why) = aspect_blame(&p, &z);
                return Err(format!(
                    "{}: parameter `{field}`: the layout of {cell} has aspect ratio {:.2} above 2:1{why}",
                    sizing_file.display(),
                    lay.aspect_ratio()
                ));
            }
            if let (Some(max), false) = (area_max, p.faults.any()) {
                if lay.area_um2() > max {
                    return Err(format!(
                        "{}: parameter `load_class_pf`: the layout of {cell} is {:.1} um2, above the area row's limit {max} um2; \
                         its Miller MIM (sizing.passives.CC, set by the load class) alone is {mim_um2:.0} um2",
                        file.display(),
                        lay.area_um2()
                    ));
                }
            }
            files.push((format!("{cell}.cdl"), d.cdl(&lay.cdl_extra()).into_bytes()));
            files.push((format!("{cell}.gds"), lay.to_gds()));
            files.push((format!("{cell}.lef"), crate::lef::lef_text(&lay)?.into_bytes()));
            files.push((format!("{cell}.match.json"), d.match_json().into_bytes()));
            let sheet = crate::xschem::Sheet::two_stage(&d);
            files.push((format!("{cell}.sym"), crate::xschem::symbol(&sheet).into_bytes()));
            files.push((format!("{cell}.sch"), crate::xschem::schematic(&sheet).into_bytes()));
            finish(&out, files, &p.faults.describe())?;
            println!("{cell}: {:.1} um2 ({} x {} um, {} rows)", lay.area_um2(), lay.boundary.w() as f64 / 1e3, lay.boundary.h() as f64 / 1e3, lay.rows);
            println!("{cell}: written to {}", out.display());
            Ok(())
        }
        _ => Err("usage: nlcm generate|check <variant.toml> ...".into()),
    }
}
