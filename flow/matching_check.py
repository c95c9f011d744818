#!/usr/bin/env python3.13
"""Own layout rule MC.1 (matching): every matched set is drawn as a common centroid with equal
neighbour environments, measured on what was drawn.

Where the fingers come from: the kit's KLayout LVS database (<cell>.lvsdb, extracted from the GDS)
gives every extracted MOS device, the schematic device it matched (cross-reference) and the
position of each finger it combined (the gate centre; KLayout merges parallel fingers into one
device and keeps each finger's placement). The GDS gives each finger's gate rectangle
(GatPoly over Activ) and its surroundings. The matched sets (device names) are listed in
<cell>.match.json, written by `nlcm generate`.

Per matched set:
  MC.1a centroid: the gate-area-weighted centroid of every member lies within LIMIT_NM of the
        set's first member in x and in y (the limit is the drawing grid: a true common centroid
        of fingers on the 5 nm grid is exact);
  MC.1b environment: each finger's surroundings along the channel, to the left and to the right
        (distance to the next GatPoly over the finger's width, up to WINDOW_NM, and how far the
        Activ extends beyond the gate towards it, up to that poly: the first neighbour, poly and
        diffusion; left/right taken as a pair, so a mirrored finger is the same), as a
        distribution over the member's fingers, is the same for every member.
Inputs that cannot be read fail, named: the GDS as flow/check_cli.py's read_gds and the .lvsdb as
flow/lvs_check.py read them, the sets as read_sets() does.
Usage: python3.13 flow/matching_check.py [--json out.json] <cell>.gds <cell>.lvsdb <cell>.match.json
exit 0 if every set passes."""
import json
import sys
from collections import Counter
from pathlib import Path

import check_cli  # noqa: E402  (same folder)
import lvs_check  # noqa: E402  (same folder: its read)

import klayout.db as kdb

LIMIT_NM = 5
WINDOW_NM = 3000


