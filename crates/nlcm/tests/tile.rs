//! The multi-channel tile (issue 12): bad tile parameters refused naming the field with nothing
//! written; the GDS is hierarchical (the OTA cell referenced once per channel, never copied);
//! every pin on the boundary; LEF parses back; netlists hierarchical; planted faults change the
//! layout only where they say; output deterministic.

use nlcm::design::Design;
use nlcm::params::Params;
use nlcm::sizing::Sizing;
use nlcm::tile::{self, TileParams};
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

fn golden() -> Design {
    let g = root().join("tests/cases/golden");
    let p = Params::from_toml(&std::fs::read_to_string(g.join("golden_ab.toml")).unwrap()).unwrap();
    let s = Sizing::from_toml(&std::fs::read_to_string(g.join("golden_ab.sizing.toml")).unwrap()).unwrap();
    Design::build(&p, &s).unwrap()
}

fn tile_params(extra: &str) -> TileParams {
    let base = std::fs::read_to_string(root().join("tests/cases/tiles/tile_golden.toml")).unwrap();
    TileParams::from_toml(&format!("{base}{extra}")).unwrap()
}

fn header_opt(path: &Path, key: &str) -> Option<String> {
    let text = std::fs::read_to_string(path).unwrap();
    let prefix = format!("# {key}: ");
    text.lines().take_while(|l| l.starts_with('#')).find_map(|l| l.strip_prefix(&prefix).map(str::to_string))
}

fn header(path: &Path, key: &str) -> String {
    header_opt(path, key).unwrap_or_else(|| panic!("{} lacks '# {key}:'", path.display()))
}

/// Every file of tests/cases/bad_tile/ is refused by `nlcm tile` (exit code 2, no panic, the field
/// named, nothing written) and by `nlcm check` on the tile file alone, unless the case needs the OTA
/// cell to be judged (`# check: ok`: the pitch against the OTA's width, the channel's variant).
#[test]
fn bad_tile_parameters_are_refused_with_the_field_named_and_nothing_written() {
    let dir = root().join("tests/cases/bad_tile");
    let g = root().join("tests/cases/golden");
    let mut cases: Vec<PathBuf> = std::fs::read_dir(&dir).unwrap().map(|e| e.unwrap().path()).collect();
    cases.sort();
    assert!(cases.len() >= 30, "only {} bad tile cases", cases.len());
    for path in cases {
        let (want, field) = (header(&path, "expect"), header(&path, "expect-field"));
        let args: Vec<String> = header_opt(&path, "args").map(|a| a.split_whitespace().map(String::from).collect()).unwrap_or_default();
        let out = std::env::temp_dir().join(format!("nlcm-tile-{}-{}", std::process::id(), path.file_stem().unwrap().to_str().unwrap()));
        let _ = std::fs::remove_dir_all(&out);
        let r = Command::new(env!("CARGO_BIN_EXE_nlcm"))
            .arg("tile")
            .arg(&path)
            .args(["--variant", g.join("golden_ab.toml").to_str().unwrap()])
            .args(["--sizing", g.join("golden_ab.sizing.toml").to_str().unwrap()])
            .args(["--iq-ua", "2.5", "--out", out.to_str().unwrap()])
            .args(&args)
            .output()
            .unwrap();
        let stderr = String::from_utf8_lossy(&r.stderr);
        assert_eq!(r.status.code(), Some(2), "{}: exit {:?}: {stderr}", path.display(), r.status);
        assert!(!stderr.contains("panicked"), "{}: {stderr}", path.display());
        assert!(stderr.contains(&format!("parameter `{field}`:")), "{}: error {stderr:?} does not name `{field}`", path.display());
        assert!(stderr.contains(&want), "{}: error {stderr:?} does not contain {want:?}", path.display());
        assert!(!out.exists(), "{}: output folder was written", path.display());
        let r = Command::new(env!("CARGO_BIN_EXE_nlcm")).arg("check").arg(&path).args(&args).output().unwrap();
        let stderr = String::from_utf8_lossy(&r.stderr);
        if header_opt(&path, "check").is_some_and(|c| c.starts_with("ok")) {
            assert!(r.status.success(), "{}: check refused: {stderr}", path.display());
        } else {
            assert_eq!(r.status.code(), Some(2), "{}: check exit {:?}: {stderr}", path.display(), r.status);
            assert!(stderr.contains(&format!("parameter `{field}`:")) && stderr.contains(&want), "{}: check: {stderr}", path.display());
        }
    }
}

