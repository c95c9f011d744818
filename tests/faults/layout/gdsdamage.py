# Helpers of the deliberate test bugs in this folder (tests/faults/layout/*.py): each of those scripts damages a
# COPY of a generated GDS on purpose so that a layout check must fail (tests/faults/run_faults.py). This module
# damages nothing itself: it opens, reads and writes the copy and finds the shapes a damage needs.
"""Shared by the GDS damage scripts (KLayout Python, python3.13). Every shape is found in the GDS itself or in
the clean design's KLayout LVS database (the kit's run on the undamaged GDS); a shape that cannot be found
stops the damage with exit 2 and a message naming what is missing (the harness then fails the fault)."""
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[3]

# IHP SG13G2 GDS layers (the kit's layer table)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
MIM, VMIM, POLYRES = (36, 0), (129, 0), (128, 0)


def die(msg):
    """Stop the damage: it cannot be applied as described (the fault is then not planted, and the harness fails)."""
    print(f"{Path(sys.argv[0]).name}: cannot apply the damage: {msg}", file=sys.stderr)
    sys.exit(2)


class Gds:
    """The one top cell of a copy of a generated GDS (flat: the generator writes one cell)."""

    def __init__(self, path, cell):
        self.path = str(path)
        self.ly = kdb.Layout()
        try:
            self.ly.read(self.path)
        except Exception as e:  # noqa: BLE001 - KLayout raises RuntimeError and others on a bad stream
            die(f"{path} cannot be read: {e}")
        if not self.ly.has_cell(cell):
            die(f"{path} has no cell {cell}")
        self.top = self.ly.cell(cell)
        if abs(self.ly.dbu - 0.001) > 1e-12:
            die(f"{path}: database unit {self.ly.dbu}, not 1 nm")

    def li(self, ld):
        return self.ly.layer(*ld)

    def region(self, ld):
        return kdb.Region(self.top.begin_shapes_rec(self.li(ld)))

    def shapes(self, ld):
        """[(shape, polygon)] of one layer of the top cell."""
        return [(s, s.polygon) for s in self.top.shapes(self.li(ld)).each() if not s.is_text()]

    def add(self, ld, region):
        self.top.shapes(self.li(ld)).insert(region)

    def remove_inside(self, ld, region):
        """Delete every shape of layer ld that lies inside region; their number."""
        inside = [s for s, p in self.shapes(ld) if (kdb.Region(p) - region).is_empty()]
        for s in inside:
            self.top.shapes(self.li(ld)).erase(s)
        return len(inside)

    def cut(self, ld, region):
        """Cut region out of layer ld (the layer's shapes outside it kept as they were)."""
        keep = self.region(ld) - region
        self.top.shapes(self.li(ld)).clear()
        self.top.shapes(self.li(ld)).insert(keep)

    def save(self):
        self.ly.write(self.path)


def guard_ring(g):
    """The substrate-tie ring (Activ and pSD, outside NWell, not under GatPoly) that has a hole: the polygon
    GR.1 judges. Exactly one must exist."""
    tap = (g.region(ACTIV) & g.region(PSD)) - g.region(NWELL) - g.region(GATPOLY)
    rings = [p for p in tap.merged().each() if p.holes() > 0]
    if len(rings) != 1:
        die(f"{len(rings)} closed substrate-tie rings in the GDS, expected one")
    return kdb.Region(rings[0])


class Lvsdb:
    """The clean design's KLayout LVS database: its nets by schematic name and devices' fingers."""

    def __init__(self, path):
        if not Path(path).is_file():
            die(f"the clean design's LVS database {path} is missing")
        self.lvs = kdb.LayoutVsSchematic()
        try:
            self.lvs.read(str(path))
        except Exception as e:  # noqa: BLE001
            die(f"the LVS database {path} cannot be read: {e}")
        self.path = path
        xref = self.lvs.xref()
        pairs = list(xref.each_circuit_pair())
        if len(pairs) != 1:
            die(f"{path}: {len(pairs)} circuit pairs, expected the one top cell")
        self.xref, self.cpair = xref, pairs[0]
        self.nets = {}
        for p in xref.each_net_pair(self.cpair):
            if p.first() is not None and p.second() is not None:
                self.nets[p.second().name.upper()] = p.first()

    def net_region(self, name, g, gds_layer):
        """The shapes of the schematic net `name` on the GDS layer gds_layer: the database's layer whose shapes
        over all nets are exactly that GDS layer's is taken, and the GDS shapes touching this net's shapes on it
        are returned (as the GDS draws them)."""
        net = self.nets.get(name.upper())
        if net is None:
            die(f"{self.path}: no matched net {name} (nets: {', '.join(sorted(self.nets))})")
        target = g.region(gds_layer).merged()
        found = None
        for li in self.lvs.layer_indexes():
            allr = kdb.Region()
            for n in self.nets.values():
                allr += self.lvs.shapes_of_net(n, self.lvs.layer_by_index(li), True)
            if not allr.is_empty() and (allr.merged() ^ target).is_empty():
                found = li
                break
        if found is None:
            die(f"{self.path}: no layer of the database equals the GDS layer {gds_layer[0]}/{gds_layer[1]}")
        mine = self.lvs.shapes_of_net(net, self.lvs.layer_by_index(found), True)
        if mine.is_empty():
            die(f"net {name} has no shape on {gds_layer[0]}/{gds_layer[1]}")
        return g.region(gds_layer).interacting(mine)

    def fingers(self, device):
        """[(x_nm, y_nm)] of the layout fingers matched to the schematic device (flow/matching_check.py's reading)."""
        sys.path.insert(0, str(ROOT / "flow"))
        import matching_check
        f = matching_check.fingers_by_device(str(self.path)).get(device)
        if not f:
            die(f"{self.path}: no layout finger matched to device {device}")
        return f
