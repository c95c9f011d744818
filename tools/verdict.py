#!/usr/bin/env python3
"""The sign-off's last line: one verdict, from the files the sign-off wrote in this run (make signoff).

  verdict.py --variant v --t0 EPOCH [--rc N] [--log build/v/signoff-parts.log] [--stop build/v/.stop]
             [--preview build/v/preview.log]

PASS only when the sign-off's steps all ended well (rc 0), the report of this run says PASS, and the verdict
finds for itself (a label is never enough) that
  - the table was judged in full: the report (of the full form) lists the specification's rows, and each of its
    two columns (schematic, post-layout) holds entries, each with a status PASS, FAIL or REPORT, at least one
    judged against a limit, an entry for every row of the specification, and both columns the same (row,
    condition) pairs (table_problems);
  - the layout was verified: a layout file of this run, or one that checked the GDS now in the folder, of the
    report's cell, its sha256 that GDS's, with DRC 0, both LVS match, GR.1 and MC.1 pass (layout_problems);
  - the cross-check passed where the sign-off has one (every variant but the two-stage, whose cell the report
    names ts_ota_<v>): of these very results, every pair and every worst-check row PASS, at least one of each
    (crosscheck_words).
  signoff of v: PASS; table 377/377 rows schematic, 377/377 post-layout; DRC 0; KLayout LVS match; Netgen LVS
  match; GR.1 pass; MC.1 pass; cross-check 120/120 pairs, worst check 20/20 rows; 231 s
Otherwise FAIL with the real cause: the preview's refusal, else the step that failed first (the stop file that
tools/watch_fail.sh left, with the log's last lines before make's error), else the failed rows and the gate's
causes, else what the verdict found missing. A report older than the start of this run is not read, nor a
layout file unless it checked the GDS now in the folder (its sha256). The wall time is reported,
never judged. With the line, the run's record is written (build/<v>/signoff_run.json, tools/run_stamp.py):
command, commit, start and end, wall time, cores and the measured files' sha256, for the pages' stamps.
"""
import argparse
import json
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import run_stamp  # noqa: E402  (the run's record: what each page of its figures stamps)
from spec_check import CELL_PREFIX, LAYOUT_CLEAN  # noqa: E402  (the gate's clean-layout keys, the two-stage's cell)

STATUSES = ("PASS", "FAIL", "REPORT")  # an entry's status in the gate's report (REPORT: a row with no limit)


def read_fresh(p, t0):
    """(record, None) of the JSON object in p when this run wrote it (not older than t0), else (None, why not:
    missing, older than this run, unreadable, not a record), the file named."""
    p = Path(p)
    try:
        if p.stat().st_mtime < t0 - 1:
            return None, f"{p.name} older than this run"
        rec = json.loads(p.read_text())
    except FileNotFoundError:
        return None, f"{p.name} missing"
    except (OSError, ValueError, UnicodeDecodeError) as e:
        return None, f"{p.name} unreadable ({e.__class__.__name__})"
    if not isinstance(rec, dict):
        return None, f"{p.name} is not a record (a JSON {type(rec).__name__})"
    return rec, None


def current_layout(b):
    """layout.json from an earlier run that checked the very GDS now in the folder (its gds_sha256): a sign-off
    that had nothing of the layout to redo reports that check (issue 31: it said 'layout not verified in this
    run'), never one of another GDS."""
    import hashlib
    p = Path(b) / "layout.json"
    try:
        lay = json.loads(p.read_text())
        gds = Path(lay["gds"])
        return lay if hashlib.sha256(gds.read_bytes()).hexdigest() == lay.get("gds_sha256") else None
    except (OSError, ValueError, KeyError, TypeError, AttributeError):
        return None


def has_crosscheck(cell):
    """Whether the sign-off of the report's cell runs the cross-check (tools/crosscheck.mk: every variant but the
    two-stage, whose cell is ts_ota_<v>): True, False, or None when the report names no cell (undecided)."""
    if not isinstance(cell, str) or not cell:
        return None
    return not cell.startswith(CELL_PREFIX["two_stage"])


