# DELIBERATE TEST BUG helper: the shared code of the bench-fault damage scripts of tests/faults/bench/ (it
# breaks nothing itself; each script that imports it says what it breaks). Edits one device line of the
# subcircuit <cell> of a COPY of a generated SPICE netlist, in place, and refuses (exit 1, named) when the
# subcircuit, the device or the field it changes is not found, so a damage can never pass unapplied.
import re
import sys
from pathlib import Path

UNITS = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "": 1.0}


def fail(msg):
    print(f"damage: {msg}", file=sys.stderr)
    sys.exit(1)


class Netlist:
    def __init__(self, path, cell):
        self.path, self.cell = Path(path), cell
        self.lines = self.path.read_text().splitlines(keepends=True)
        heads = [i for i, l in enumerate(self.lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", l, re.I)]
        ends = [i for i, l in enumerate(self.lines) if re.match(rf"\.ends\s+{re.escape(cell)}\s*$", l, re.I)]
        if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
            fail(f"{path}: no single .subckt {cell} ... .ends {cell}")
        self.lo, self.hi = heads[0] + 1, ends[0]

    def index(self, inst):
        hits = [i for i in range(self.lo, self.hi) if self.lines[i].split()[:1] == [inst]]
        if len(hits) != 1:
            fail(f"{self.path}: instance {inst} found {len(hits)} times in {self.cell} (one expected)")
        return hits[0]

    def tokens(self, inst):
        return self.lines[self.index(inst)].split()

    def set_tokens(self, inst, toks):
        self.lines[self.index(inst)] = " ".join(toks) + "\n"

    def scale_param(self, inst, key, factor):
        """Multiply the instance's key=<number><unit> by factor (written in the same unit, 5 nm grid kept
        when the unit is u: the values the scripts use halve grid-aligned widths)."""
        toks = self.tokens(inst)
        hits = [k for k, t in enumerate(toks) if t.lower().startswith(f"{key}=")]
        if len(hits) != 1:
            fail(f"{self.path}: {inst} has no single {key}= field")
        k = hits[0]
        m = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", toks[k].split("=", 1)[1])
        if not m:
            fail(f"{self.path}: {inst} {toks[k]}: not a number with a unit")
        v = float(m.group(1)) * factor
        toks[k] = f"{toks[k].split('=', 1)[0]}={v:.6g}{m.group(2)}"
        self.set_tokens(inst, toks)

    def set_node(self, inst, pos, old, new):
        """Connect terminal pos (1 = first node) of the instance from net old to net new."""
        toks = self.tokens(inst)
        if len(toks) <= pos or toks[pos] != old:
            fail(f"{self.path}: {inst} terminal {pos} is {toks[pos] if len(toks) > pos else None!r}, not {old!r}")
        toks[pos] = new
        self.set_tokens(inst, toks)

    def delete(self, inst):
        del self.lines[self.index(inst)]
        self.hi -= 1

    def write(self):
        self.path.write_text("".join(self.lines))


def args():
    if len(sys.argv) != 3:
        fail(f"usage: {Path(sys.argv[0]).name} NETLIST CELL")
    return Netlist(sys.argv[1], sys.argv[2])
