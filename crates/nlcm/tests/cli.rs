//! Command-line behaviour: bad input is refused with the field named and nothing written; the
//! netlists are deterministic and equal to the golden files in tests/cases/golden.

use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

fn nlcm() -> Command {
    Command::new(env!("CARGO_BIN_EXE_nlcm"))
}

/// Value of the header comment `# <key>: <value>` among a case file's leading comment lines.
fn header(path: &Path, key: &str) -> Option<String> {
    let text = std::fs::read_to_string(path).unwrap();
    let prefix = format!("# {key}: ");
    text.lines().take_while(|l| l.starts_with('#')).find_map(|l| l.strip_prefix(&prefix).map(str::to_string))
}

fn expectation(path: &Path) -> String {
    header(path, "expect").unwrap_or_else(|| panic!("{} lacks '# expect:'", path.display()))
}

fn scratch(name: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("nlcm-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    d
}

/// Extra command-line arguments of a case (`# args: --test-faults`), none when the header is absent.
fn case_args(path: &Path) -> Vec<String> {
    header(path, "args").map(|a| a.split_whitespace().map(String::from).collect()).unwrap_or_default()
}

/// A refusal as every bad input must be refused: exit code 2 (not 1, not a signal), no panic, the
/// field named as `parameter `<field>``, nothing on stdout.
fn assert_refused(r: &std::process::Output, what: &str, field: &str) -> String {
    let stderr = String::from_utf8_lossy(&r.stderr).to_string();
    assert_eq!(r.status.code(), Some(2), "{what}: exit {:?}, stderr {stderr:?}", r.status);
    assert!(!stderr.contains("panicked") && !stderr.contains("RUST_BACKTRACE"), "{what}: panic: {stderr}");
    assert!(stderr.contains(&format!("parameter `{field}`:")), "{what}: error {stderr:?} does not name `{field}`");
    assert!(r.stdout.is_empty(), "{what}: printed on stdout: {}", String::from_utf8_lossy(&r.stdout));
    stderr
}

#[test]
fn bad_parameters_are_refused_with_the_field_named_and_nothing_written() {
    let dir = root().join("tests/cases/bad");
    let sizing = root().join("tests/cases/golden/golden_ab.sizing.toml");
    let mut n = 0;
    let mut entries: Vec<_> = std::fs::read_dir(&dir).unwrap().map(|e| e.unwrap().path()).collect();
    entries.sort();
    for path in entries {
        let want = expectation(&path);
        let field = header(&path, "expect-field").unwrap_or_else(|| panic!("{} lacks '# expect-field:'", path.display()));
        let args = case_args(&path);
        // `nlcm check` refuses it, naming the field
        let r = nlcm().arg("check").arg(&path).args(&args).output().unwrap();
        let what = format!("check {}", path.display());
        let stderr = assert_refused(&r, &what, &field);
        assert!(stderr.contains(&want), "{what}: error {stderr:?} does not contain {want:?}");
        // `nlcm generate` refuses it and writes nothing: no output folder is created ...
        let out = scratch(path.file_stem().unwrap().to_str().unwrap());
        let r = nlcm().arg("generate").arg(&path).arg("--sizing").arg(&sizing).arg("--out").arg(&out).args(&args).output().unwrap();
        let what = format!("generate {}", path.display());
        let stderr = assert_refused(&r, &what, &field);
        assert!(stderr.contains(&want), "{what}: error {stderr:?} does not contain {want:?}");
        assert!(!out.exists(), "{}: output folder was written", path.display());
        // ... and an existing empty one stays empty
        std::fs::create_dir_all(&out).unwrap();
        let r = nlcm().arg("generate").arg(&path).arg("--sizing").arg(&sizing).arg("--out").arg(&out).args(&args).output().unwrap();
        assert_eq!(r.status.code(), Some(2));
        let left: Vec<_> = std::fs::read_dir(&out).unwrap().map(|e| e.unwrap().file_name()).collect();
        assert!(left.is_empty(), "{}: generate wrote {left:?}", path.display());
        std::fs::remove_dir_all(&out).unwrap();
        n += 1;
    }
    assert!(n >= 100, "only {n} bad-input cases");
}

/// Hand-edited sizing files (tests/cases/bad_sizing/): each is refused by `generate` naming the device
/// and key, with nothing written. Header `# variant: <file>` (repository path) names the variant it is
/// given with (default tests/cases/golden/golden_ab.toml); `# args:` extra arguments.
#[test]
fn bad_sizing_files_are_refused_naming_device_and_key() {
    let dir = root().join("tests/cases/bad_sizing");
    let mut cases: Vec<PathBuf> = std::fs::read_dir(&dir).unwrap().map(|e| e.unwrap().path()).collect();
    cases.sort();
    let mut n = 0;
    for path in cases {
        let want = expectation(&path);
        let field = header(&path, "expect-field").unwrap_or_else(|| panic!("{} lacks '# expect-field:'", path.display()));
        let variant = root().join(header(&path, "variant").unwrap_or_else(|| "tests/cases/golden/golden_ab.toml".into()));
        let out = scratch(&format!("bad-sizing-{}", path.file_stem().unwrap().to_str().unwrap()));
        let r = nlcm().arg("generate").arg(&variant).arg("--sizing").arg(&path).arg("--out").arg(&out).args(case_args(&path)).output().unwrap();
        let what = format!("generate with {}", path.display());
        let stderr = assert_refused(&r, &what, &field);
        assert!(stderr.contains(&want), "{what}: error {stderr:?} does not contain {want:?}");
        assert!(stderr.contains(path.file_name().unwrap().to_str().unwrap()), "{what}: the sizing file is not named: {stderr}");
        assert!(!out.exists(), "{what}: output folder was written");
        n += 1;
    }
    assert!(n >= 20, "only {n} bad sizing cases");
}

#[test]
fn every_committed_variant_passes_check() {
    let mut files = Vec::new();
    for d in ["variants", "variants/family", "variants/compare", "tests/cases/variants", "tests/cases/golden"] {
        for e in std::fs::read_dir(root().join(d)).unwrap() {
            let p = e.unwrap().path();
            let name = p.file_name().unwrap().to_string_lossy().to_string();
            if name.ends_with(".toml") && !name.ends_with(".sizing.toml") {
                files.push(p);
            }
        }
    }
    files.push(root().join("tests/cases/layout_golden_variant.toml"));
    assert!(files.len() >= 18, "{files:?}");
    for p in files {
        let planted = std::fs::read_to_string(&p).unwrap().lines().any(|l| l.trim() == "[faults]");
        // a planted fault is a test input: only under tests/cases/, and only with --test-faults
        let r = nlcm().arg("check").arg(&p).args(planted.then_some("--test-faults")).output().unwrap();
        assert!(r.status.success(), "{} refused: {}", p.display(), String::from_utf8_lossy(&r.stderr));
        if planted {
            assert!(p.starts_with(root().join("tests/cases")), "{}: a [faults] table outside tests/cases/", p.display());
            let r = nlcm().arg("check").arg(&p).output().unwrap();
            assert_refused(&r, &format!("check {} without --test-faults", p.display()), "faults");
        }
    }
}

fn hash_of(path: &Path) -> String {
    let r = nlcm().arg("check").arg(path).arg("--hash").arg("--test-faults").output().unwrap();
    assert!(r.status.success(), "{}", String::from_utf8_lossy(&r.stderr));
    let h = String::from_utf8(r.stdout).unwrap().trim().to_string();
    assert!(h.starts_with("fnv1a64:") && h.len() == 24, "{h}");
    h
}

#[test]
fn params_hash_ignores_form_and_faults_but_not_values() {
    let g = root().join("tests/cases/golden/golden_ab.toml");
    let base = hash_of(&g);
    let text = std::fs::read_to_string(&g).unwrap();
    let d = scratch("hash");
    std::fs::create_dir_all(&d).unwrap();
    // comments, blank lines, spacing, key order and number spelling do not matter; faults do not either
    // (the generator applies them on top of a sizing; the layout fault stands for any)
    let mut lines: Vec<String> = text
        .lines()
        .filter(|l| !l.trim_start().starts_with('#') && !l.trim().is_empty())
        .map(|l| l.split('#').next().unwrap().replace(" = ", "=").replace("1_000_000", "1000000"))
        .collect();
    let head: Vec<String> = lines.iter().take_while(|l| !l.starts_with('[')).cloned().collect();
    let rest: Vec<String> = lines.split_off(head.len());
    let mut head_rev = head.clone();
    head_rev.reverse();
    let same = format!("{}\n{}\n[faults]\nlayout = \"cap_node_a\"\n", head_rev.join("\n"), rest.join("\n"));
    let p = d.join("same.toml");
    std::fs::write(&p, &same).unwrap();
    assert_eq!(hash_of(&p), base, "{same}");
    for (from, to) in [("tail_current_pa = 1_000_000", "tail_current_pa = 1_000_005"), ("load_class_pf = 160", "load_class_pf = 47"), ("input = 2000", "input = 2005")] {
        assert!(text.contains(from), "{from}");
        let p = d.join("other.toml");
        std::fs::write(&p, text.replace(from, to)).unwrap();
        assert_ne!(hash_of(&p), base, "{to}");
    }
    std::fs::remove_dir_all(&d).unwrap();
}

#[test]
fn stale_sizing_is_refused_naming_both_hashes() {
    let g = root().join("tests/cases/golden");
    let sizing = g.join("golden_ab.sizing.toml");
    let d = scratch("stale");
    std::fs::create_dir_all(&d).unwrap();
    let variant = d.join("golden_ab.toml");
    let text = std::fs::read_to_string(g.join("golden_ab.toml")).unwrap();
    // the user changed 2Ib after sizing: same name, other parameters
    std::fs::write(&variant, text.replace("tail_current_pa = 1_000_000", "tail_current_pa = 1_200_000")).unwrap();
    let old = hash_of(&g.join("golden_ab.toml"));
    let new = hash_of(&variant);
    assert!(std::fs::read_to_string(&sizing).unwrap().contains(&format!("params_hash = \"{old}\"")));
    let out = d.join("out");
    let r = nlcm().arg("generate").arg(&variant).arg("--sizing").arg(&sizing).arg("--out").arg(&out).output().unwrap();
    let stderr = String::from_utf8_lossy(&r.stderr);
    assert!(!r.status.success());
    assert!(stderr.contains("sizing.params_hash") && stderr.contains(&old) && stderr.contains(&new), "{stderr}");
    assert!(stderr.contains("re-run"), "{stderr}");
    assert!(!out.exists());
    // a sizing that records no hash at all is refused too
    let unhashed = d.join("unhashed.sizing.toml");
    let st = std::fs::read_to_string(&sizing).unwrap();
    std::fs::write(&unhashed, st.lines().filter(|l| !l.starts_with("params_hash")).collect::<Vec<_>>().join("\n")).unwrap();
    let r = nlcm().arg("generate").arg(g.join("golden_ab.toml")).arg("--sizing").arg(&unhashed).arg("--out").arg(&out).output().unwrap();
    let stderr = String::from_utf8_lossy(&r.stderr);
    assert!(!r.status.success());
    assert!(stderr.contains("sizing.params_hash") && stderr.contains("missing"), "{stderr}");
    assert!(!out.exists());
    std::fs::remove_dir_all(&d).unwrap();
}

#[test]
fn sizing_for_another_variant_is_refused() {
    let variant = root().join("tests/cases/golden/golden_a.toml");
    let sizing = root().join("tests/cases/golden/golden_ab.sizing.toml");
    let out = scratch("mismatch");
    let r = nlcm().arg("generate").arg(&variant).arg("--sizing").arg(&sizing).arg("--out").arg(&out).output().unwrap();
    assert!(!r.status.success());
    assert!(String::from_utf8_lossy(&r.stderr).contains("sizing.variant"));
    assert!(!out.exists());
}

#[test]
fn netlists_match_golden_and_are_deterministic() {
    for v in ["golden_ab", "golden_a"] {
        let g = root().join("tests/cases/golden");
        let mut runs = Vec::new();
        for i in 0..2 {
            let out = scratch(&format!("{v}-{i}"));
            let r = nlcm()
                .arg("generate")
                .arg(g.join(format!("{v}.toml")))
                .arg("--sizing")
                .arg(g.join(format!("{v}.sizing.toml")))
                .arg("--out")
                .arg(&out)
                .output()
                .unwrap();
            assert!(r.status.success(), "{}", String::from_utf8_lossy(&r.stderr));
            runs.push(out);
        }
        for ext in ["spice", "cdl"] {
            let name = format!("nlcm_ota_{v}.{ext}");
            let a = std::fs::read(runs[0].join(&name)).unwrap();
            let b = std::fs::read(runs[1].join(&name)).unwrap();
            assert_eq!(a, b, "{name} differs between two runs");
            let golden = std::fs::read_to_string(g.join(&name)).unwrap();
            assert_eq!(String::from_utf8(a).unwrap(), golden, "{name} differs from tests/cases/golden (regenerate on purpose only)");
        }
        for e in std::fs::read_dir(&runs[0]).unwrap() {
            let n = e.unwrap().file_name().to_string_lossy().to_string();
            assert!(!n.ends_with(".tmp"), "leftover {n}");
        }
    }
}

/// The area row's limit is held at generate time (the Makefile passes spec/spec.toml's): above it,
/// generate refuses, names the length parameter that draws the largest gate area, writes nothing.
#[test]
fn generate_refuses_a_layout_above_the_area_limit() {
    let g = root().join("tests/cases/golden");
    for (max, ok) in [(100.0, false), (1.0e5, true)] {
        let out = scratch(&format!("area-{max}"));
        let r = nlcm()
            .arg("generate")
            .arg(g.join("golden_ab.toml"))
            .arg("--sizing")
            .arg(g.join("golden_ab.sizing.toml"))
            .arg("--out")
            .arg(&out)
            .arg("--area-max")
            .arg(format!("{max}"))
            .output()
            .unwrap();
        let err = String::from_utf8_lossy(&r.stderr);
        assert_eq!(r.status.success(), ok, "{err}");
        if !ok {
            assert!(err.contains("parameter `lengths_nm.") && err.contains("above the area row's limit 100 um2"), "{err}");
            assert!(!out.exists() || std::fs::read_dir(&out).unwrap().next().is_none(), "nothing written");
        }
    }
}

/// `text` as a sizing file of variant `name` made from parameters `params_hash`, its content hash
/// recomputed (what the hand sizing would write for a variant of that name with the same sizes).
fn reseal(text: &str, name: &str, params_hash: &str) -> String {
    let body: String = text
        .lines()
        .map(|l| {
            if l.starts_with("variant = ") {
                format!("variant = \"{name}\"")
            } else if l.starts_with("params_hash = ") {
                format!("params_hash = \"{params_hash}\"")
            } else {
                l.to_string()
            }
        })
        .filter(|l| !l.starts_with("content_hash = "))
        .collect::<Vec<_>>()
        .join("\n")
        + "\n";
    let h = nlcm::sizing::content_hash(&toml::from_str(&body).unwrap());
    body.replacen(&format!("params_hash = \"{params_hash}\"\n"), &format!("params_hash = \"{params_hash}\"\ncontent_hash = \"{h}\"\n"), 1)
}

/// A name of exactly the limit (200 bytes) goes through check and generate, every file name within 255
/// bytes; the longest name the flow builds around it too.
#[test]
fn a_name_at_the_limit_is_generated() {
    let g = root().join("tests/cases/golden");
    let d = scratch("name-limit");
    std::fs::create_dir_all(&d).unwrap();
    let name = "n".repeat(nlcm::params::NAME_MAX);
    let variant = d.join("v.toml");
    std::fs::write(&variant, std::fs::read_to_string(g.join("golden_ab.toml")).unwrap().replace("name = \"golden_ab\"", &format!("name = \"{name}\""))).unwrap();
    let h = hash_of(&variant);
    let sizing = d.join("s.toml");
    std::fs::write(&sizing, reseal(&std::fs::read_to_string(g.join("golden_ab.sizing.toml")).unwrap(), &name, &h)).unwrap();
    let out = d.join("out");
    let r = nlcm().arg("generate").arg(&variant).arg("--sizing").arg(&sizing).arg("--out").arg(&out).output().unwrap();
    assert!(r.status.success(), "{}", String::from_utf8_lossy(&r.stderr));
    let names: Vec<String> = std::fs::read_dir(&out).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().to_string()).collect();
    assert_eq!(names.len(), 7, "{names:?}");
    for n in &names {
        assert!(n.len() <= 255 && !n.starts_with('.'), "{n}");
    }
    let longest = format!(".nlcm_ota_{name}_class_a_probe.spice.XXXXXXXX.tmp");
    assert_eq!(longest.len(), name.len() + nlcm::params::NAME_WRAP_MAX);
    assert!(longest.len() <= nlcm::params::FILE_NAME_MAX);
    std::fs::remove_dir_all(&d).unwrap();
}

