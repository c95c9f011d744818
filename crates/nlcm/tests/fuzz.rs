//! A fuzz pass over the command line (issue 27): every committed variant, sizing and tile file, damaged
//! at random (a fixed seed, a counted number of cases, no clock): truncated, a value swapped to another
//! type (integer <-> float <-> string <-> table <-> array <-> boolean), a huge or negative number, NaN or
//! infinity, a key dropped or doubled, a table header dropped, stray bytes. Each damaged file goes
//! through `nlcm check` and `nlcm generate` (a variant, with its own sizing when one is committed), `nlcm
//! generate` (a sizing, with its variant) or `nlcm check` and `nlcm tile` (a tile, with its channel's
//! variant and sizing), into a scratch folder. Every run must end in exit code 0 or 2, never a panic or
//! a signal; a refusal names a field (`parameter `<toml path>`:`) and leaves no output folder; an
//! accepted run leaves no temporary behind.

use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

/// xorshift64*: the fuzz's only source of randomness (fixed seed: the same cases on every run).
struct Rng(u64);

impl Rng {
    fn next(&mut self) -> u64 {
        self.0 ^= self.0 >> 12;
        self.0 ^= self.0 << 25;
        self.0 ^= self.0 >> 27;
        self.0.wrapping_mul(0x2545_F491_4F6C_DD1D)
    }
    fn below(&mut self, n: usize) -> usize {
        (self.next() % n as u64) as usize
    }
    fn pick<'a, T>(&mut self, v: &'a [T]) -> &'a T {
        &v[self.below(v.len())]
    }
}

#[derive(Clone, Copy, PartialEq, Debug)]
enum Kind {
    Variant,
    Sizing,
    Tile,
}

/// One committed input and what it is run with: (kind, file, partner variant, partner sizing, flags).
struct Input {
    kind: Kind,
    file: PathBuf,
    variant: Option<PathBuf>,
    sizing: Option<PathBuf>,
    test_faults: bool,
}

fn toml_files(dir: &Path) -> Vec<PathBuf> {
    let mut v: Vec<PathBuf> = std::fs::read_dir(dir)
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|e| e == "toml"))
        .collect();
    v.sort();
    v
}

fn inputs() -> Vec<Input> {
    let r = root();
    // committed (variant, sizing) pairs: the variant is generated with it, the sizing damaged against it
    let pairs = [
        ("tests/cases/golden/golden_ab.toml", "tests/cases/golden/golden_ab.sizing.toml"),
        ("tests/cases/golden/golden_a.toml", "tests/cases/golden/golden_a.sizing.toml"),
        ("tests/cases/layout_golden_variant.toml", "tests/cases/layout_golden_sizing.toml"),
        ("tests/cases/gate_boundaries/aspect_in.toml", "tests/cases/gate_boundaries/aspect_in.sizing.toml"),
        ("tests/cases/gate_boundaries/aspect_past.toml", "tests/cases/gate_boundaries/aspect_past.sizing.toml"),
        ("designs/two_stage/variants/ts_cl160.toml", "designs/two_stage/cl160_sizing.toml"),
        ("designs/two_stage/variants/ts_cl160_class_a.toml", "designs/two_stage/cl160_class_a_sizing.toml"),
    ];
    let mut out = Vec::new();
    let mut paired = Vec::new();
    for (v, s) in pairs {
        let (v, s) = (r.join(v), r.join(s));
        out.push(Input { kind: Kind::Variant, file: v.clone(), variant: None, sizing: Some(s.clone()), test_faults: false });
        out.push(Input { kind: Kind::Sizing, file: s.clone(), variant: Some(v.clone()), sizing: None, test_faults: false });
        paired.push(v);
    }
    for d in ["variants", "variants/family", "variants/compare", "tests/cases/variants", "designs/two_stage/variants"] {
        for f in toml_files(&r.join(d)) {
            if !paired.contains(&f) {
                let test_faults = d.starts_with("tests/cases");
                // (no committed sizing: generate is held to refuse it against another variant's)
                let sizing = Some(r.join("tests/cases/golden/golden_ab.sizing.toml"));
                out.push(Input { kind: Kind::Variant, file: f, variant: None, sizing, test_faults });
            }
        }
    }
    for d in ["tiles", "tests/cases/tiles"] {
        for f in toml_files(&r.join(d)) {
            let text = std::fs::read_to_string(&f).unwrap();
            // the channel's committed variant and sizing: golden_ab, or the layout golden's "default"
            let (v, s) = if text.contains("channel = \"golden_ab\"") {
                pairs[0]
            } else {
                pairs[2]
            };
            out.push(Input { kind: Kind::Tile, file: f.clone(), variant: Some(r.join(v)), sizing: Some(r.join(s)), test_faults: d.starts_with("tests") });
        }
    }
    out
}

