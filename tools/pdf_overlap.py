#!/usr/bin/env python3
"""Overlapping text on a rendered PDF page, read back from the PDF itself (poppler's pdftotext -bbox), not
from the program that drew it: every pair of words whose boxes overlap by more than a sliver.

Two words overlap when their boxes intersect over more than OVERLAP_X pt horizontally and more than
OVERLAP_Y of the smaller box's height vertically (pdftotext's boxes are the fonts' full ascent-to-descent
boxes, so lines set at a tight leading touch by a little; printed text over other text covers far more).

  pdf_overlap.py page.pdf [...]     prints each overlap; exit 1 if any, 2 if a file cannot be read
"""
import html
import re
import subprocess
import sys
from pathlib import Path

OVERLAP_X = 1.0   # pt
OVERLAP_Y = 0.45  # of the smaller word's box height
WORD = re.compile(r'<word xMin="([-\d.]+)" yMin="([-\d.]+)" xMax="([-\d.]+)" yMax="([-\d.]+)">(.*?)</word>')
PAGE = re.compile(r"<page ")


def words(pdf):
    """[(page, x0, y0, x1, y1, text)] of every word of the PDF."""
    r = subprocess.run(["pdftotext", "-bbox", str(pdf), "-"], capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"pdftotext failed on {pdf}: {r.stderr.strip()}")
    out, page = [], 0
    for line in r.stdout.splitlines():
        if PAGE.search(line):
            page += 1
        m = WORD.search(line)
        if m:
            x0, y0, x1, y1 = (float(m.group(i)) for i in range(1, 5))
            out.append((page, x0, y0, x1, y1, html.unescape(m.group(5))))
    return out


def overlaps(ws):
    """Pairs of overlapping words (sweep over x so a page of ~1000 words stays quick)."""
    hits = []
    ws = sorted(ws, key=lambda w: (w[0], w[1]))
    for i, a in enumerate(ws):
        for b in ws[i + 1:]:
            if b[0] != a[0] or b[1] >= a[3] - OVERLAP_X:
                if b[0] != a[0] or b[1] >= a[3]:
                    break
                continue
            dx = min(a[3], b[3]) - max(a[1], b[1])
            dy = min(a[4], b[4]) - max(a[2], b[2])
            h = min(a[4] - a[2], b[4] - b[2])
            if dx > OVERLAP_X and h > 0 and dy > OVERLAP_Y * h:
                hits.append((a, b))
    return hits


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(__doc__)
        return 2
    bad = 0
    for p in argv:
        try:
            ws = words(p)
        except (OSError, RuntimeError) as e:
            print(f"pdf_overlap: {e}")
            return 2
        if not ws:
            print(f"pdf_overlap: {p}: no text found (a page drawn as paths cannot be checked)")
            return 2
        hits = overlaps(ws)
        for a, b in hits[:20]:
            print(f"{Path(p).name}: page {a[0]}: {a[5]!r} at ({a[1]:.0f}, {a[2]:.0f}) overlaps {b[5]!r} at ({b[1]:.0f}, {b[2]:.0f})")
        print(f"{Path(p).name}: {len(ws)} words, {len(hits)} overlapping pairs")
        bad += bool(hits)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
