#!/usr/bin/env python3
"""The preview over K = 1, 1.5, ..., 4 at each load class (issue 31: K = 3 crashed with a traceback). Each
variant is the family member of the nearest K (the lower on a tie) at that load with K replaced. For every one,
tools/preview.py must print every row's prediction, the drawn area and aspect, and either accept it (exit 0) or
refuse it (exit 1) with its causes and a suggestion that passes its own preview (checked again here), or say that
none was found and why; never a traceback, never exit 2 (nlcm check accepts every K in 1..4).

  preview_sweep.py --out build/preview_sweep
One process for the whole sweep: the family chooser's drawn areas (independent of the load class) are drawn once.
Exit 0 when every variant holds; 1 otherwise (each failure named)."""
import argparse
import contextlib
import io
import re
import sys
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "sizing"))
import preview  # noqa: E402

ROWS = ("Iq at tt 27 C", "Iq, worst corner", "Iq, highest MC run", "GBW into", "DC gain", "phase margin",
        "slew ratio", "offset |mean| + 3 sigma", "core area, drawn", "aspect ratio, drawn")
KS = [k / 2 for k in range(2, 9)]
LOADS = (10, 47, 160)


def run(vfile, out):
    buf = io.StringIO()
    try:
        with contextlib.redirect_stdout(buf), contextlib.redirect_stderr(buf):
            rc = preview.main(["--variant", str(vfile), "--out", str(out)])
    except BaseException:  # a traceback is the failure this sweep exists to catch
        return None, buf.getvalue() + traceback.format_exc()
    return rc, buf.getvalue()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=str(ROOT / "build" / "preview_sweep"))
    a = ap.parse_args(argv)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    bad, n_ok, n_refused = [], 0, 0
    for cl in LOADS:
        for k in KS:
            base = min((1, 2, 4), key=lambda m: (abs(m - k), m))
            text = (ROOT / "variants" / "family" / f"k{base}_cl{cl}.toml").read_text()
            name = f"k{k:g}_cl{cl}".replace(".", "p")
            text = re.sub(r"^name = .*$", f'name = "{name}"', text, flags=re.M)
            text = re.sub(r"^mirror_ratio_k = .*$", f"mirror_ratio_k = {k}", text, flags=re.M)
            vf = out / f"{name}.toml"
            vf.write_text(text)
            rc, said = run(vf, out)
            why = []
            if rc is None or "Traceback" in said:
                why.append("a traceback")
            elif rc not in (0, 1):
                why.append(f"exit {rc}")
            missing = [r for r in ROWS if r not in said]
            if missing and rc is not None:
                why.append(f"rows not printed: {', '.join(missing)}")
            if rc == 1:
                n_refused += 1
                if "REFUSED" not in said:
                    why.append("exit 1 without the refusal's causes")
                sug = out / f"{name}.suggested.toml"
                if "No suggestion that holds" in said:
                    if not re.search(r"No suggestion that holds: .+ is refused too \(.+\)", said):
                        why.append("no suggestion, and no reason given")
                elif not sug.exists():
                    why.append("refused without a suggestion or a reason")
                else:
                    rc2, said2 = run(sug, out / "again")
                    if rc2 != 0:
                        why.append(f"its suggestion {sug.name} does not pass its own preview (exit {rc2}): "
                                   + (said2.strip().splitlines() or ["?"])[-1][:200])
            elif rc == 0:
                n_ok += 1
            line = (said.strip().splitlines() or ["(nothing printed)"])[-1]
            print(f"{name:12s} exit {rc}: {'FAIL: ' + '; '.join(why) if why else 'ok'} | {line[:140]}", flush=True)
            if why:
                bad.append(f"{name}: {'; '.join(why)}")
    print(f"preview sweep: {len(KS) * len(LOADS)} variants, {n_ok} accepted, {n_refused} refused"
          + (f"; FAILED: {' | '.join(bad)}" if bad else "; every one printed its rows and a verdict, no traceback"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
