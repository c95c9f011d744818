//! `nlcm check|generate` for the two-stage topologies (main.rs dispatches here on `topology`).

use crate::output::write_atomic;
use crate::two_stage::{TsDesign, TsParams, TsSizing};
use std::path::{Path, PathBuf};

pub fn run(cmd: &str, file: &Path, text: &str, sizing: Option<PathBuf>, out: Option<PathBuf>, hash: bool, area_max: Option<f64>) -> Result<(), String> {
    let p = TsParams::from_toml(text).map_err(|e| format!("{}: {e}", file.display()))?;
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
            let d = TsDesign::build(&p, &z).map_err(|e| e.to_string())?;
            z.check_made_from(&p).map_err(|e| format!("{}: {e}", sizing_file.display()))?;
            let cell = d.cell_name();
            let mut files: Vec<(String, Vec<u8>)> = vec![(format!("{cell}.spice"), d.spice().into_bytes())];
            let lay = crate::layout::two_stage::build(&d)?;
            // the macro must integrate: 2:1 at most, and within the area row's limit when given (a
            // planted-fault variant is a test input: only the aspect ratio is held on it)
            let mim_um2 = d.elements.iter().find_map(|e| if let crate::two_stage::Element::Mim(c) = e { Some(c.w_nm as f64 * c.l_nm as f64 * 1e-6) } else { None }).unwrap_or(0.0);
            if lay.aspect_ratio() > crate::layout::cell::MAX_ASPECT {
                return Err(format!("{}: the layout of {cell} has aspect ratio {:.2} above 2:1", file.display(), lay.aspect_ratio()));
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
            println!("{cell}: {:.1} um2 ({} x {} um, {} rows)", lay.area_um2(), lay.boundary.w() as f64 / 1e3, lay.boundary.h() as f64 / 1e3, lay.rows);
            for (name, bytes) in files {
                write_atomic(&out.join(&name), &bytes).map_err(|e| format!("writing {name}: {e}"))?;
            }
            println!("{cell}: written to {}", out.display());
            Ok(())
        }
        _ => Err("usage: nlcm generate|check <variant.toml> ...".into()),
    }
}