/// A value of another type (or an extreme of the same), for the value `old`.
fn swap_value(rng: &mut Rng, old: &str) -> String {
    let old = old.trim();
    let as_int = old.replace('_', "").parse::<f64>().ok().map(|f| format!("{}", f.trunc() as i64));
    let choices: Vec<String> = vec![
        format!("{}.0", as_int.clone().unwrap_or_else(|| "1".into())), // an integer as a float
        as_int.clone().unwrap_or_else(|| "7".into()),                   // a float as an integer
        format!("\"{}\"", old.trim_matches('"')),                      // as a string
        format!("{{ value = {old} }}"),                                 // as a table
        format!("[{old}, {old}]"),                                      // as an array
        "true".into(),
        "nan".into(),
        "inf".into(),
        "-inf".into(),
        "-1".into(),
        "0".into(),
        "-0.0".into(),
        "9223372036854775807".into(),
        "-9223372036854775808".into(),
        "99999999999999999999".into(),
        "1e308".into(),
        "5e-324".into(),
        "\"\"".into(),
        format!("\"{}\"", "w".repeat(300)),
        "\"a\\\"b\\\\c\"".into(),
        "\"d\u{e9}j\u{e0}\"".into(),
        "1979-05-27T07:32:00Z".into(),
    ];
    rng.pick(&choices).clone()
}

/// The file damaged once, and what was done (for the failure message).
fn damage(rng: &mut Rng, text: &str) -> (String, String) {
    let lines: Vec<&str> = text.lines().collect();
    let keyed: Vec<usize> = (0..lines.len())
        .filter(|&i| {
            let l = lines[i].trim_start();
            !l.starts_with('#') && !l.starts_with('[') && l.contains('=')
        })
        .collect();
    let headers: Vec<usize> = (0..lines.len()).filter(|&i| lines[i].trim_start().starts_with('[')).collect();
    let join = |ls: Vec<String>| ls.join("\n") + "\n";
    match rng.below(10) {
        0 | 1 => {
            // truncation at any byte (on a character boundary)
            let mut at = rng.below(text.len().max(1));
            while !text.is_char_boundary(at) {
                at -= 1;
            }
            (text[..at].to_string(), format!("truncated at byte {at}"))
        }
        2..=5 if !keyed.is_empty() => {
            let i = *rng.pick(&keyed);
            let (k, v) = lines[i].split_once('=').unwrap();
            let v = v.split('#').next().unwrap_or("");
            let new = swap_value(rng, v);
            let mut ls: Vec<String> = lines.iter().map(|s| s.to_string()).collect();
            ls[i] = format!("{}= {new}", k);
            let what = format!("line {}: {} = {}", i + 1, k.trim(), new.chars().take(40).collect::<String>());
            (join(ls), what)
        }
        6 if !keyed.is_empty() => {
            let i = *rng.pick(&keyed);
            let mut ls: Vec<String> = lines.iter().map(|s| s.to_string()).collect();
            let what = format!("dropped line {}: {}", i + 1, ls[i]);
            ls.remove(i);
            (join(ls), what)
        }
        7 if !keyed.is_empty() => {
            let i = *rng.pick(&keyed);
            let mut ls: Vec<String> = lines.iter().map(|s| s.to_string()).collect();
            ls.insert(i, lines[i].to_string());
            (join(ls), format!("doubled line {}", i + 1))
        }
        8 if !headers.is_empty() => {
            let i = *rng.pick(&headers);
            let mut ls: Vec<String> = lines.iter().map(|s| s.to_string()).collect();
            let what = format!("dropped header line {}: {}", i + 1, ls[i]);
            ls.remove(i);
            (join(ls), what)
        }
        _ => {
            let junk = ["\u{0}", "]]", "[", "=", "\"", "= =", "\u{feff}", "x.y.z = 1", "[devices.M1]", "[faults]\n", "\r"];
            let mut at = rng.below(text.len().max(1));
            while !text.is_char_boundary(at) {
                at -= 1;
            }
            let j = rng.pick(&junk);
            (format!("{}{j}{}", &text[..at], &text[at..]), format!("inserted {j:?} at byte {at}"))
        }
    }
}

