"""The command line shared by the layout checks: `<check> [--json OUT] ARGS...`.

Each check returns a list of problems (empty = pass); this prints them, a one-line verdict, writes the
optional JSON record and gives the exit code (0 pass, 1 fail, 2 usage).
"""
import json
import sys


def run(argv, nargs, doc, check, verdict, key="match", word=("MATCH", "MISMATCH"), prefix=""):
    out = None
    if len(argv) > 1 and argv[0] == "--json":
        out, argv = argv[1], argv[2:]
    if len(argv) != nargs:
        print(doc, file=sys.stderr)
        return 2
    res = check(*argv)
    probs, info = res if isinstance(res, tuple) else (res, {})
    for p in probs:
        print(prefix + p)
    tail = f" {json.dumps(info)}" if info else ""
    print(f"{verdict}:", word[0] if not probs else f"{word[1]} ({len(probs)} problems)", tail)
    if out:
        with open(out, "w") as f:
            json.dump({key: not probs, "problems": probs, **info}, f, indent=1)
    return 0 if not probs else 1
