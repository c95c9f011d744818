//! `nlcm generate <variant.toml> --sizing <sizing.toml> --out <dir>`
//! `nlcm check <variant.toml | tile.toml> [--hash]`
//! `nlcm tile <tile.toml> --variant <variant.toml> --sizing <sizing.toml> --iq-ua <channel Iq> --out <dir>`
//!
//! `check` refuses every parameter set that the hand sizing or the design rules cannot build (see
//! params.rs); with `--hash` it prints only the parameter hash that the sizing records and `generate`
//! compares.
//! Writes every view of one variant into <dir>. All inputs are validated before anything is
//! written; the views are written all or none (output.rs `write_views`). A `[faults]` table (a
//! planted fault) is refused unless `--test-faults` is given, and then every view is marked.

use nlcm::design::Design;
use nlcm::output::finish;
use nlcm::params::{check_test_faults, Params, TEST_FAULTS_FLAG};
use nlcm::sizing::Sizing;
use nlcm::{netlist, xschem};
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage: nlcm generate <variant.toml> --sizing <sizing.toml> --out <dir> [--area-max <um2>] [--test-faults]\n       nlcm area <variant.toml> --sizing <sizing.toml>   (the drawn size, no file written)\n       nlcm check <variant.toml | tile.toml> [--hash] [--test-faults]\n       nlcm tile <tile.toml> --variant <variant.toml> --sizing <sizing.toml> --iq-ua <uA> --out <dir> [--test-faults]\n  --test-faults: accept a [faults] table (planted faults: test inputs of tests/cases/ only)";

fn read(path: &PathBuf) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))
}

/// `<file>: <error>` for a refusal of one input file.
fn at<E: std::fmt::Display>(file: &Path) -> impl Fn(E) -> String + '_ {
    move |e| format!("{}: {e}", file.display())
}

/// A tile file (`nlcm check` takes variants and tiles): it has the tile's own keys, no topology.
fn is_tile(text: &str) -> bool {
    toml::from_str::<toml::Table>(text)
        .map(|t| !t.contains_key("topology") && ["channel", "channels", "pitch_nm", "bank_wf_nm"].iter().any(|k| t.contains_key(*k)))
        .unwrap_or(false)
}

/// The NL-CM variant of `file` and the sizing made for it, held to each other (`Sizing::check_for`).
fn variant_and_sizing(file: &PathBuf, sizing_file: &PathBuf, test_faults: bool) -> Result<(Params, Sizing), String> {
    let text = read(file)?;
    let p = Params::from_toml(&text).map_err(at(file))?;
    check_test_faults(&text, test_faults).map_err(at(file))?;
    let s = Sizing::from_toml(&read(sizing_file)?).map_err(at(sizing_file))?;
    s.check_for(&p).map_err(at(sizing_file))?;
    Ok((p, s))
}

