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
        let named = format!("parameter `{field}`:");
        // `nlcm check` refuses it, naming the field
        let r = nlcm().arg("check").arg(&path).output().unwrap();
        let stderr = String::from_utf8_lossy(&r.stderr);
        assert!(!r.status.success(), "check accepted {}", path.display());
        assert!(stderr.contains(&named), "{}: check error {:?} does not name {named:?}", path.display(), stderr);
        assert!(stderr.contains(&want), "{}: check error {:?} does not contain {:?}", path.display(), stderr, want);
        assert!(r.stdout.is_empty(), "{}: check printed on stdout", path.display());
        // `nlcm generate` refuses it and writes nothing: no output folder is created ...
        let out = scratch(path.file_stem().unwrap().to_str().unwrap());
        let r = nlcm().arg("generate").arg(&path).arg("--sizing").arg(&sizing).arg("--out").arg(&out).output().unwrap();
        let stderr = String::from_utf8_lossy(&r.stderr);
        assert!(!r.status.success(), "{} was accepted", path.display());
        assert!(stderr.contains(&want), "{}: error {:?} does not contain {:?}", path.display(), stderr, want);
        assert!(stderr.contains(&named), "{}: error does not name the parameter {named:?}: {stderr}", path.display());
        assert!(!out.exists(), "{}: output folder was written", path.display());
        // ... and an existing empty one stays empty
        std::fs::create_dir_all(&out).unwrap();
        let r = nlcm().arg("generate").arg(&path).arg("--sizing").arg(&sizing).arg("--out").arg(&out).output().unwrap();
        assert!(!r.status.success());
        let left: Vec<_> = std::fs::read_dir(&out).unwrap().map(|e| e.unwrap().file_name()).collect();
        assert!(left.is_empty(), "{}: generate wrote {left:?}", path.display());
        std::fs::remove_dir_all(&out).unwrap();
        n += 1;
    }
    assert!(n >= 40, "only {n} bad-input cases");
}

#[test]
fn every_committed_variant_passes_check() {
    let mut files = Vec::new();
    for d in ["variants", "tests/cases/variants", "tests/cases/golden"] {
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
        let r = nlcm().arg("check").arg(&p).output().unwrap();
        assert!(r.status.success(), "{} refused: {}", p.display(), String::from_utf8_lossy(&r.stderr));
    }
}

fn hash_of(path: &Path) -> String {
    let r = nlcm().arg("check").arg(path).arg("--hash").output().unwrap();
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
    // (the generator applies them on top of a sizing)
    let mut lines: Vec<String> = text
        .lines()
        .filter(|l| !l.trim_start().starts_with('#') && !l.trim().is_empty())
        .map(|l| l.split('#').next().unwrap().replace(" = ", "=").replace("1_000_000", "1000000"))
        .collect();
    let head: Vec<String> = lines.iter().take_while(|l| !l.starts_with('[')).cloned().collect();
    let rest: Vec<String> = lines.split_off(head.len());
    let mut head_rev = head.clone();
    head_rev.reverse();
    let same = format!("{}\n{}\n[faults]\ncascode_uncrossed = true\n", head_rev.join("\n"), rest.join("\n"));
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
fn bad_sizing_is_refused() {
    let variant = root().join("tests/cases/golden/golden_ab.toml");
    for case in ["bad_sizing_wf_small.toml", "bad_sizing_wf_large.toml"] {
        let path = root().join("tests/cases").join(case);
        let out = scratch(case);
        let r = nlcm().arg("generate").arg(&variant).arg("--sizing").arg(&path).arg("--out").arg(&out).output().unwrap();
        let stderr = String::from_utf8_lossy(&r.stderr);
        assert!(!r.status.success());
        assert!(stderr.contains(&expectation(&path)), "{case}: {stderr}");
        assert!(!out.exists());
    }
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
