#!/usr/bin/env python3
"""The condition grid a variant is signed off against: which bench runs at which condition, and which
Monte Carlo sets run with how many runs.

The plan is a function of the run mode (full / short) and of the role of the netlist (the OTA itself,
or the class-A reference whose only job is the slew-rate ratio), never of the results: the runner
(tools/run_benches.py) executes it and records it, and the gate (tools/spec_check.py) recomputes it
independently and demands every planned figure, so a condition that silently went missing fails.

Grid (full form; docs/milestone2.md gives the reasons; issue 22 made every report row whole-grid):
  * process/temperature: tt ss ff sf fs at 27 C, tt ss ff at -40 and 85 C, nominal supply and Vcm;
    every bench (THD only where the unity-gain loop is stable).
  * supply +-10 % (1.08 / 1.32 V of 1.2 V) at tt ss ff x -40 27 85 C, Vcm = VDD/2 of that supply:
    every bench.
  * input common mode at both ends of the datasheet's pin range, 0.4 V .. min(0.8 V, VDD - 0.4 V)
    (0.4 / 0.8 V at 1.2 and 1.32 V, 0.4 / 0.68 V at 1.08 V), at tt ss ff x -40 27 85 C and at each of
    the three supplies: op, loop, Iout-Vid, PSRR/CMRR and noise. The slew bench is not repeated there (its
    0.4 V step is centred on VDD/2), nor THD (its 200 mVpp swing would leave the range).
  * Monte Carlo, 60 fixed-seed runs (3 seeds x 20) in each corner's own mismatch section
    mos_<c>_mismatch, c in tt ss ff sf fs, at 27 C: offset, PM and Iq per run; plus one set in
    mos_tt_stat (global process with mismatch) reported beside them. Every set has its own seeds.
Short form (CI): tt 27, ss -40, ff 85 with every bench; one supply end at each extreme (every bench); CM
ends at the extremes (one of them at the low supply);
Monte Carlo 20 runs (the first seed of each full set) at tt, ss and ff, and 20 runs of mos_tt_stat.
"""
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

VDD_NOM = 1.2
VCM_NOM = 0.6
SUPPLY_TOL = 0.10   # supply +-10 %
CM_LOW = 0.4        # input common-mode range: 0.4 V (NMOS pair over the stacked tail, referred to vss)
CM_HEADROOM = 0.4   # ... up to min(0.8 V, VDD - 0.4 V) (PMOS load headroom, referred to vdd)
CM_HIGH = 0.8
ALL_BENCHES = ("op", "ac_loop", "step", "iout", "psrr", "noise", "thd")
# Every report row is measured over the grid it claims (issue 22): every bench at every process x
# temperature point and at both supply ends. At the ends of the input common-mode range the benches whose
# input stays at that common mode (op, loop, Iout-Vid, PSRR/CMRR, noise); the 0.4 V step is centred on
# VDD/2 by definition, and the 200 mVpp THD follower would swing past the range end, so those two are
# held at the other points only (the datasheet says so, row by row).
CM_BENCHES = ("op", "ac_loop", "iout", "psrr", "noise")
# The class-A reference is only measured for the slew-rate ratio (and its op proves the run).
CLASS_A_BENCHES = ("op", "step")
MC_RUNS_PER_SEED = 20
# Independent draws per mismatch set (issue 22): each corner section has its own seeds (fixed, recorded in
# the results), so the worst of five sets covers five draws, not one draw seen five times.
MC_SEEDS_FULL = {"tt_mismatch": (101, 102, 103), "ss_mismatch": (201, 202, 203), "ff_mismatch": (301, 302, 303),
                 "sf_mismatch": (401, 402, 403), "fs_mismatch": (501, 502, 503), "tt_stat": (601, 602, 603)}
MC_SEEDS_SHORT = {k: v[:1] for k, v in MC_SEEDS_FULL.items()}
MC_TEMP = 27


# The short form (CI) holds every limited row at the condition where the committed full sign-off found its
# thinnest margin (issue 24): spec/worst_conditions.toml, written by tools/worst_conditions.py from the
# committed datasheets (a test holds it current). Per row, the benches that measure it there.
WORST_FILE = Path(__file__).resolve().parent.parent / "spec" / "worst_conditions.toml"
WORST_ROW_BENCHES = {"iq": ("op",), "gbw": ("op", "ac_loop"), "dc_gain": ("op", "ac_loop"), "pm": ("op", "ac_loop"),
                     "sr_ratio": ("op", "step")}