fn run(args: &[String]) -> Result<(), String> {
    let mut pos = Vec::new();
    let mut sizing = None;
    let mut out = None;
    let mut hash = false;
    let mut test_faults = false;
    let mut area_max: Option<f64> = None;
    let mut variant = None;
    let mut iq_ua = None;
    let mut i = 0;
    while i < args.len() {
        match args[i].as_str() {
            "--sizing" => {
                sizing = Some(PathBuf::from(args.get(i + 1).ok_or("--sizing needs a file")?));
                i += 1;
            }
            "--out" => {
                out = Some(PathBuf::from(args.get(i + 1).ok_or("--out needs a folder")?));
                i += 1;
            }
            "--hash" => hash = true,
            a if a == TEST_FAULTS_FLAG => test_faults = true,
            "--area-max" => {
                let v = args.get(i + 1).ok_or("--area-max needs a number (um2)")?;
                area_max = Some(v.parse::<f64>().ok().filter(|x| x.is_finite() && *x > 0.0).ok_or(format!("--area-max: {v:?} is not a positive number"))?);
                i += 1;
            }
            "--variant" => {
                variant = Some(PathBuf::from(args.get(i + 1).ok_or("--variant needs a file")?));
                i += 1;
            }
            "--iq-ua" => {
                let v = args.get(i + 1).ok_or("--iq-ua needs a number")?;
                iq_ua = Some(v.parse::<f64>().ok().filter(|x| x.is_finite() && *x > 0.0).ok_or(format!("--iq-ua {v}: not a positive number of uA"))?);
                i += 1;
            }
            a if a.starts_with("--") => return Err(format!("unknown option {a}\n{USAGE}")),
            a => pos.push(a.to_string()),
        }
        i += 1;
    }
    if let Some(file) = pos.get(1).map(PathBuf::from) {
        if pos[0] == "check" || pos[0] == "generate" {
            let text = read(&file)?;
            // the two-stage topologies (issue 11) have their own parameters, sizing and device list
            if nlcm::two_stage::is_two_stage(&text) {
                return nlcm::two_stage_cli::run(pos[0].as_str(), &file, &text, sizing, out, hash, area_max, test_faults);
            }
            // `check` also takes a tile file
            if pos[0] == "check" && is_tile(&text) {
                let tp = nlcm::tile::TileParams::from_toml(&text).map_err(at(&file))?;
                check_test_faults(&text, test_faults).map_err(|e| format!("{}: tile {e}", file.display()))?;
                println!("{}: ok (tile {}, {} x {})", file.display(), tp.name, tp.channels, tp.channel);
                return Ok(());
            }
        }
    }
    match pos.first().map(String::as_str) {
        Some("check") => {
            let file = PathBuf::from(pos.get(1).ok_or(USAGE)?);
            let text = read(&file)?;
            let p = Params::from_toml(&text).map_err(at(&file))?;
            check_test_faults(&text, test_faults).map_err(at(&file))?;
            if hash {
                println!("{}", p.params_hash());
            } else {
                println!("{}: ok ({} {}, {})", file.display(), p.name, p.topology.as_str(), p.params_hash());
            }
            Ok(())
        }
        Some("generate") => {
            let file = PathBuf::from(pos.get(1).ok_or(USAGE)?);
            let sizing_file = sizing.ok_or(format!("--sizing is required\n{USAGE}"))?;
            let out = out.ok_or(format!("--out is required\n{USAGE}"))?;
            let (p, s) = variant_and_sizing(&file, &sizing_file, test_faults)?;
            let d = Design::build(&p, &s).map_err(|e| e.to_string())?;
            let cell = d.cell_name();
            // Build everything in memory first: nothing is written if any view fails.
            let lay = nlcm::layout::build(&d);
            // the macro must integrate: aspect ratio, and the area row's limit when given (the
            // Makefile passes spec/spec.toml's), refused here with the parameter that draws most
            // (a planted-fault variant, made only with --test-faults and marked as such in every view,
            // is a test input whose layout may differ, e.g. M5 halved breaks the NL-CM array: the area
            // row is not held on it, the aspect ratio is)
            let area_max = if p.faults.any() { None } else { area_max };
            nlcm::layout::cell::check_macro(&d, &lay, area_max).map_err(at(&file))?;
            let lef = nlcm::lef::lef_text(&lay)?;
            let files: Vec<(String, Vec<u8>)> = vec![
                (format!("{cell}.spice"), netlist::spice(&d).into_bytes()),
                (format!("{cell}.cdl"), netlist::cdl(&d, &lay.cdl_extra()).into_bytes()),
                (format!("{cell}.gds"), lay.to_gds()),
                (format!("{cell}.lef"), lef.into_bytes()),
                (format!("{cell}.sym"), xschem::symbol(&xschem::Sheet::nlcm(&d)).into_bytes()),
                (format!("{cell}.sch"), xschem::schematic(&xschem::Sheet::nlcm(&d)).into_bytes()),
                (format!("{cell}.match.json"), nlcm::design::matched_sets_json(&d.devices).into_bytes()),
            ];
            finish(&out, files, &p.faults.describe())?;
            println!("{cell}: written to {}", out.display());
            Ok(())
        }
        Some("area") => {
            // the drawn size alone, no file written: the family chooser's area of a candidate (sizing/family.py
            // drawn_area). Refused like `generate` when over 2:1, without the twelve trial layouts of the
            // advice (the chooser only needs to know that the candidate is not drawable).
            let file = PathBuf::from(pos.get(1).ok_or(USAGE)?);
            let sizing_file = sizing.ok_or(format!("--sizing is required\n{USAGE}"))?;
            let (p, s) = variant_and_sizing(&file, &sizing_file, test_faults)?;
            let d = Design::build(&p, &s).map_err(|e| e.to_string())?;
            let lay = nlcm::layout::build(&d);
            let (w, h) = (lay.boundary.w(), lay.boundary.h());
            if lay.aspect_ratio() > nlcm::layout::cell::MAX_ASPECT {
                return Err(format!(
                    "{}: the layout of {} is {:.3} x {:.3} um, aspect ratio {:.2} above {}:1",
                    file.display(), d.cell_name(), w as f64 * 1e-3, h as f64 * 1e-3, lay.aspect_ratio(),
                    nlcm::layout::cell::MAX_ASPECT
                ));
            }
            println!("SIZE {:.3} BY {:.3}", w as f64 * 1e-3, h as f64 * 1e-3);
            Ok(())
        }
        Some("tile") => {
            let file = PathBuf::from(pos.get(1).ok_or(USAGE)?);
            let vfile = variant.ok_or(format!("--variant is required\n{USAGE}"))?;
            let sizing_file = sizing.ok_or(format!("--sizing is required\n{USAGE}"))?;
            let out = out.ok_or(format!("--out is required\n{USAGE}"))?;
            let iq = iq_ua.ok_or(format!("--iq-ua is required\n{USAGE}"))?;
            let ttext = read(&file)?;
            let tp = nlcm::tile::TileParams::from_toml(&ttext).map_err(at(&file))?;
            check_test_faults(&ttext, test_faults).map_err(|e| format!("{}: tile {e}", file.display()))?;
            let (p, s) = variant_and_sizing(&vfile, &sizing_file, test_faults)?;
            let d = Design::build(&p, &s).map_err(|e| e.to_string())?;
            let t = nlcm::tile::build(&tp, &d, iq).map_err(at(&file))?;
            let cell = tp.cell();
            // everything in memory first: nothing is written if any view fails
            let files: Vec<(String, Vec<u8>)> = vec![
                (format!("{cell}.spice"), t.spice(&d).into_bytes()),
                (format!("{cell}.cdl"), t.cdl(&d).into_bytes()),
                (format!("{cell}.gds"), t.to_gds()),
                (format!("{cell}.lef"), t.lef()?.into_bytes()),
                (format!("{cell}.json"), t.report_json().into_bytes()),
                (format!("{cell}.sym"), t.symbol().into_bytes()),
                (format!("{cell}_rails.spice"), t.spice_rails(&d).into_bytes()),
            ];
            let mut faults = tp.faults.describe();
            faults.extend(p.faults.describe().into_iter().map(|f| format!("channel {f}")));
            finish(&out, files, &faults)?;
            let r = &t.report;
            println!(
                "{cell}: {:.3} x {:.3} um = {:.0} um2 ({:.0} um2 per channel, OTA {:.0} um2); IR drop {:.2} uV quiescent, {:.3} mV at the peak; written to {}",
                r.width_um, r.height_um, r.area_um2, r.area_per_channel_um2, r.ota_area_um2, r.ir_quiescent_uv, r.ir_peak_mv, out.display()
            );
            Ok(())
        }
        _ => Err(USAGE.into()),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("nlcm: error: {e}");
            ExitCode::from(2)
        }
    }
}