#[test]
fn gds_is_hierarchical_with_one_ota_cell_referenced_per_channel() {
    let d = golden();
    let t = tile::build(&tile_params(""), &d, 2.5).unwrap();
    let lib = gds21::GdsLibrary::from_bytes(&t.to_gds()).unwrap();
    let names: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).collect();
    assert_eq!(names, ["nlcm_ota_golden_ab", "nlcm_tile_golden", "nlcm_tile_golden_bank"]);
    let top = lib.structs.iter().find(|s| s.name == "nlcm_tile_golden").unwrap();
    let refs: Vec<&str> = top
        .elems
        .iter()
        .filter_map(|e| match e {
            gds21::GdsElement::GdsStructRef(r) => Some(r.name.as_str()),
            _ => None,
        })
        .collect();
    assert_eq!(refs.iter().filter(|n| **n == "nlcm_ota_golden_ab").count(), 8);
    assert_eq!(refs.iter().filter(|n| **n == "nlcm_tile_golden_bank").count(), 1);
    // no device layer at the top: nothing of the OTA is flattened into it
    let dev = |e: &gds21::GdsElement| matches!(e, gds21::GdsElement::GdsBoundary(b) if [1, 5, 6, 8, 10, 30].contains(&b.layer));
    assert!(!top.elems.iter().any(dev), "device or OTA routing layers drawn at the top level");
    // the OTA structure is the OTA layout itself
    let ota = lib.structs.iter().find(|s| s.name == "nlcm_ota_golden_ab").unwrap();
    assert_eq!(ota.elems.len(), t.ota.geom.rects.len() + t.ota.geom.labels.len());
    assert_eq!(t.to_gds(), tile::build(&tile_params(""), &d, 2.5).unwrap().to_gds(), "deterministic");
    assert!(t.geom.rects.iter().all(|(_, r)| r.on_grid()) && t.bank.geom.rects.iter().all(|(_, r)| r.on_grid()));
}

#[test]
fn every_pin_is_on_the_boundary_and_the_lef_parses_back() {
    let t = tile::build(&tile_params(""), &golden(), 2.5).unwrap();
    let b = t.boundary;
    let want = tile::tile_pins(8);
    for name in &want {
        let shapes: Vec<_> = t.pins.iter().filter(|p| &p.0 == name).collect();
        assert!(!shapes.is_empty(), "no pin shape for {name}");
        for (_, _, r) in shapes {
            let on = r.x0 == b.x0 || r.x1 == b.x1 || r.y0 == b.y0 || r.y1 == b.y1;
            assert!(on, "pin {name} {r:?} is not on the boundary {b:?}");
        }
    }
    let txt = t.lef().unwrap();
    let path = std::env::temp_dir().join(format!("nlcm_tile_{}.lef", std::process::id()));
    std::fs::write(&path, &txt).unwrap();
    let lib = lef21::LefLibrary::open(&path).expect("tile LEF parses with lef21");
    let _ = std::fs::remove_file(&path);
    let m = &lib.macros[0];
    assert_eq!(m.name, "nlcm_tile_golden");
    assert_eq!(m.size.unwrap(), (rust_decimal::Decimal::new(b.w(), 3), rust_decimal::Decimal::new(b.h(), 3)));
    let names: Vec<&str> = m.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, want.iter().map(String::as_str).collect::<Vec<_>>());
}

#[test]
fn netlists_are_hierarchical_with_the_ota_as_a_subcircuit() {
    let d = golden();
    let t = tile::build(&tile_params(""), &d, 2.5).unwrap();
    for (net, sub) in [(t.spice(&d), ".subckt nlcm_ota_golden_ab "), (t.cdl(&d), ".SUBCKT nlcm_ota_golden_ab ")] {
        assert_eq!(net.matches(sub).count(), 1, "{sub}");
        for k in 0..8 {
            assert!(net.contains(&format!("Xch{k} in{k}p in{k}n out{k} ib{k} vdd vss nlcm_ota_golden_ab\n")));
        }
        assert!(net.contains("Xbank ibias vdd ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 nlcm_tile_golden_bank\n"));
    }
    // every bank output one unit, the same as the input diode
    let sp = t.spice(&d);
    for k in 0..8 {
        assert!(sp.contains(&format!("XMO{k} ib{k} bias vdd vdd sg13_lv_pmos w=4u l=8u ng=2 m=1\n")));
    }
    assert!(sp.contains("XMI bias bias vdd vdd sg13_lv_pmos w=4u l=8u ng=2 m=1\n"));
}

