#!/usr/bin/env python3
"""The run that made a page's figures: its record, and the stamp a generated page prints from it (issue 32).

A sign-off records its run when it ends: tools/verdict.py (the sign-off's last step) writes
build/<v>/signoff_run.json beside signoff.verdict with what the run itself can see:

  command   the outermost make's command line (read from /proc: the make that started the sign-off, e.g.
            `make -j8 family` for a member signed off by the family's rule); null when it cannot be read
  commit    `git rev-parse HEAD` at the run's end and the tracked files with uncommitted changes then
  started   the run's start (the Makefile's t0) and its end, UTC
  wall_s    end - start
  cores     the CPUs this process may run on (its affinity, e.g. under taskset) and the machine's count
  files     sha256 and modification time of each measured file of build/<v>/ (its JSON files and the class-A
            reference's results), and whether this run wrote it

A page takes its stamp from the record of the run that wrote the file it shows (the sha256 and the time must
both match), never from the time the page is rendered. Where no record holds a field, the field says
"not recorded"; the verdict line (build/<v>/signoff.verdict, "<rc> <line>", which ends with the wall time
in seconds) gives the wall time and its file's modification time the end of a run that left no record.

  run_stamp.py record --dir build/<v> --t0 EPOCH [--rc N] [--line TEXT] [--what NAME]
                                                        write a record (what verdict.py does); NAME, the run's
                                                        name, defaults to `make <the outermost make's goals>`
  run_stamp.py check [--all-fields] PAGE...                             exit 1 naming each page with no stamp
                                                                        (--all-fields: or with a field not recorded)

A page's stamp is one line, `Run: command: ...; commit: ...; date: ...; wall time: ...; cores: ... (record:
...)`, or for a page made from several runs a line starting `Runs:` followed by a table whose header names
command, commit, date, wall time and cores.
"""
import argparse
import datetime as dt
import hashlib
import json
import os
import re
import shlex
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORD = "signoff_run.json"
VERDICT = "signoff.verdict"
# the measured files of a build folder that a page may show: its JSON files and the class-A reference's results
FILES = ("*.json", "class_a/results.json")
FIELDS = ("command", "commit", "date", "wall time", "cores")
NOT = "not recorded"


# ------------------------------------------------------------------ what a run can see of itself
def _proc_cmd(pid):
    try:
        raw = Path(f"/proc/{pid}/cmdline").read_bytes()
    except OSError:
        return None
    return [a.decode(errors="replace") for a in raw.split(b"\0") if a] or None


def _proc_ppid(pid):
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    # the command name (field 2) is in parentheses and may hold spaces: the fields after the last ')'
    rest = stat[stat.rfind(")") + 2:].split()
    return int(rest[1]) if len(rest) > 1 else None


def outermost_make(pid=None):
    """argv of the outermost `make` among this process's ancestors, or None (no /proc, or no make)."""
    pid = os.getppid() if pid is None else pid
    found, seen = None, set()
    while pid and pid > 1 and pid not in seen:
        seen.add(pid)
        argv = _proc_cmd(pid)
        if argv and os.path.basename(argv[0]) in ("make", "gmake"):
            found = argv
        pid = _proc_ppid(pid)
    return found