_COND = re.compile(r"^(tt|ss|ff|sf|fs)_(m?)(\d+)(?:_vdd(\d+)p(\d+))?(?:_cm(\d+)p(\d+))?$")


WORST_OF = re.compile(r"^#\s*bench-plan:\s*worst-of\s+(\w+)", re.M)
VARIANT_DIRS = ("variants", "variants/family", "variants/compare", "tests/cases/variants")


def worst_conditions(variant=None):
    """{row: condition name or 'mc:<set>'} of a variant (its class-A reference: the variant's). A variant
    without its own entry takes the one its file names ("# bench-plan: worst-of ts_cl160": the planted-fault
    copies of a design), else the default's (a user's new variant)."""
    if not WORST_FILE.exists():
        return {}
    table = tomllib.loads(WORST_FILE.read_text())
    name = variant.removesuffix("_class_a") if variant else None
    if name and name not in table:
        root = WORST_FILE.parent.parent
        f = next((p for p in (root / d / f"{name}.toml" for d in VARIANT_DIRS) if p.exists()), None)
        m = WORST_OF.search(f.read_text()) if f else None
        name = m.group(1) if m else None
    return dict(table.get(name) or table.get("default") or {})


def parse_condition(name, vdd_nom=VDD_NOM):
    """(corner, temp, vdd, vcm) of a condition name (Condition.name's inverse)."""
    m = _COND.match(name)
    if not m:
        raise ValueError(f"not a condition name: {name!r}")
    corner, neg, t, vi, vf, ci, cf = m.groups()
    vdd = float(f"{vi}.{vf}") if vi else vdd_nom
    vcm = float(f"{ci}.{cf}") if ci else round(vdd / 2, 4)
    return corner, (-1 if neg else 1) * int(t), vdd, vcm


@dataclass(frozen=True)
class Condition:
    corner: str
    temp: int
    vdd: float = VDD_NOM
    vcm: float = VCM_NOM
    benches: tuple = ALL_BENCHES
    vdd_nom: float = VDD_NOM

    @property
    def name(self):
        n = f"{self.corner}_{'m' if self.temp < 0 else ''}{abs(int(self.temp))}"
        if abs(self.vdd - self.vdd_nom) > 1e-9:
            n += "_vdd" + f"{self.vdd:.2f}".replace(".", "p")
        if self._cm_off:
            n += "_cm" + f"{self.vcm:.3f}".rstrip("0").replace(".", "p")
        return n

    @property
    def _cm_off(self):
        """Input common mode away from this supply's VDD/2 (a common-mode-range end)."""
        return abs(self.vcm - self.vdd / 2) > 1e-9

    @property
    def kind(self):
        if self._cm_off:
            return "cm"
        if abs(self.vdd - self.vdd_nom) > 1e-9:
            return "supply"
        return "pvt"


@dataclass(frozen=True)
class McSet:
    section: str
    seeds: tuple
    runs_per_seed: int = MC_RUNS_PER_SEED
    temp: int = MC_TEMP
    judged: bool = True  # mismatch sets hold the rows; the global-process set is reported beside them

    @property
    def name(self):
        return self.section.removeprefix("mos_")

    @property
    def n(self):
        return len(self.seeds) * self.runs_per_seed


@dataclass
class Plan:
    mode: str
    role: str
    conditions: list = field(default_factory=list)
    mc: list = field(default_factory=list)

    def cond(self, name):
        return next(c for c in self.conditions if c.name == name)

    def to_json(self):
        return {"mode": self.mode, "role": self.role,
                "conditions": {c.name: {"corner": c.corner, "temp": c.temp, "vdd": c.vdd, "vcm": c.vcm,
                                        "kind": c.kind, "benches": list(c.benches)} for c in self.conditions},
                "mc": {m.name: {"section": m.section, "seeds": list(m.seeds), "runs_per_seed": m.runs_per_seed,
                                "n": m.n, "temp": m.temp, "judged": m.judged} for m in self.mc}}