def crosscheck_words(b, needed=True):
    """(ok, words) of the cross-check of a class-AB variant's sign-off: of these very results
    (build/<v>/crosscheck.json, its results_sha256), its pairs and worst rows, every one PASS and at least one
    of each; needed False (the two-stage's sign-off has none): (ok, no words); None (undecided): a FAIL."""
    import hashlib
    b = Path(b)
    if needed is False:
        return True, ""
    if needed is None:
        return False, "cross-check undecided: the report names no cell (identity.cell)"
    try:
        xc = json.loads((b / "crosscheck.json").read_text())
    except FileNotFoundError:
        return False, "cross-check not run (crosscheck.json missing)"
    except (OSError, ValueError, UnicodeDecodeError) as e:
        return False, f"cross-check unreadable (crosscheck.json: {e.__class__.__name__})"
    if not isinstance(xc, dict):
        return False, "cross-check unreadable (crosscheck.json is not a record)"
    try:
        sha = hashlib.sha256((b / "results.json").read_bytes()).hexdigest()
    except OSError:
        return False, "cross-check cannot be matched to the results: results.json missing"
    if (xc.get("meta") or {}).get("results_sha256") != sha:
        return False, "cross-check not of these results"
    pairs = [e for e in xc.get("pairs") or [] if isinstance(e, dict)]
    worst = [w for w in xc.get("worst") or [] if isinstance(w, dict)]
    n_ok = sum(e.get("verdict") == "PASS" for e in pairs)
    w_ok = sum(w.get("verdict") == "PASS" for w in worst)
    ok = (xc.get("status") == "PASS" and len(pairs) == len(xc.get("pairs") or []) and len(worst) ==
          len(xc.get("worst") or []) and 0 < n_ok == len(pairs) and 0 < w_ok == len(worst))
    return ok, (f"cross-check {n_ok}/{len(pairs)} pairs, worst check {w_ok}/{len(worst)} rows{'' if ok else ' FAIL'}")


def table_problems(rep):
    """What keeps the gate's report from being a table judged in full (empty when nothing does): the report
    of the full form lists the specification's rows (rows), and each column (entries: schematic,
    post_layout_entries: post-layout) holds entries, each a record with a status PASS, FAIL or REPORT, at least
    one PASS or FAIL, an entry for every row and none of a row the specification lacks; both columns hold the
    same (row, condition) pairs. A report that says PASS over 0/0 rows fails here."""
    if not isinstance(rep, dict):
        return ["no report from this run"]
    probs = []
    if rep.get("mode") != "full":
        probs.append(f"the report is of the {rep.get('mode')!r} form, not the full form of a sign-off")
    rows = rep.get("rows")
    if not isinstance(rows, dict) or not rows:
        return probs + ["the report lists no row of the specification (its 'rows' is missing or empty)"]
    keys = {}
    for col, k in (("schematic", "entries"), ("post-layout", "post_layout_entries")):
        es = rep.get(k)
        if not isinstance(es, list) or not es:
            probs.append(f"the report's {col} column holds no entry ({k} {'empty' if isinstance(es, list) else 'missing'})")
            continue
        bad = [i for i, e in enumerate(es) if not isinstance(e, dict) or e.get("status") not in STATUSES]
        if bad:
            probs.append(f"the report's {col} column: {len(bad)} entr{'y' if len(bad) == 1 else 'ies'} without a status "
                         f"PASS, FAIL or REPORT (first: entry {bad[0]})")
        good = [e for e in es if isinstance(e, dict)]
        if not any(e.get("status") in ("PASS", "FAIL") for e in good):
            probs.append(f"the report's {col} column: no entry judged against a limit (0 PASS, 0 FAIL)")
        have = {e.get("row") for e in good}
        missing = sorted(r for r in rows if r not in have)
        if missing:
            probs.append(f"rows missing from the report's {col} column: {', '.join(missing)}")
        extra = sorted(str(r) for r in have if r not in rows)
        if extra:
            probs.append(f"the report's {col} column holds rows the specification lacks: {', '.join(extra)}")
        keys[col] = {(str(e.get("row")), str(e.get("condition"))) for e in good}
    if len(keys) == 2 and keys["schematic"] != keys["post-layout"]:
        only = sorted(keys["schematic"] ^ keys["post-layout"])
        probs.append(f"the report's columns differ: {len(only)} (row, condition) pair(s) in one column only, first "
                     f"{only[0][0]} at {only[0][1]} ({'schematic' if only[0] in keys['schematic'] else 'post-layout'} only)")
    return probs