def git_commit(root=ROOT):
    """{"head": sha, "dirty": [tracked files with uncommitted changes]} of the tree, or None."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("GIT_")}
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], capture_output=True, text=True,
                              env=env, stdin=subprocess.DEVNULL)
        st = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                            capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    except OSError:
        return None
    if head.returncode != 0 or st.returncode != 0 or not re.fullmatch(r"[0-9a-f]{40}", head.stdout.strip()):
        return None
    return {"head": head.stdout.strip(), "dirty": sorted(l[3:] for l in st.stdout.splitlines() if l.strip())}


def cpu_ranges(cpus):
    """'0-3,6' of a set of CPU numbers."""
    cpus, out = sorted(cpus), []
    for c in cpus:
        if out and c == out[-1][1] + 1:
            out[-1][1] = c
        else:
            out.append([c, c])
    return ",".join(f"{a}" if a == b else f"{a}-{b}" for a, b in out)


def cores():
    try:
        aff = sorted(os.sched_getaffinity(0))
    except (AttributeError, OSError):
        return None
    return {"available": len(aff), "cpus": cpu_ranges(aff), "machine": os.cpu_count()}


def sha256(p):
    return hashlib.sha256(Path(p).read_bytes()).hexdigest()


def utc(t):
    return dt.datetime.fromtimestamp(t, dt.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")


# make's options that take the next word as their value (`make -C dir`, `-j 8`): that word is no goal
_MAKE_VALUE_OPTS = {"-C", "-f", "-I", "-o", "-W", "--directory", "--file", "--makefile", "--include-dir",
                    "--old-file", "--assume-old", "--what-if", "--new-file", "--assume-new"}
_MAKE_OPTIONAL_NUMBER = {"-j", "-l", "--jobs", "--load-average", "--max-load"}


def make_goals(argv):
    """The goals named on a make command line (its words that are neither options, their values, nor
    VAR=value assignments), in order."""
    goals, skip = [], False
    for i, w in enumerate(argv[1:], 1):
        if skip:
            skip = False
            continue
        if w in _MAKE_VALUE_OPTS:
            skip = True
        elif w in _MAKE_OPTIONAL_NUMBER:
            skip = i + 1 < len(argv) and argv[i + 1].isdigit()
        elif not w.startswith("-") and "=" not in w:
            goals.append(w)
    return goals


def what_of(argv):
    """The run's name derived from the outermost make's command line: `make <its goals>`, or `make signoff`
    for a make with no goal (the Makefile's default goal, `all: signoff`); None with no make above."""
    if not argv:
        return None
    goals = make_goals(argv)
    return "make " + (" ".join(goals) if goals else "signoff")


def collect(b, t0, t1=None, rc=None, line=None, root=ROOT, what=None):
    """The record of the run that started at t0 (epoch seconds) and ends now (or t1), for build folder b.
    what: the run's name as its caller gives it (`make signoff`, `make tile-signoff`, `tools/crosscheck.py
    run`); when the caller names none, it is derived from the outermost make's goals (what_of), and it is None
    when no make is above this process."""
    t1 = time.time() if t1 is None else t1
    b = Path(b)
    files = {}
    for p in sorted({q for pat in FILES for q in b.glob(pat)}):
        if p.is_file() and p.name != RECORD:
            m = p.stat().st_mtime
            files[str(p.relative_to(b))] = {"sha256": sha256(p), "mtime": m, "this_run": m >= t0 - 1}
    argv = outermost_make()
    return {"what": what if what is not None else what_of(argv), "build": str(b),
            "command": shlex.join(argv) if argv else None,
            "command_source": "the outermost make's command line (/proc)" if argv else None,
            "commit": git_commit(root), "started": t0, "ended": t1, "started_utc": utc(t0), "ended_utc": utc(t1),
            "wall_s": round(t1 - t0, 1), "cores": cores(), "rc": rc, "verdict": line, "files": files}


def write_record(b, rec):
    b = Path(b)
    b.mkdir(parents=True, exist_ok=True)
    tmp = b / (RECORD + ".tmp")
    tmp.write_text(json.dumps(rec, indent=1) + "\n")
    os.replace(tmp, b / RECORD)


# ------------------------------------------------------------------ the stamp of a page
def rel(p):
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def _nothing(why):
    return {**{f: NOT for f in FIELDS}, "record": why}


def fields_of_record(rec, src, reused=()):
    """The five fields of a record (each 'not recorded' where the record holds nothing)."""
    c = rec.get("commit")
    commit = NOT
    if isinstance(c, dict) and c.get("head"):
        d = c.get("dirty") or []
        commit = f"{c['head'][:12]} at the run's end" + (
            f", with uncommitted changes in {len(d)} tracked file{'s' if len(d) != 1 else ''} ({', '.join(d[:4])}"
            + (", ..." if len(d) > 4 else "") + ")" if d else ", no uncommitted changes in tracked files")
    k = rec.get("cores")
    cores_ = (f"{k['available']} (CPUs {k['cpus']} of the machine's {k['machine']})"
              if isinstance(k, dict) and k.get("available") else NOT)
    date = f"started {rec['started_utc']}, ended {rec['ended_utc']}" if rec.get("started_utc") else NOT
    wall = f"{rec['wall_s']:.0f} s" if isinstance(rec.get("wall_s"), (int, float)) else NOT
    out = {"command": f"`{rec['command']}`" if rec.get("command") else NOT, "commit": commit, "date": date,
           "wall time": wall, "cores": cores_, "record": src}
    if reused:
        out["record"] += ("; files of the folder this run did not write (from an earlier run): " + ", ".join(reused[:5])
                          + (f" and {len(reused) - 5} more" if len(reused) > 5 else ""))
    return out


def read_verdict(b):
    """(wall seconds, end time) of build/<v>/signoff.verdict, or None."""
    p = Path(b) / VERDICT
    try:
        text = p.read_text()
        end = p.stat().st_mtime
    except OSError:
        return None
    m = re.search(r";\s*(\d+(?:\.\d+)?) s(?:;|\s*$)", text.strip().splitlines()[0] if text.strip() else "")
    return (float(m.group(1)), end) if m else None


def record_of(b, keys):
    """The run record of build folder b when it is the record of the run that wrote every file of keys
    (each one's sha256 the recorded one, written by that run, its modification time within the run), or None."""
    b = Path(b)
    try:
        rec = json.loads((b / RECORD).read_text())
    except (OSError, ValueError):
        return None
    if not (isinstance(rec, dict) and isinstance(rec.get("started"), (int, float))
            and isinstance(rec.get("ended"), (int, float)) and isinstance(rec.get("files"), dict)):
        return None
    for key in keys:
        p = b / key
        f = rec["files"].get(key) or {}
        if not (p.is_file() and f.get("this_run") and f.get("sha256") == sha256(p)
                and rec["started"] - 1 <= p.stat().st_mtime <= rec["ended"] + 1):
            return None
    return rec


def signoff_stamp(b, key="report.json"):
    """The stamp fields of the sign-off run that wrote build/<v>/<key> (a name, or a tuple of names that one
    run must have written): from its record when the record's sha256 and times of those files match; else
    the wall time and end of the verdict line when that run ended after the files were written; else every
    field 'not recorded', with the reason."""
    b = Path(b)
    keys = (key,) if isinstance(key, str) else tuple(key)
    missing = [k for k in keys if not (b / k).is_file()]
    if missing or not keys:
        return _nothing("no " + ", ".join(rel(b / k) for k in missing) if missing else "no file named")
    rec = record_of(b, keys)
    if rec is not None:
        reused = [f"{r} (written {utc(x['mtime'])})" for r, x in sorted(rec["files"].items())
                  if not x.get("this_run")]
        return fields_of_record(rec, rel(b / RECORD), reused)
    names = ", ".join(keys)
    v = read_verdict(b)
    if v is not None:
        wall, end = v
        if all(end - wall - 2 <= (b / k).stat().st_mtime <= end + 1 for k in keys):
            return {"command": NOT, "commit": NOT, "date": f"ended {utc(end)} (the modification time of the verdict line)",
                    "wall time": f"{wall:.0f} s", "cores": NOT,
                    "record": f"{rel(b / VERDICT)}, the verdict line of the run that wrote {names}; no run record"}
    return _nothing(f"no record of the run that wrote {rel(b)}/{names} (its sign-off ended before runs were "
                    f"recorded, or has not ended: {RECORD} is written by the sign-off's last step)")


def files_stamp(paths, why):
    """The stamp of a page made by a run that records nothing of itself: the date is the span of the
    modification times of the files it measured; the other fields are not recorded."""
    ts = [Path(p).stat().st_mtime for p in paths if Path(p).is_file()]
    date = (f"files written {utc(min(ts))} to {utc(max(ts))} (their modification times)" if ts else NOT)
    return {"command": NOT, "commit": NOT, "date": date, "wall time": NOT, "cores": NOT, "record": why}


def stamp_line(f, prefix="Run"):
    return (f"{prefix}: " + "; ".join(f"{k}: {f[k]}" for k in FIELDS) + f" (record: {f['record']}).")


def runs_table(named, prefix="Runs", what="the runs that made the figures"):
    """Lines: 'Runs: ...' and a table, one row per (name, fields)."""
    L = [f"{prefix}: {what}; the column record names where each row's fields come from.", "",
         "| " + " | ".join(["run of"] + list(FIELDS) + ["record"]) + " |", "|" + "---|" * (len(FIELDS) + 2)]
    for name, f in named:
        L.append("| " + " | ".join([name] + [str(f[k]).replace("|", "\\|") for k in FIELDS]
                                   + [str(f["record"]).replace("|", "\\|")]) + " |")
    return L


# ------------------------------------------------------------------ the check of committed pages
def stamped(text):
    """True when the page has a complete stamp: a 'Run:' line naming the five fields, or a 'Runs:' line
    followed by a table whose header names them."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith("Run: ") and all(f"{k}: " in ln for k in FIELDS):
            return True
        if ln.startswith("Runs: "):
            head = next((x for x in lines[i + 1:i + 4] if x.startswith("|")), "")
            cells = [c.strip() for c in head.strip("|").split("|")]
            if all(k in cells for k in FIELDS):
                return True
    return False


def unrecorded(text):
    """The fields a page's stamp says are not recorded (every field of a Run line or of any row of a Runs
    table); all five when the page has no stamp."""
    if not stamped(text):
        return list(FIELDS)
    lines = text.splitlines()
    out = set()
    for i, ln in enumerate(lines):
        if ln.startswith("Run: "):
            out |= {k for k in FIELDS if f"{k}: {NOT}" in ln}
        if ln.startswith("Runs: "):
            rows = []
            for x in lines[i + 1:]:
                if x.startswith("|"):
                    rows.append([c.strip() for c in x.strip("|").split("|")])
                elif rows:
                    break
            head = rows[0] if rows else []
            for r in rows[2:]:
                out |= {k for k, c in zip(head, r) if k in FIELDS and c == NOT}
    return [k for k in FIELDS if k in out]


def unstamped(paths, all_fields=False):
    """The pages of paths without a complete stamp (a missing or unreadable page is listed too); with
    all_fields, also each page whose stamp says a field is not recorded."""
    out = []
    for p in paths:
        try:
            text = Path(p).read_text()
            ok = stamped(text) and not (all_fields and unrecorded(text))
        except (OSError, UnicodeDecodeError):
            ok = False
        if not ok:
            out.append(str(p))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("record")
    r.add_argument("--dir", required=True)
    r.add_argument("--t0", type=float, required=True)
    r.add_argument("--rc", type=int)
    r.add_argument("--line")
    r.add_argument("--what", help="the run's name (e.g. 'make tile-signoff'); default: the outermost make's goals")
    c = sub.add_parser("check")
    c.add_argument("--all-fields", action="store_true", help="a field not recorded fails the page too")
    c.add_argument("pages", nargs="+")
    a = ap.parse_args(argv)
    if a.cmd == "record":
        write_record(a.dir, collect(a.dir, a.t0, rc=a.rc, line=a.line, what=a.what))
        return 0
    bad = unstamped(a.pages, a.all_fields)
    for p in bad:
        try:
            miss = unrecorded(Path(p).read_text())
        except (OSError, UnicodeDecodeError) as e:
            print(f"run_stamp: {p}: unreadable ({e})")
            continue
        if len(miss) == len(FIELDS) and not stamped(Path(p).read_text()):
            print(f"run_stamp: {p}: no stamp of the run that made it (a 'Run:' line with {', '.join(FIELDS)})")
        else:
            print(f"run_stamp: {p}: its stamp says not recorded: {', '.join(miss)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