def cm_range(v):
    """The input common-mode range the datasheet promises at supply v: CM_LOW .. min(CM_HIGH, v - CM_HEADROOM)
    (0.4-0.8 V at 1.2 and 1.32 V, narrowed to 0.4-0.68 V at 1.08 V; docs/milestone2.md section 5)."""
    return (CM_LOW, round(min(CM_HIGH, v - CM_HEADROOM), 4))


def _grid(mode, vdd, variant=None):
    """Conditions of a mode. Every supply point steps around its own VDD/2 and holds the op and loop
    rows at both ends of its own common-mode range (cm_range)."""
    supply_ends = (round(vdd * (1 - SUPPLY_TOL), 4), round(vdd * (1 + SUPPLY_TOL), 4))

    def C(c, t, benches, v=vdd, cm=None):
        return Condition(c, t, v, round(v / 2, 4) if cm is None else cm, benches, vdd)

    lo, hi = supply_ends
    if mode == "short":
        # typical and the two extreme corners with every bench (the brief's CI), then each limited row at its
        # worst condition of the committed full sign-off, with the benches that measure it
        pvt = [("tt", 27), ("ss", -40), ("ff", 85)]
        names = {f"{c}_{'m' if t < 0 else ''}{abs(t)}" for c, t in pvt}
        extra = {}
        for row, cname in worst_conditions(variant).items():
            if row in WORST_ROW_BENCHES and not cname.startswith("mc:") and cname not in names:
                extra.setdefault(cname, set()).update(WORST_ROW_BENCHES[row])
        supply, cm = [], []
        for cname in sorted(extra):
            c, t, v, m = parse_condition(cname, vdd)
            benches = tuple(b for b in ALL_BENCHES if b in extra[cname])
            (cm if abs(m - v / 2) > 1e-9 else supply).append(C(c, t, benches, v=v, cm=m))
    elif mode == "full":
        pvt = [(c, t) for c in ("tt", "ss", "ff", "sf", "fs") for t in (27,)]
        pvt += [(c, t) for c in ("tt", "ss", "ff") for t in (-40, 85)]
        three = [(c, t) for c in ("tt", "ss", "ff") for t in (-40, 27, 85)]
        supply = [C(c, t, ALL_BENCHES, v=v) for c, t in three for v in supply_ends]
        cm = [C(c, t, CM_BENCHES, v=v, cm=e) for c, t in three for v in (vdd,) + supply_ends for e in cm_range(v)]
    else:
        raise ValueError(f"unknown bench mode {mode!r} (full or short)")
    pvt = [C(c, t, ALL_BENCHES) for c, t in pvt]
    return pvt + supply + cm


def plan(mode, role="ota", vdd=VDD_NOM, variant=None):
    """The bench plan of one netlist. role: "ota" (the variant under sign-off, schematic or
    post-layout) or "class_a" (its class-A reference: op and step only, no Monte Carlo);
    vdd: the variant's nominal supply (supply_mv / 1000); variant: its name (the short form's worst
    conditions, spec/worst_conditions.toml; None: the default's)."""
    if role not in ("ota", "class_a"):
        raise ValueError(f"unknown plan role {role!r}")
    conds = _grid(mode, vdd, variant)
    if role == "class_a":
        conds = [Condition(c.corner, c.temp, c.vdd, c.vcm, CLASS_A_BENCHES, vdd) for c in conds if "step" in c.benches]
        return Plan(mode, role, conds, [])
    if mode == "short":
        seeds, corners = MC_SEEDS_SHORT, ["tt", "ss", "ff"]
        # the Monte Carlo rows' worst set of the full sign-off joins (its first seed)
        for row, cname in worst_conditions(variant).items():
            c = cname.removeprefix("mc:").removesuffix("_mismatch")
            if cname.startswith("mc:") and cname.endswith("_mismatch") and c not in corners:
                corners.append(c)
    else:
        seeds, corners = MC_SEEDS_FULL, ("tt", "ss", "ff", "sf", "fs")
    mc = [McSet(f"mos_{c}_mismatch", seeds[f"{c}_mismatch"]) for c in corners]
    mc.append(McSet("mos_tt_stat", seeds["tt_stat"], judged=False))
    return Plan(mode, role, conds, mc)


if __name__ == "__main__":
    import json
    import sys
    print(json.dumps(plan(*(sys.argv[1:3] or ["full"])).to_json(), indent=1))
