#!/usr/bin/env python3
"""The sign-off's last line: one verdict, from the files the sign-off wrote in this run (make signoff).

  verdict.py --variant v --t0 EPOCH [--rc N] [--log build/v/signoff-parts.log] [--stop build/v/.stop]
             [--preview build/v/preview.log]

PASS only when the sign-off's steps all ended well (rc 0) and the report of this run says PASS:
  signoff of v: PASS; table 377/377 rows schematic, 377/377 post-layout; DRC 0; KLayout LVS match; Netgen LVS
  match; GR.1 pass; MC.1 pass; 231 s
Otherwise FAIL with the real cause: the preview's refusal, else the step that failed first (the stop file that
tools/watch_fail.sh left, with the log's last lines before make's error), else the failed rows and the gate's
causes. A report older than the start of this run is not read, nor a layout file unless it checked the GDS
now in the folder (its sha256). The wall time is reported,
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


def fresh_json(p, t0):
    p = Path(p)
    if not p.exists() or p.stat().st_mtime < t0 - 1:
        return None
    try:
        return json.loads(p.read_text())
    except ValueError:
        return None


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
    except (OSError, ValueError, KeyError, TypeError):
        return None


def crosscheck_words(b):
    """(ok, words) of the cross-check of a class-AB variant's sign-off: of these very results
    (build/<v>/crosscheck.json, its results_sha256), its pairs and worst rows; a two-stage variant has none in
    its sign-off (ok, no words)."""
    import hashlib
    b = Path(b)
    v = next(iter(b.glob("*.spice")), None)
    if v is None or v.name.startswith("ts_ota_"):
        return True, ""
    try:
        xc = json.loads((b / "crosscheck.json").read_text())
        sha = hashlib.sha256((b / "results.json").read_bytes()).hexdigest()
    except (OSError, ValueError):
        return False, "cross-check not run"
    if (xc.get("meta") or {}).get("results_sha256") != sha:
        return False, "cross-check not of these results"
    pairs = xc.get("pairs") or []
    worst = xc.get("worst") or []
    n_ok = sum(e.get("verdict") == "PASS" for e in pairs)
    w_ok = sum(w.get("verdict") == "PASS" for w in worst)
    return xc.get("status") == "PASS", (f"cross-check {n_ok}/{len(pairs)} pairs, worst check {w_ok}/{len(worst)} "
                                        f"rows{'' if xc.get('status') == 'PASS' else ' FAIL'}")


def counts(entries):
    lim = [e for e in entries or [] if e.get("status") in ("PASS", "FAIL")]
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
    rep = fresh_json(b / "report.json", a.t0)
    lay = fresh_json(b / "layout.json", a.t0) or current_layout(b)
    parts = []
    if rep:
        sp, st = counts(rep.get("entries"))
        parts.append(f"table {sp}/{st} rows schematic")
        if rep.get("post_layout_entries"):
            pp, pt = counts(rep["post_layout_entries"])
            parts.append(f"{pp}/{pt} post-layout")
        else:
            parts.append("post-layout not run")
    else:
        parts.append("no report from this run")
    parts.append(layout_words(lay))
    xc_ok, xc_words = crosscheck_words(b)
    if xc_words:
        parts.append(xc_words)
    ok = a.rc == 0 and rep is not None and rep.get("status") == "PASS" and xc_ok
    if ok:
        return done(0, f"{head} PASS; " + "; ".join(parts) + f"; {wall:.0f} s")
    cause = failed_step(a.stop, a.log)
    if cause is None and rep is not None:
        rows = sorted(set(rep.get("failed_rows", [])) | set(rep.get("post_layout_failed_rows", [])))
        cs = rep.get("causes") or []
        cause = ((f"rows {', '.join(rows)} fail" if rows else "")
                 + (("; " if rows else "") + f"{len(cs)} causes, first: {cs[0]}" if cs else ""))[:400] or "report FAIL"
    return done(1, f"{head} FAIL; " + "; ".join(parts) + f"; {wall:.0f} s; cause: {cause or f'exit {a.rc}'}")


if __name__ == "__main__":
    sys.exit(main())
