//! Writing outputs without leaving half-written files: the views of one cell ([`write_views`]) are
//! written into a temporary folder inside the output folder first (each file complete and synced) and
//! renamed into place only when all of them were written, so a refusal or a failed write (disk full, a
//! name the file system refuses) leaves the output folder as it was: no view, no temporary, and no
//! output folder if there was none. (Before issue 27 each file was renamed into place on its own, and a
//! failure after the sixth file left six.)

use std::fs;
use std::io::Write;
use std::path::Path;

/// Check the file names of a set of views before anything is written: each one path component of at
/// most `params::FILE_NAME_MAX` bytes (the name limit of `nlcm check` keeps them there; this names the
/// `name` field should a longer one ever be built).
pub fn check_file_names(files: &[(String, Vec<u8>)], field: &str) -> Result<(), String> {
    for (name, _) in files {
        if name.len() > crate::params::FILE_NAME_MAX || name.contains('/') || name.is_empty() {
            return Err(format!(
                "parameter `{field}`: the file name {:?}... is {} bytes, above the {}-byte limit of a file name",
                name.chars().take(40).collect::<String>(),
                name.len(),
                crate::params::FILE_NAME_MAX
            ));
        }
    }
    Ok(())
}

/// The views of one cell into `out`: file names checked, every view marked when a fault is planted
/// (`faults`: its `key=value`s), all written or none.
pub fn finish(out: &Path, mut files: Vec<(String, Vec<u8>)>, faults: &[String]) -> Result<(), String> {
    check_file_names(&files, "name")?;
    if !faults.is_empty() {
        mark_planted(&mut files, &faults.join(", "))?;
    }
    write_views(out, &files)
}

/// Write every view of one cell into `out`, all or nothing (see the module comment).
pub fn write_views(out: &Path, files: &[(String, Vec<u8>)]) -> Result<(), String> {
    let created = !out.exists();
    let tmp = out.join(format!(".nlcm-views-{}.tmp", std::process::id()));
    let undo = |e: String| {
        let _ = fs::remove_dir_all(&tmp);
        if created {
            // (only what this call made: a folder someone else filled meanwhile stays)
            let _ = fs::remove_dir(out);
        }
        e
    };
    fs::create_dir_all(out).map_err(|e| format!("cannot create the output folder {}: {e}", out.display()))?;
    let _ = fs::remove_dir_all(&tmp);
    fs::create_dir(&tmp).map_err(|e| undo(format!("cannot create {}: {e}", tmp.display())))?;
    for (name, bytes) in files {
        let write = || -> std::io::Result<()> {
            let mut f = fs::File::create(tmp.join(name))?;
            f.write_all(bytes)?;
            f.sync_all()
        };
        write().map_err(|e| undo(format!("writing {name}: {e}; nothing written to {}", out.display())))?;
    }
    let mut done: Vec<&str> = Vec::new();
    for (name, _) in files {
        if let Err(e) = fs::rename(tmp.join(name), out.join(name)) {
            // (cannot happen on one file system once every file was written; the views already moved are
            // removed so that no incomplete set stays behind)
            for d in &done {
                let _ = fs::remove_file(out.join(d));
            }
            return Err(undo(format!("moving {name} into {}: {e}; nothing written", out.display())));
        }
        done.push(name);
    }
    let _ = fs::remove_dir(&tmp);
    Ok(())
}

/// Mark every view of a cell that carries a planted fault (a test input made with `--test-faults`):
/// a comment line first in SPICE and CDL netlists (`*`) and in the LEF (`#`), a text line in the xschem
/// symbol and schematic, a property (attribute 1) on every prBoundary of the GDS; JSON files carry a
/// `"planted_fault"` key. `what` lists the faults (`layout=no_guard_ring`).
pub fn mark_planted(files: &mut [(String, Vec<u8>)], what: &str) -> Result<(), String> {
    let line = format!("PLANTED FAULT (test input of tests/cases/, made with --test-faults; not a product): {what}");
    for (name, bytes) in files.iter_mut() {
        let text = || String::from_utf8_lossy(bytes).into_owned();
        if name.ends_with(".spice") || name.ends_with(".cdl") {
            *bytes = format!("* {line}\n{}", text()).into_bytes();
        } else if name.ends_with(".lef") {
            *bytes = format!("# {line}\n{}", text()).into_bytes();
        } else if name.ends_with(".sym") || name.ends_with(".sch") {
            let t = text();
            let sep = if t.ends_with('\n') { "" } else { "\n" };
            *bytes = format!("{t}{sep}T {{{}}} -200 -420 0 0 0.4 0.4 {{layer=2}}\n", line.replace(['{', '}'], "")).into_bytes();
        } else if name.ends_with(".json") {
            let t = text();
            if let Some(rest) = t.trim_start().strip_prefix('{') {
                *bytes = format!("{{\"planted_fault\": {:?},{rest}", what).into_bytes();
            }
        } else if name.ends_with(".gds") {
            *bytes = mark_gds(bytes, &line)?;
        }
    }
    Ok(())
}

/// The GDS with a property on every prBoundary element (PROPATTR 1, PROPVALUE at most 126 bytes, the
/// stream format's limit); the shapes are unchanged.
fn mark_gds(bytes: &[u8], line: &str) -> Result<Vec<u8>, String> {
    use gds21::*;
    let mut lib = GdsLibrary::from_bytes(bytes).map_err(|e| format!("reading back the GDS to mark it: {e:?}"))?;
    let mut value: String = line.chars().take(126).collect();
    while value.len() > 126 {
        value.pop();
    }
    let (l, dt) = crate::tech::PR_BOUNDARY;
    for s in lib.structs.iter_mut() {
        for e in s.elems.iter_mut() {
            if let GdsElement::GdsBoundary(b) = e {
                if b.layer == l && b.datatype == dt {
                    b.properties.push(GdsProperty { attr: 1, value: value.clone() });
                }
            }
        }
    }
    let mut buf = Vec::new();
    lib.write(&mut buf).map_err(|e| format!("writing the marked GDS: {e:?}"))?;
    Ok(buf)
}