def fingers_by_device(lvsdb):
    """{schematic device name: [(x_nm, y_nm), ...]} from the LVS cross-reference."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(lvsdb)
    x = lvs.xref()
    dbu = 0.001
    out = {}
    for c in x.each_circuit_pair():
        for p in x.each_device_pair(c):
            a, b = p.first(), p.second()
            if a is None or b is None:
                continue
            t = a.trans
            pts = [t.disp]
            for r in a.each_combined_abstract():
                pts.append(t.disp + r.trans.disp)
            out.setdefault(b.name, []).extend((round(v.x / dbu), round(v.y / dbu)) for v in pts)
    return out


class Env:
    def __init__(self, gds):
        ly = kdb.Layout()
        ly.read(gds)
        top = ly.top_cell()
        self.poly = kdb.Region(top.begin_shapes_rec(ly.layer(5, 0))).merged()
        self.activ = kdb.Region(top.begin_shapes_rec(ly.layer(1, 0))).merged()
        self.gates = self.poly & self.activ
        assert abs(ly.dbu - 0.001) < 1e-12

    def gate_at(self, x, y):
        hit = self.gates.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1)))
        boxes = [p.bbox() for p in hit.each()]
        return boxes[0] if len(boxes) == 1 else None

    def side(self, g, left):
        """(poly gap, Activ extension) on one side of gate box g, each capped at WINDOW_NM."""
        w = WINDOW_NM
        if left:
            box = kdb.Box(g.left - w, g.bottom, g.left, g.top)
        else:
            box = kdb.Box(g.right, g.bottom, g.right + w, g.top)
        pr = self.poly & kdb.Region(box)
        pr = pr - kdb.Region(g)
        if left:
            gap = min([g.left - p.bbox().right for p in pr.each()], default=w)
        else:
            gap = min([p.bbox().left - g.right for p in pr.each()], default=w)
        ar = (self.activ & kdb.Region(box)).merged()
        ext = 0
        for p in ar.each():
            b = p.bbox()
            # the Activ piece touching the gate edge over the gate's full width
            if left and b.right == g.left and b.bottom <= g.bottom and b.top >= g.top:
                ext = g.left - b.left
            if not left and b.left == g.right and b.bottom <= g.bottom and b.top >= g.top:
                ext = b.right - g.right
        gap = min(gap, w)
        return (gap, min(ext, gap))

    def env(self, g):
        return tuple(sorted([self.side(g, True), self.side(g, False)]))


def read_sets(match_json):
    """(matched sets, problems) of <cell>.match.json: missing, empty, not JSON, no "sets" list, no set
    at all, and a set without a name or with fewer than two members (each a device name or a list of
    them) are problems naming the file."""
    p = Path(match_json)
    if not p.exists():
        return None, [f"{match_json}: missing (no matched sets)"]
    txt = p.read_text(errors="replace")
    if not txt.strip():
        return None, [f"{match_json}: empty file"]
    try:
        data = json.loads(txt)
    except json.JSONDecodeError as e:
        return None, [f"{match_json}: not JSON ({e})"]
    sets = data.get("sets") if isinstance(data, dict) else None
    if not isinstance(sets, list):
        return None, [f"{match_json}: no \"sets\" list"]
    if not sets:
        return None, [f"{match_json}: no matched set in it"]
    probs = []
    for i, st in enumerate(sets):
        name = st.get("name") if isinstance(st, dict) else None
        mem = st.get("members") if isinstance(st, dict) else None
        if not isinstance(name, str) or not name:
            probs.append(f"{match_json}: set {i} has no name")
        ok = isinstance(mem, list) and len(mem) >= 2 and all(
            isinstance(m, str) and m or isinstance(m, list) and m and all(isinstance(d, str) and d for d in m) for m in mem)
        if not ok:
            probs.append(f"{match_json}: set {name or i}: members {json.dumps(mem)[:120]} are not two or more "
                         "device names (or lists of them)")
    return (None if probs else sets), probs


def check(gds, lvsdb, match_json):
    sets, probs = read_sets(match_json)
    lvs, pr = lvs_check.read(lvsdb)
    probs += pr
    ly, pr = check_cli.read_gds(gds)
    probs += pr
    if probs:
        return probs, {"sets": {}}
    del lvs, ly  # read again below: fingers_by_device and Env keep their own
    fingers = fingers_by_device(lvsdb)
    env = Env(gds)
    probs, info = [], {}
    for s in sets:
        name, members = s["name"], s["members"]
        rec = {}
        cents = {}
        dists = {}
        for mem in members:
            devs = mem if isinstance(mem, list) else [mem]
            m = "+".join(devs)
            pts = [p for dv in devs for p in fingers.get(dv, [])]
            missing = [dv for dv in devs if not fingers.get(dv)]
            if missing:
                probs.append(f"set {name}: device(s) {', '.join(missing)} not found in the LVS cross-reference")
                continue
            sw = sx = sy = 0
            bb = [float("inf"), float("inf"), float("-inf"), float("-inf")]
            envs = Counter()
            for (x, y) in pts:
                g = env.gate_at(x, y)
                if g is None:
                    probs.append(f"set {name}: {m} finger at ({x}, {y}) nm: no single gate there")
                    continue
                a = g.width() * g.height()
                bb = [min(bb[0], g.left), min(bb[1], g.bottom), max(bb[2], g.right), max(bb[3], g.top)]
                sw += a
                sx += a * (g.left + g.right) / 2
                sy += a * (g.bottom + g.top) / 2
                envs[env.env(g)] += 1
            if sw:
                cents[m] = (sx / sw, sy / sw)
                n = sum(envs.values())
                dists[m] = {k: v / n for k, v in envs.items()}
                rec[m] = {"fingers": len(pts), "centroid_um": [round(cents[m][0] / 1000, 4), round(cents[m][1] / 1000, 4)],
                          "bbox_um": [round(v / 1000, 3) for v in bb]}
        if not cents:
            continue
        first = "+".join(members[0]) if isinstance(members[0], list) else members[0]
        ref = first if first in cents else next(iter(cents))
        dx = max(abs(c[0] - cents[ref][0]) for c in cents.values())
        dy = max(abs(c[1] - cents[ref][1]) for c in cents.values())
        if dx > LIMIT_NM or dy > LIMIT_NM:
            probs.append(f"MC.1a set {name}: centroid offset dx {dx:.1f} nm, dy {dy:.1f} nm (limit {LIMIT_NM} nm): "
                         + ", ".join(f"{m} ({c[0] / 1000:.3f}, {c[1] / 1000:.3f}) um" for m, c in cents.items()))
        bad_env = []
        for m, dm in dists.items():
            dr = dists[ref]
            if set(dm) != set(dr) or any(abs(dm[k] - dr[k]) > 1e-9 for k in dr):
                bad_env.append(m)
        if bad_env:
            show = "; ".join(f"{m}: " + ", ".join(f"{k} x{v:.2f}" for k, v in sorted(dists[m].items())) for m in [ref] + bad_env)
            probs.append(f"MC.1b set {name}: neighbour environments differ between {ref} and {', '.join(bad_env)} "
                         f"((poly gap, Activ extension) nm left/right, share of fingers): {show}")
        info[name] = {"members": rec, "offset_nm": [round(dx, 1), round(dy, 1)], "environment_equal": not bad_env}
    return probs, {"sets": info}


def main(argv):
    return check_cli.run(argv, 3, __doc__, check, "MC.1 (matching)", key="pass", word=("PASS", "FAIL"))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