/// One run of the binary, held to the rules of the module comment.
fn run_and_check(args: &[&std::ffi::OsStr], out: Option<&Path>, case: &str) -> bool {
    let r = Command::new(env!("CARGO_BIN_EXE_nlcm")).args(args).output().unwrap();
    let stderr = String::from_utf8_lossy(&r.stderr);
    let code = r.status.code();
    if std::env::var_os("NLCM_FUZZ_SHOW").is_some() {
        // (NLCM_FUZZ_SHOW=1 cargo test --test fuzz -- --nocapture: every case and its message)
        println!("{case}: exit {code:?}: {}", stderr.trim());
    }
    assert!(matches!(code, Some(0) | Some(2)), "{case}: exit {:?} (0 or 2 only): {stderr}", r.status);
    for bad in ["panicked", "RUST_BACKTRACE", "Traceback", "stack backtrace"] {
        assert!(!stderr.contains(bad), "{case}: {bad}: {stderr}");
    }
    if code == Some(2) {
        // the field named: `parameter `<non-empty TOML path>`:`
        let named = stderr.split("parameter `").skip(1).any(|rest| rest.split_once("`:").is_some_and(|(f, _)| !f.trim().is_empty() && !f.contains('\n')));
        assert!(named, "{case}: the refusal names no field: {stderr}");
        assert!(!stderr.trim_end().ends_with(':'), "{case}: an empty reason: {stderr}");
        if let Some(out) = out {
            assert!(!out.exists(), "{case}: refused, but {} was written", out.display());
        }
        false
    } else {
        if let Some(out) = out {
            for e in std::fs::read_dir(out).unwrap() {
                let n = e.unwrap().file_name().to_string_lossy().to_string();
                assert!(!n.starts_with('.'), "{case}: temporary {n} left behind");
            }
        }
        true
    }
}

/// The fuzz pass: CASES damaged files, each through the commands of its kind.
#[test]
fn damaged_inputs_are_refused_cleanly_or_accepted() {
    const CASES: usize = 400;
    let inputs = inputs();
    assert!(inputs.len() >= 40, "{} inputs", inputs.len());
    let scratch = std::env::temp_dir().join(format!("nlcm-fuzz-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&scratch);
    std::fs::create_dir_all(&scratch).unwrap();
    let mut rng = Rng(0x5EED_2027_0000_0027);
    let (mut runs, mut accepted, mut refused) = (0usize, 0usize, 0usize);
    let mut count = |ok: bool| {
        runs += 1;
        if ok {
            accepted += 1
        } else {
            refused += 1
        }
    };
    for i in 0..CASES {
        let inp = &inputs[rng.below(inputs.len())];
        let text = std::fs::read_to_string(&inp.file).unwrap();
        let (damaged, what) = damage(&mut rng, &text);
        let f = scratch.join(format!("case{i}.toml"));
        std::fs::write(&f, &damaged).unwrap();
        let out = scratch.join(format!("out{i}"));
        let case = format!("case {i} ({:?} {}, {what})", inp.kind, inp.file.strip_prefix(root()).unwrap().display());
        let flag: Vec<&std::ffi::OsStr> = if inp.test_faults { vec!["--test-faults".as_ref()] } else { vec![] };
        match inp.kind {
            Kind::Variant => {
                let mut a: Vec<&std::ffi::OsStr> = vec!["check".as_ref(), f.as_os_str()];
                a.extend(&flag);
                count(run_and_check(&a, None, &case));
                let s = inp.sizing.as_ref().unwrap();
                let mut a: Vec<&std::ffi::OsStr> = vec!["generate".as_ref(), f.as_os_str(), "--sizing".as_ref(), s.as_os_str(), "--out".as_ref(), out.as_os_str()];
                a.extend(&flag);
                count(run_and_check(&a, Some(&out), &case));
            }
            Kind::Sizing => {
                let v = inp.variant.as_ref().unwrap();
                let a: Vec<&std::ffi::OsStr> = vec!["generate".as_ref(), v.as_os_str(), "--sizing".as_ref(), f.as_os_str(), "--out".as_ref(), out.as_os_str()];
                count(run_and_check(&a, Some(&out), &case));
            }
            Kind::Tile => {
                let mut a: Vec<&std::ffi::OsStr> = vec!["check".as_ref(), f.as_os_str()];
                a.extend(&flag);
                count(run_and_check(&a, None, &case));
                let (v, s) = (inp.variant.as_ref().unwrap(), inp.sizing.as_ref().unwrap());
                let mut a: Vec<&std::ffi::OsStr> = vec!["tile".as_ref(), f.as_os_str(), "--variant".as_ref(), v.as_os_str(), "--sizing".as_ref(), s.as_os_str()];
                a.extend(["--iq-ua".as_ref(), "2.5".as_ref(), "--out".as_ref(), out.as_os_str()]);
                a.extend(&flag);
                count(run_and_check(&a, Some(&out), &case));
            }
        }
        let _ = std::fs::remove_dir_all(&out);
    }
    println!("fuzz: {CASES} damaged files, {runs} runs: {accepted} accepted, {refused} refused with the field named; no panic, no other exit code");
    assert!(runs >= CASES && refused > CASES / 2, "{runs} runs, {refused} refused");
    std::fs::remove_dir_all(&scratch).unwrap();
}