def layout_problems(lay, cell, b):
    """What keeps the layout from counting as verified (empty when nothing does): a layout file (of this run,
    or one that checked the GDS now in the folder), of the report's cell, whose GDS sha256 is that of
    build/<v>/<cell>.gds now, and every one of the gate's clean-layout keys clean (DRC 0, both LVS match,
    GR.1, MC.1 pass)."""
    import hashlib
    if not lay:
        return ["layout not verified in this run"]
    if not isinstance(lay, dict):
        return ["layout.json is not a record"]
    probs = []
    for k in LAYOUT_CLEAN:
        v = lay.get(k)
        clean = (v == 0 and isinstance(v, int) and not isinstance(v, bool)) if k == "drc_errors" else v is True
        if not clean:
            probs.append(f"layout: {k} = {v!r}")
    if not isinstance(cell, str) or not cell:
        probs.append("the layout cannot be matched to the report: the report names no cell (identity.cell)")
        return probs
    if lay.get("cell") != cell:
        probs.append(f"layout.json is of cell {lay.get('cell')!r}, the report's is {cell!r}")
    gds = Path(b) / f"{cell}.gds"
    try:
        sha = hashlib.sha256(gds.read_bytes()).hexdigest()
    except OSError:
        sha = None
    if sha is None:
        probs.append(f"no GDS {gds} to match the layout check to")
    elif lay.get("gds_sha256") != sha:
        probs.append(f"layout.json checked another GDS than {gds} (gds_sha256 {str(lay.get('gds_sha256'))[:12]}, "
                     f"the file's {sha[:12]})")
    return probs


def counts(entries):
    lim = [e for e in (entries if isinstance(entries, list) else []) if isinstance(e, dict)
           and e.get("status") in ("PASS", "FAIL")]
    return sum(e["status"] == "PASS" for e in lim), len(lim)


def layout_words(lay):
    if not lay:
        return "layout not verified in this run"
    def yes(k, word_ok, word_bad):
        return word_ok if lay.get(k) is True else word_bad
    return (f"DRC {lay.get('drc_errors', '?')}; KLayout LVS {yes('lvs_klayout_match', 'match', 'MISMATCH')}; "
            f"Netgen LVS {yes('lvs_netgen_match', 'match', 'MISMATCH')}; GR.1 {yes('guard_ring_pass', 'pass', 'FAIL')}; "
            f"MC.1 {yes('matching_pass', 'pass', 'FAIL')}")


