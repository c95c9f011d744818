"""The command line shared by the layout checks: `<check> [--json OUT] ARGS...`.

Each check returns a list of problems (empty = pass); this prints them, a one-line verdict, writes the
optional JSON record and gives the exit code (0 pass, 1 fail, 2 usage). A check that stops on an error
of its own is a failure with that error as its problem, never a pass.
"""
import json
import sys
from pathlib import Path


def run(argv, nargs, doc, check, verdict, key="match", word=("MATCH", "MISMATCH"), prefix=""):
    out = None
    if len(argv) > 1 and argv[0] == "--json":
        out, argv = argv[1], argv[2:]
    if len(argv) != nargs:
        print(doc, file=sys.stderr)
        return 2
    try:
        res = check(*argv)
    except Exception as e:  # noqa: BLE001 - a check that cannot run fails, naming why
        res = [f"the check could not run on {', '.join(argv)}: {type(e).__name__}: {e}"]
    probs, info = res if isinstance(res, tuple) else (res, {})
    for p in probs:
        print(prefix + p)
    tail = f" {json.dumps(info)}" if info else ""
    print(f"{verdict}:", word[0] if not probs else f"{word[1]} ({len(probs)} problems)", tail)
    if out:
        with open(out, "w") as f:
            json.dump({key: not probs, "problems": probs, **info}, f, indent=1)
    return 0 if not probs else 1


def read_gds(gds):
    """(Layout, problems) of a GDS: a missing or empty file, one that is not a GDSII stream and one
    KLayout cannot read (truncated) are problems naming it (flow/guard_ring_check.py, matching_check.py,
    lef_check.py, tile_lef_check.py)."""
    p = Path(gds)
    if not p.exists():
        return None, [f"GDS {gds}: missing"]
    if p.stat().st_size == 0:
        return None, [f"GDS {gds}: empty file"]
    with open(p, "rb") as f:
        head = f.read(4)
    if head != b"\x00\x06\x00\x02":  # a GDSII stream opens with its HEADER record (KLayout reads LEF, DEF,
        # OASIS and others too: a file of another format would be judged as a layout)
        return None, [f"GDS {gds}: not a GDSII stream (it opens with {head!r}, not the HEADER record)"]
    import klayout.db as kdb  # here: the checks that need no KLayout import this module too
    ly = kdb.Layout()
    try:
        ly.read(str(p))
    except RuntimeError as e:
        return None, [f"GDS {gds}: not readable ({str(e).splitlines()[0][:300]})"]
    return ly, []