/// The views are written all or none: when one cannot be put in place (here a folder of the view's
/// name is in the way), none is left in the output folder, nor the temporary folder.
#[test]
fn views_are_written_all_or_none() {
    let g = root().join("tests/cases/golden");
    let out = scratch("all-or-none");
    std::fs::create_dir_all(out.join("nlcm_ota_golden_ab.lef/in_the_way")).unwrap();
    let r = nlcm().arg("generate").arg(g.join("golden_ab.toml")).arg("--sizing").arg(g.join("golden_ab.sizing.toml")).arg("--out").arg(&out).output().unwrap();
    let err = String::from_utf8_lossy(&r.stderr);
    assert_eq!(r.status.code(), Some(2), "{err}");
    assert!(err.contains("nothing written") && !err.contains("panicked"), "{err}");
    let left: Vec<String> = std::fs::read_dir(&out).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().to_string()).collect();
    assert_eq!(left, vec!["nlcm_ota_golden_ab.lef".to_string()], "{err}");
    std::fs::remove_dir_all(&out).unwrap();
    // into a folder that does not exist yet: it is made, and no temporary stays
    let r = nlcm().arg("generate").arg(g.join("golden_ab.toml")).arg("--sizing").arg(g.join("golden_ab.sizing.toml")).arg("--out").arg(&out).output().unwrap();
    assert!(r.status.success());
    assert!(std::fs::read_dir(&out).unwrap().all(|e| !e.unwrap().file_name().to_string_lossy().starts_with('.')));
    std::fs::remove_dir_all(&out).unwrap();
}