#[test]
fn the_bank_is_a_common_centroid() {
    for (n, f) in [(8usize, 2i64), (8, 4), (5, 6)] {
        let o = tile::bank_order(n, f);
        assert_eq!(o.first(), Some(&(n + 1)));
        assert_eq!(o.last(), Some(&(n + 1)));
        let mid = (o.len() as f64 - 1.0) / 2.0;
        for dev in 0..=n {
            let pos: Vec<f64> = o.iter().enumerate().filter(|(_, d)| **d == dev).map(|(i, _)| i as f64).collect();
            assert_eq!(pos.len() as i64, f, "device {dev} has {f} fingers");
            let c = pos.iter().sum::<f64>() / pos.len() as f64;
            assert!((c - mid).abs() < 1e-9, "device {dev}: centroid {c} vs row centre {mid}");
        }
    }
}

#[test]
fn planted_faults_change_only_what_they_name() {
    let d = golden();
    let good = tile::build(&tile_params(""), &d, 2.5).unwrap();
    let open = tile::build(&tile_params("[faults]\nbias_open = 3\n"), &d, 2.5).unwrap();
    let via4 = |t: &tile::Tile| t.geom.rects.iter().filter(|(l, _)| *l == nlcm::tech::VIA4).count();
    assert_eq!(via4(&open), via4(&good) - 1);
    assert_eq!(good.spice(&d), open.spice(&d));
    let swap = tile::build(&tile_params("[faults]\nswap_outputs = [2, 5]\n"), &d, 2.5).unwrap();
    assert_eq!(good.geom.rects, swap.geom.rects);
    assert_ne!(good.geom.labels, swap.geom.labels);
    assert_eq!(good.cdl(&d), swap.cdl(&d));
    let mis = tile::build(&tile_params("[faults]\nbank_missized = true\n"), &d, 2.5).unwrap();
    assert_eq!(good.spice(&d), mis.spice(&d));
    let activ = |t: &tile::Tile| t.bank.geom.rects.iter().filter(|(l, _)| *l == nlcm::tech::ACTIV).map(|(_, r)| r.area()).sum::<i64>();
    assert!(activ(&mis) > activ(&good) * 3 / 2, "bank outputs drawn wider");
}

#[test]
fn ota_pins_sharing_a_column_are_refused_not_shorted() {
    let d = golden();
    let mut ota = nlcm::layout::build(&d);
    // planted: `inn` moved onto `inp`'s column, below it
    let p = ota.pins["inp"];
    ota.pins.insert("inn".into(), p.shift(0, -(p.h() + 2_000)));
    let e = tile::build_with(&tile_params(""), &d, ota, 2.5).err().expect("refused");
    assert!(e.contains("share a column") && e.contains("`in0p`") && e.contains("`in0n`"), "{e}");
}

#[test]
fn the_bank_in_rows_is_a_2d_common_centroid_and_sits_in_the_row() {
    for (n, f, rows) in [(8usize, 2i64, 8usize), (8, 2, 5), (8, 4, 4), (6, 2, 3)] {
        let g = tile::bank_grid(n, f, rows);
        assert_eq!(g.len(), rows);
        let c = g[0].len();
        assert!(g.iter().all(|r| r.len() == c));
        for r in 0..rows {
            let mut rev = g[rows - 1 - r].clone();
            rev.reverse();
            assert_eq!(g[r], rev, "row {r} is not row {} reversed", rows - 1 - r);
        }
        for dev in 0..=n {
            let pos: Vec<(f64, f64)> = g.iter().enumerate().flat_map(|(r, row)| row.iter().enumerate().filter(move |(_, d)| **d == dev).map(move |(i, _)| (i as f64, r as f64))).collect();
            assert_eq!(pos.len() as i64, f);
            let cx = pos.iter().map(|p| p.0).sum::<f64>() / f as f64;
            let cy = pos.iter().map(|p| p.1).sum::<f64>() / f as f64;
            assert!((cx - (c as f64 - 1.0) / 2.0).abs() < 1e-9 && (cy - (rows as f64 - 1.0) / 2.0).abs() < 1e-9, "device {dev}");
        }
    }
    let d = golden();
    let t = tile::build(&tile_params("bank_rows = 8\n"), &d, 2.5).unwrap();
    let (_, bx, by, _) = t.instances.iter().find(|i| i.3 == "bank").unwrap().clone();
    let ota_y = t.instances.iter().find(|i| i.3 == "ch0").unwrap().2;
    assert!(by >= ota_y && by + t.bank.boundary.h() <= ota_y + t.ota.boundary.h(), "bank inside the row's height");
    let xs: Vec<i64> = t.instances.iter().filter(|i| i.3.starts_with("ch")).map(|i| i.1).collect();
    assert!(xs.iter().filter(|x| **x < bx).count() == 4, "bank in the middle slot");
    let sp = t.spice(&d);
    assert!(sp.contains(&format!("XMDUM vdd vdd vdd vdd sg13_lv_pmos w={}u l=8u ng={} m=1\n", 2 * tile::bank_dummies(&t.params), tile::bank_dummies(&t.params))));
}
