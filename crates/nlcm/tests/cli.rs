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

fn expectation(path: &Path) -> String {
    let text = std::fs::read_to_string(path).unwrap();
    let first = text.lines().next().unwrap_or("");
    first.strip_prefix("# expect: ").unwrap_or_else(|| panic!("{} lacks '# expect:'", path.display())).to_string()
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
        let out = scratch(path.file_stem().unwrap().to_str().unwrap());
        let r = nlcm().arg("generate").arg(&path).arg("--sizing").arg(&sizing).arg("--out").arg(&out).output().unwrap();
        let stderr = String::from_utf8_lossy(&r.stderr);
        assert!(!r.status.success(), "{} was accepted", path.display());
        assert!(stderr.contains(&want), "{}: error {:?} does not contain {:?}", path.display(), stderr, want);
        assert!(stderr.contains("parameter `"), "{}: error does not name the parameter: {stderr}", path.display());
        assert!(!out.exists(), "{}: output folder was written", path.display());
        n += 1;
    }
    assert!(n >= 12, "only {n} bad-input cases");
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