/// A [faults] table is a test input: refused without --test-faults (by check and generate, nothing
/// written), and with it every view says that the cell carries a planted fault; a cell without one
/// says nothing of the kind. NL-CM, two-stage and tile.
#[test]
fn planted_faults_need_the_flag_and_are_marked_in_every_view() {
    let g = root().join("tests/cases/golden");
    let ts = root().join("designs/two_stage");
    let d = scratch("planted");
    std::fs::create_dir_all(&d).unwrap();
    let ab = d.join("ab.toml");
    // (a layout fault the generator still draws; the bench faults are damages on copies of the netlists,
    // tests/faults/bench/)
    std::fs::write(&ab, std::fs::read_to_string(g.join("golden_ab.toml")).unwrap() + "\n[faults]\nlayout = \"cap_node_a\"\n").unwrap();
    // the two-stage draws no planted fault any more: a key of its [faults] table is refused, flag or not
    let two = d.join("ts.toml");
    std::fs::write(&two, std::fs::read_to_string(ts.join("variants/ts_cl160.toml")).unwrap() + "\n[faults]\ncc_side_scale = 0.5\n").unwrap();
    let r = nlcm().arg("check").arg(&two).arg("--test-faults").output().unwrap();
    assert_refused(&r, "a two-stage [faults] key with --test-faults", "faults.cc_side_scale");
    for (v, s, cell, named) in [(&ab, g.join("golden_ab.sizing.toml"), "nlcm_ota_golden_ab", "layout=cap_node_a")] {
        let r = nlcm().arg("check").arg(v).output().unwrap();
        assert_refused(&r, "check without --test-faults", "faults");
        let out = d.join(format!("{cell}-refused"));
        let r = nlcm().arg("generate").arg(v).arg("--sizing").arg(&s).arg("--out").arg(&out).output().unwrap();
        assert_refused(&r, "generate without --test-faults", "faults");
        assert!(!out.exists());
        let out = d.join(cell);
        let r = nlcm().arg("generate").arg(v).arg("--sizing").arg(&s).arg("--out").arg(&out).arg("--test-faults").output().unwrap();
        assert!(r.status.success(), "{}", String::from_utf8_lossy(&r.stderr));
        for ext in ["spice", "cdl", "lef", "gds", "sym", "sch", "match.json"] {
            let bytes = std::fs::read(out.join(format!("{cell}.{ext}"))).unwrap();
            let text = String::from_utf8_lossy(&bytes);
            assert!(text.contains("PLANTED FAULT") || text.contains("planted_fault"), "{cell}.{ext} is not marked");
            assert!(text.contains(named), "{cell}.{ext} does not name the fault");
            match ext {
                "spice" | "cdl" => assert!(text.starts_with("* PLANTED FAULT"), "{ext}"),
                "lef" => assert!(text.starts_with("# PLANTED FAULT"), "{ext}"),
                _ => {}
            }
        }
        // the GDS still reads, with the mark as a property of its prBoundary
        let lib = gds21::GdsLibrary::load(out.join(format!("{cell}.gds"))).unwrap();
        let marked = lib.structs.iter().flat_map(|s| &s.elems).any(|e| matches!(e, gds21::GdsElement::GdsBoundary(b) if b.properties.iter().any(|p| p.value.contains("PLANTED FAULT"))));
        assert!(marked, "{cell}.gds");
    }
    // unmarked without a fault
    let out = d.join("clean");
    let r = nlcm().arg("generate").arg(g.join("golden_ab.toml")).arg("--sizing").arg(g.join("golden_ab.sizing.toml")).arg("--out").arg(&out).output().unwrap();
    assert!(r.status.success());
    for e in std::fs::read_dir(&out).unwrap() {
        let text = String::from_utf8_lossy(&std::fs::read(e.unwrap().path()).unwrap()).to_string();
        assert!(!text.contains("PLANTED FAULT") && !text.contains("planted_fault"));
    }
    // the tile: its own [faults] table needs the flag, and marks the tile's views
    let tile = d.join("tile.toml");
    std::fs::write(&tile, std::fs::read_to_string(root().join("tests/cases/tiles/tile_golden.toml")).unwrap() + "\n[faults]\nbias_open = 3\n").unwrap();
    let run = |flag: bool, out: &Path| {
        nlcm()
            .arg("tile")
            .arg(&tile)
            .args(["--variant", g.join("golden_ab.toml").to_str().unwrap(), "--sizing", g.join("golden_ab.sizing.toml").to_str().unwrap()])
            .args(["--iq-ua", "2.5", "--out", out.to_str().unwrap()])
            .args(flag.then_some("--test-faults"))
            .output()
            .unwrap()
    };
    let out = d.join("tile-refused");
    assert_refused(&run(false, &out), "tile without --test-faults", "faults");
    assert!(!out.exists());
    let out = d.join("tile");
    let r = run(true, &out);
    assert!(r.status.success(), "{}", String::from_utf8_lossy(&r.stderr));
    for e in std::fs::read_dir(&out).unwrap() {
        let p = e.unwrap().path();
        let text = String::from_utf8_lossy(&std::fs::read(&p).unwrap()).to_string();
        assert!(text.contains("bias_open=3"), "{} is not marked", p.display());
    }
    std::fs::remove_dir_all(&d).unwrap();
}
