//! `nlcm check|generate` for the two-stage topologies (main.rs dispatches here on `topology`).

use crate::output::write_atomic;
use crate::two_stage::{TsDesign, TsParams, TsSizing};
use std::path::{Path, PathBuf};

pub fn run(cmd: &str, file: &Path, text: &str, sizing: Option<PathBuf>, out: Option<PathBuf>, hash: bool) -> Result<(), String> {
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
            files.push((format!("{cell}.cdl"), d.cdl(&lay.cdl_extra()).into_bytes()));
            files.push((format!("{cell}.gds"), lay.to_gds()));
            files.push((format!("{cell}.lef"), crate::lef::lef_text(&lay)?.into_bytes()));
            files.push((format!("{cell}.match.json"), d.match_json().into_bytes()));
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
