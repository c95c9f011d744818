//! Layout generator tests: grid, determinism, golden shape statistics, LEF parse-back, and a sweep
//! of sizings (K = 1 and 2, ng 1..16, wf 0.15..10 um, L 0.13..10 um) that must all build.
//! Regenerate the golden with `UPDATE_GOLDEN=1 cargo test --test layout_gen`.

use nlcm::design::Design;
use nlcm::layout::{self, Layout};
use nlcm::params::Params;
use nlcm::sizing::{DeviceSize, Sizing};
use nlcm::tech::*;
use std::collections::BTreeMap;
use std::path::PathBuf;

fn cases() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases")
}

fn golden_design() -> Design {
    let p = Params::from_toml(&std::fs::read_to_string(cases().join("layout_golden_variant.toml")).unwrap()).unwrap();
    let mut s = Sizing::from_toml(&std::fs::read_to_string(cases().join("layout_golden_sizing.toml")).unwrap()).unwrap();
    s.variant = p.name.clone();
    Design::build(&p, &s).unwrap()
}

fn stats(l: &Layout) -> String {
    let mut per: BTreeMap<String, (usize, i64)> = BTreeMap::new();
    for (ly, r) in &l.geom.rects {
        let e = per.entry(format!("{}/{}", ly.0, ly.1)).or_default();
        e.0 += 1;
        e.1 += r.area();
    }
    let mut s = format!("boundary {} x {} nm\n", l.boundary.w(), l.boundary.h());
    for (k, (n, a)) in per {
        s += &format!("{k}: {n} rects, {a} nm2 (sum of rectangles)\n");
    }
    for lb in &l.geom.labels {
        s += &format!("label {}/{} {} at {},{}\n", lb.layer.0, lb.layer.1, lb.text, lb.x, lb.y);
    }
    s
}

#[test]
fn golden_shape_statistics() {
    let l = layout::build(&golden_design());
    let got = stats(&l);
    let path = cases().join("layout_golden_stats.txt");
    if std::env::var("UPDATE_GOLDEN").is_ok() {
        std::fs::write(&path, &got).unwrap();
    }
    let want = std::fs::read_to_string(&path).expect("golden missing: run with UPDATE_GOLDEN=1");
    assert_eq!(got, want, "layout statistics changed; if intended, UPDATE_GOLDEN=1 cargo test --test layout_gen");
}

#[test]
fn deterministic_bytes_and_grid() {
    let d = golden_design();
    let a = layout::build(&d);
    let b = layout::build(&d);
    assert_eq!(a.to_gds(), b.to_gds(), "same input, same GDS bytes");
    assert!(a.geom.rects.iter().all(|(_, r)| r.on_grid()), "every rectangle on the 5 nm grid");
    assert!(a.geom.labels.iter().all(|l| l.x % GRID == 0 && l.y % GRID == 0));
    // everything inside the prBoundary at the origin
    let bb = a.boundary;
    assert_eq!((bb.x0, bb.y0), (0, 0));
    assert!(a.geom.rects.iter().all(|(_, r)| r.x0 >= 0 && r.y0 >= 0 && r.x1 <= bb.x1 && r.y1 <= bb.y1));
    // six pins, each drawing + pin + text on Metal3
    assert_eq!(a.pins.len(), 6);
    for (n, r) in &a.pins {
        assert!(a.geom.rects.contains(&(METAL3, *r)) && a.geom.rects.contains(&(METAL3_PIN, *r)), "{n}");
        assert!(a.geom.labels.iter().any(|l| &l.text == n && l.layer == METAL3_TEXT), "{n}");
    }
    // drawn gate area equals the netlist's W x L for every device
    for dev in &d.devices {
        assert_eq!(a.gate_area[&dev.name], dev.w_total_nm() * dev.m * dev.l_nm, "{}", dev.name);
    }
}

#[test]
fn gds_reads_back() {
    let l = layout::build(&golden_design());
    let lib = gds21::GdsLibrary::from_bytes(&l.to_gds()).unwrap();
    assert_eq!(lib.structs.len(), 1);
    assert_eq!(lib.structs[0].name, l.cell);
    assert_eq!(lib.structs[0].elems.len(), l.geom.rects.len() + l.geom.labels.len());
}

#[test]
fn lef_parses_back_with_lef21() {
    let l = layout::build(&golden_design());
    let txt = nlcm::lef::lef_text(&l).unwrap();
    assert!(!txt.contains(&format!("MACRO {} ;", l.cell)), "pre.2 writer's stray semicolon removed");
    // lef21 pre.2 parses from a file only
    let path = std::env::temp_dir().join(format!("nlcm_layout_gen_{}.lef", std::process::id()));
    std::fs::write(&path, &txt).unwrap();
    let lib = lef21::LefLibrary::open(&path).expect("our LEF parses with lef21");
    let _ = std::fs::remove_file(&path);
    let m = &lib.macros[0];
    assert_eq!(m.name, l.cell);
    let (w, h) = m.size.unwrap();
    assert_eq!(w, rust_decimal::Decimal::new(l.boundary.w(), 3));
    assert_eq!(h, rust_decimal::Decimal::new(l.boundary.h(), 3));
    let names: Vec<&str> = m.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, nlcm::design::PINS);
    assert!(m.pins.iter().all(|p| p.direction.is_some() && p.use_.is_some()));
    assert!(m.obs.iter().any(|o| o.layer_name == "Metal1"));
}

/// A sizing with every device set to (wf, l, ng), lengths kept legal by the variant rules.
fn sweep_design(k: f64, wf: i64, l: i64, ng: i64) -> Design {
    let mut p = Params::from_toml(&std::fs::read_to_string(cases().join("layout_golden_variant.toml")).unwrap()).unwrap();
    p.mirror_ratio_k = k;
    let base = Sizing::from_toml(&std::fs::read_to_string(cases().join("layout_golden_sizing.toml")).unwrap()).unwrap();
    let mut devices = BTreeMap::new();
    for (name, _) in base.devices {
        let ng_d = if name == "M5" || name == "M6" { ng * k as i64 } else { ng };
        devices.insert(name, DeviceSize { wf_nm: wf, l_nm: l, ng: ng_d, m: 1 });
    }
    let s = Sizing { variant: p.name.clone(), x: 1.0, params_hash: None, content_hash: None, predicted: Default::default(), devices, computed_content_hash: String::new() };
    Design::build(&p, &s).unwrap()
}

#[test]
fn sizing_sweep_builds_on_grid() {
    for (k, wf, l, ng) in [
        (1.0, 150, 130, 1),
        (2.0, 150, 130, 16),
        (1.0, 10_000, 10_000, 1),
        (2.0, 300, 130, 3),
        (1.0, 295, 500, 5),
        (2.0, 2_000, 1_000, 8),
        (1.0, 10_000, 130, 16),
    ] {
        let d = sweep_design(k, wf, l, ng);
        let lay = layout::build(&d);
        assert!(lay.geom.rects.iter().all(|(_, r)| r.on_grid() && r.w() > 0 && r.h() > 0), "{k} {wf} {l} {ng}");
        for dev in &d.devices {
            assert_eq!(lay.gate_area[&dev.name], dev.w_total_nm() * dev.l_nm, "{} in {k} {wf} {l} {ng}", dev.name);
        }
        assert_eq!(lay.pins.len(), 6);
    }
}