def failed_step(stop, log):
    """'step <target> failed (exit N): <what it printed last>' from the stop file (make's first error line of
    a broken step, tools/watch_fail.sh) and the lines the log holds before that line, or None."""
    if not stop or not Path(stop).exists():
        return None
    err = Path(stop).read_text().strip()
    m = re.search(r"\*\*\* \[(?:[^:\]]*:\d+: )?([^\]]*)\] Error (\d+)", err)
    target, rc = (m.group(1), m.group(2)) if m else (err[:120], "?")
    said = ""
    if log and Path(log).exists():
        lines = [l for l in Path(log).read_text(errors="replace").splitlines() if l.strip()]
        for i, l in enumerate(lines):
            if l.strip() == err:
                said = " | ".join(x.strip() for x in lines[max(0, i - 3):i]
                                  if not re.search(r"make(\[\d+\])?: ", x) and not x.lstrip().startswith("["))[:300]
                break
    return f"step {target} failed (exit {rc})" + (f": {said}" if said else "")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--variant", required=True)
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--t0", type=float, required=True)
    ap.add_argument("--rc", type=int, default=0)
    ap.add_argument("--log")
    ap.add_argument("--stop")
    ap.add_argument("--preview")
    a = ap.parse_args(argv)
    b = Path(a.build) / a.variant
    t1 = time.time()
    wall = t1 - a.t0
    head = f"signoff of {a.variant}:"

    def done(rc, line):
        """The verdict line, printed, and the run's record written beside it (build/<v>/signoff_run.json,
        tools/run_stamp.py: command, commit, start and end, wall time, cores, the measured files' sha256),
        from which each page of these figures stamps its run. A record that cannot be written is said on
        stderr; the verdict stands (the pages then say 'not recorded')."""
        try:
            run_stamp.write_record(b, run_stamp.collect(b, a.t0, t1, rc=rc, line=line))
        except OSError as e:
            print(f"verdict: the run's record {b / run_stamp.RECORD} not written: {e}", file=sys.stderr)
        print(line)
        return rc
    if a.preview:
        text = Path(a.preview).read_text(errors="replace") if Path(a.preview).exists() else ""
        refused = next((l for l in reversed(text.splitlines()) if "REFUSED" in l), None)
        if refused:
            return done(1, f"{head} FAIL; refused before any bench ({wall:.0f} s): {refused.split(': ', 1)[-1]}")
        # not a refusal: a step of the set-up broke (the generator's build, the characterisation, the venv);
        # name the first make target that failed and what it printed before (issue 31: the verdict blamed
        # the last line, `touch .venv/stamp`, when cargo had failed)
        lines = [l for l in text.splitlines() if l.strip()]
        i = next((k for k, l in enumerate(lines) if re.search(r"\*\*\* \[[^\]]*\] Error \d+", l)), None)
        if i is not None:
            m = re.search(r"\*\*\* \[(?:[^:\]]*:\d+: )?([^\]]*)\] Error (\d+)", lines[i])
            said = " | ".join(x.strip() for x in lines[max(0, i - 3):i] if not re.search(r"make(\[\d+\])?: ", x))[:300]
            return done(1, f"{head} FAIL; set-up step {m.group(1)} failed (exit {m.group(2)}) before any bench "
                        f"({wall:.0f} s)" + (f": {said}" if said else ""))
        return done(1, f"{head} FAIL; the preview did not finish ({wall:.0f} s): {(lines or ['no output'])[-1][:300]}")
    rep, rep_why = read_fresh(b / "report.json", a.t0)
    lay, lay_why = read_fresh(b / "layout.json", a.t0)
    lay = lay or current_layout(b)
    parts = []
    if rep is not None:
        sp, st = counts(rep.get("entries"))
        parts.append(f"table {sp}/{st} rows schematic")
        if rep.get("post_layout_entries"):
            pp, pt = counts(rep["post_layout_entries"])
            parts.append(f"{pp}/{pt} post-layout")
        else:
            parts.append("post-layout not run")
    else:
        parts.append(f"no report from this run ({rep_why})")
    # no layout file of this run, nor one of the GDS now in the folder: why not
    lay_why = None if lay else f"{lay_why or 'layout.json not of this run'}, and no earlier one of the GDS now in the folder"
    parts.append(layout_words(lay) + (f" ({lay_why})" if lay_why else ""))
    ident = rep.get("identity") if isinstance(rep, dict) and isinstance(rep.get("identity"), dict) else {}
    cell = ident.get("cell")
    xc_ok, xc_words = crosscheck_words(b, has_crosscheck(cell) if rep is not None else True)
    if xc_words:
        parts.append(xc_words)
    # what the verdict judges itself, beside the report's label: the table in full, the layout, the cross-check
    problems = ([] if rep is None else table_problems(rep)) + \
        [p + (f" ({lay_why})" if lay_why else "") for p in layout_problems(lay, cell, b)] + \
        ([] if xc_ok else [xc_words])
    ok = a.rc == 0 and rep is not None and rep.get("status") == "PASS" and not problems
    if ok:
        return done(0, f"{head} PASS; " + "; ".join(parts) + f"; {wall:.0f} s")
    cause = failed_step(a.stop, a.log)
    if cause is None and rep is not None and rep.get("status") != "PASS":
        lists = [rep.get(k) if isinstance(rep.get(k), list) else [] for k in ("failed_rows", "post_layout_failed_rows")]
        rows = sorted({str(r) for lst in lists for r in lst})
        cs = [str(c) for c in rep.get("causes")] if isinstance(rep.get("causes"), list) else []
        cause = ((f"rows {', '.join(rows)} fail" if rows else "")
                 + (("; " if rows else "") + f"{len(cs)} causes, first: {cs[0]}" if cs else ""))[:400] or "report FAIL"
    if cause is None and a.rc == 0 and rep is None:
        cause = f"no report from this run ({rep_why})"
    if cause is None and a.rc == 0 and problems:
        cause = (f"not judged in full ({len(problems)}): " + "; ".join(problems))[:600]
    return done(1, f"{head} FAIL; " + "; ".join(parts) + f"; {wall:.0f} s; cause: {cause or f'exit {a.rc}'}")


if __name__ == "__main__":
    sys.exit(main())
