"""What the tile benches share (tools/tile_op.py, tile_mc.py, tile_xtalk.py, tile_rows.py): the tile
netlist read and flattened (schematic or Magic's flat extraction), every transistor given to its
channel or to the bias bank, the bench's common arguments, the deck's sources, Kirchhoff on both rails
and the ngspice run (a non-zero exit of ngspice is a failure of the run, named).

Imported by the tools of this folder (python3 tools/<tool>.py puts tools/ first on the path).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_benches as rb  # noqa: E402  (the count limit of every ngspice run)

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# Kirchhoff on both rails at every operating point of a tile bench (and in each Monte Carlo run): the current
# the supply source Vdd delivers = the drain currents of the devices on vdd, and the current the ground-rail
# source Vss takes = the drain currents of the devices on vss, each within the single block's tolerance. The
# judgement is tools/run_benches.py's opcheck_eval (KCL_TOL, 1 %), on the groups below: the tile's deck draws
# its bias out of ibias into node 0 (deck_head), so no bias source is on either rail.
RAIL_GROUPS = ({"rail": "vdd", "supply": "Vdd", "bias": [], "insts": ["Xtile"]},
               {"rail": "vss", "supply": "Vss", "bias": [], "insts": ["Xtile"]})
# a net of a rail: its pin, or in a rail-resistance netlist (<tile>_rails) one of its taps <rail>_<i>
RAIL_NET = {r: re.compile(rf"^{r}(_\d+)?$") for r in ("vdd", "vss")}
# the line run_deck adds to the log when ngspice exits non-zero (failures names it)
EXIT_LINE = "ngspice exit code"
CHAN = re.compile(r"^(?:in(\d+)[pn]|out(\d+)|ib(\d+))$")
# a log line with one of these is a run that did not finish: never a figure (and so is a line of the
# count limit of run_benches.with_point_limit having fired: failures names it)
FAILURE = re.compile(r"(?i)singular matrix|timestep too small|no convergence|error:|aborted")


def parse(path):
    """subckt name -> (pins, [card tokens]); lines joined at '+'."""
    subs, cur, lines = {}, None, []
    for raw in Path(path).read_text().split("\n"):
        s = raw
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    for s in lines:
        t = s.split()
        if not t or t[0].startswith("*"):
            continue
        k = t[0].lower()
        if k == ".subckt":
            cur = t[1]
            subs[cur] = ([p for p in t[2:] if "=" not in p], [])
        elif k == ".ends":
            cur = None
        elif cur is not None and k[0] in "xc":
            subs[cur][1].append(t)
    return subs


def flatten(subs, top):
    """Transistors of `top`: (path, model, {d,g,s,b: net}) with nets as top-level names or
    instance-path names."""
    out = []

    def walk(cell, path, netmap):
        pins, cards = subs[cell]
        for t in cards:
            if not t[0][0] in "Xx":
                continue
            args = [a for a in t[1:] if "=" not in a]
            model = args[-1]
            nets = args[:-1]
            loc = lambda n: netmap.get(n, f"{path}{n}" if path else n)
            name = f"{path}{t[0].lower()}"
            if model in MODELS:
                out.append((name, model, dict(zip("dgsb", [loc(n) for n in nets]))))
            elif model in subs:
                sp = subs[model][0]
                walk(model, name + ".", {p: loc(n) for p, n in zip(sp, nets)})

    walk(top, "", {p: p for p in subs[top][0]})
    return out


def instance_channels(devs):
    """Post-layout: OTA instance prefix ('<ota>_<u>/') -> channel, from devices touching channel pins."""
    votes = defaultdict(lambda: defaultdict(int))
    for _, _, n in devs:
        chans = {int(next(g for g in m.groups() if g)) for v in n.values() if (m := CHAN.match(v))}
        for v in n.values():
            if "/" in v:
                for c in chans:
                    votes[v.split("/")[0]][c] += 1
    return {p: max(v, key=v.get) for p, v in votes.items()}


def channel_of(nets, inst):
    for v in nets.values():
        m = CHAN.match(v)
        if m:
            return int(next(g for g in m.groups() if g))
        m = re.match(r"^xch(\d+)\.", v)
        if m:
            return int(m.group(1))
        if "/" in v and v.split("/")[0] in inst:
            return inst[v.split("/")[0]]
    return None


def tile_pins(n):
    return {f"in{k}p" for k in range(n)} | {f"in{k}n" for k in range(n)} | {f"out{k}" for k in range(n)} | {"ibias", "vdd", "vss"}


def load_tile(netlist, cell, n, tool, check_pins=True):
    """(pins, transistors, OTA instance -> channel) of the tile subcircuit `cell` in `netlist`; exits
    if the cell is missing or (check_pins) its pins are not the tile's of n channels."""
    subs = parse(netlist)
    if cell not in subs:
        sys.exit(f"{tool}: no subcircuit {cell} in {netlist}")
    pins = subs[cell][0]
    if check_pins and set(pins) != tile_pins(n):
        sys.exit(f"{tool}: {cell} pins {sorted(set(pins) ^ tile_pins(n))} differ from the tile's")
    devs = flatten(subs, cell)
    return pins, devs, instance_channels(devs)


def follower_nodes(n, inp, inn, out="o{k}"):
    """Node of every tile pin in a deck where channel k's pins in<k>p, in<k>n, out<k> go to the
    nodes inp(k), inn(k) and out.format(k=k)."""
    node = {"vdd": "vdd", "vss": "vss", "ibias": "ibias"}
    for k in range(n):
        node.update({f"in{k}p": inp(k), f"in{k}n": inn(k), f"out{k}": out.format(k=k)})
    return node


def arg_parser(doc, spec=True, corner=True):
    """The arguments every tile bench takes."""
    ap = argparse.ArgumentParser(description=doc, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--variant", required=True)
    ap.add_argument("--channels", type=int, required=True)
    ap.add_argument("--spiceinit", required=True)
    if spec:
        ap.add_argument("--spec", default="spec/spec.toml")
    if corner:
        ap.add_argument("--corner", default="tt")
    ap.add_argument("--vcm", type=float, default=0.6)
    ap.add_argument("--label", default="schematic")
    ap.add_argument("--out", required=True)
    return ap


def variant_bias(path):
    """(vdd V, ibias A drawn out of the tile's ibias pin, load F) of a channel variant."""
    v = tomllib.loads(Path(path).read_text())
    return v["supply_mv"] / 1000, v["tail_current_pa"] * 1e-12 / v["bias_ratio"], v["load_class_pf"] * 1e-12


def spec_rows(path):
    return {r["id"]: r for r in tomllib.loads(Path(path).read_text())["row"]}


def deck_head(title, netlist, section, temp, vdd, ibias, vcm):
    """First lines of a tile deck: the netlist, the model section, supplies, the bias drawn out of
    the tile's ibias pin, the common mode on node vcm."""
    return [f"* {title}", f'.include "{Path(netlist).resolve()}"', f".lib cornerMOSlv.lib {section}",
            f".temp {temp}", f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Ib ibias 0 {ibias:.6e}", f"Vcm vcm 0 {vcm}"]


def tile_instance(pins, cell, node):
    return "Xtile " + " ".join(node[p] for p in pins) + f" {cell}"


def run_deck(deck, spiceinit, name="bench.cir", keep=(), threads=None, workdir=None):
    """ngspice -b on the deck in a fresh folder (workdir, emptied first, else a temporary one); returns
    (log, {file: text}) for the files in keep that the run wrote. threads: ngspice's device-evaluation
    threads (None: the init file's own)."""
    if workdir is None:
        with tempfile.TemporaryDirectory() as td:
            return _run_in(deck, spiceinit, name, keep, threads, Path(td))
    wd = Path(workdir)
    if wd.exists():
        shutil.rmtree(wd)
    wd.mkdir(parents=True)
    return _run_in(deck, spiceinit, name, keep, threads, wd)


def _run_in(deck, spiceinit, name, keep, threads, wd):
    init = Path(spiceinit).read_text()
    if threads is not None:
        init = init.rstrip("\n") + f"\nset num_threads={threads}\n"
    (wd / ".spiceinit").write_text(init)
    # bounded by counts like every bench: each analysis stops at rb.MAX_ANALYSIS_POINTS accepted points
    (wd / name).write_text(rb.with_point_limit("\n".join(deck) + "\n"))
    env = dict(os.environ, PDK="ihp-sg13g2")
    if threads is not None:
        env.update(OMP_NUM_THREADS=str(threads), OMP_WAIT_POLICY="passive")
    r = subprocess.run(["ngspice", "-b", name], cwd=wd, capture_output=True, text=True, env=env)
    log = r.stdout + r.stderr
    if r.returncode != 0:
        # a run that ngspice ends in failure is no figure, whatever its log holds (failures names this line)
        log += f"\n{EXIT_LINE} {r.returncode}: ngspice -b {name} did not exit 0\n"
    (wd / "ngspice.log").write_text(log)
    files = {f: (wd / f).read_text() for f in keep if (wd / f).exists()}
    return log, files


def failures(log):
    """The lines of a log that show a run that did not finish: a failure signature (FAILURE), the count limit
    having fired, and ngspice's non-zero exit (the line run_deck adds)."""
    limit = dict((line, what) for what, line in rb.count_limit_failures(log))
    out = []
    for l in log.splitlines():
        if l.startswith(EXIT_LINE):
            out.append(l.strip())
        elif FAILURE.search(l):
            out.append(l)
        elif rb.COUNT_LIMIT_RX.search(l):
            out.append(f"{limit.get(l.strip()[:160], 'count limit')}: {l.strip()}")
    return out


def ids_vector(path, model):
    """ngspice vector of the drain current of a flattened transistor inside instance Xtile."""
    return f"@n.xtile.{path}.n{model}[ids]"


def rail_devices(devs, rail):
    """The transistors (path, model, nets) with drain or source, not both, on the rail (RAIL_NET): those that
    carry the rail's current (run_benches.opcheck_snippet's rule; one with both on the rail carries none)."""
    on = RAIL_NET[rail].match
    return [(p, m, nets) for p, m, nets in devs if bool(on(nets["d"])) != bool(on(nets["s"]))]


def rail_keys(n_vdd, n_vss):
    """The RESULT keys of one operating point's rail currents (rail_echo): I(Vdd), I(Vss), the drain current of
    each device on vdd (ids<i>) and on vss (ids_vss<i>)."""
    return ["ivdd", "ivss"] + [f"ids{i}" for i in range(n_vdd)] + [f"ids_vss{i}" for i in range(n_vss)]


def rail_echo(on_vdd, on_vss):
    """The deck's lines printing, after an op, the rail currents of rail_keys."""
    return (["echo RESULT ivdd $&i(vdd)", "echo RESULT ivss $&i(vss)"]
            + [f"echo RESULT ids{i} $&{ids_vector(p, m)}" for i, (p, m, _) in enumerate(on_vdd)]
            + [f"echo RESULT ids_vss{i} $&{ids_vector(p, m)}" for i, (p, m, _) in enumerate(on_vss)])


def kirchhoff(run, n_vdd, n_vss, extra=None):
    """(records, error or None) of Kirchhoff on both rails of one operating point: run holds its RESULT values
    (rail_keys); extra {rail: A} is a branch into that rail outside the tile (the fault bench's short from an
    output to the rail), counted with the rail's devices. Judged by run_benches.opcheck_eval (KCL_TOL), whose
    error names the rail; a value it needs that is missing, or a rail without devices, is the error."""
    missing = [k for k in rail_keys(n_vdd, n_vss) if k not in run]
    if missing:
        return [], "Kirchhoff: results missing: " + ", ".join(missing[:8]) + (f" (+{len(missing) - 8})" if len(missing) > 8 else "")
    extra = extra or {}
    res = {"opk_sup_0": [run["ivdd"]], "opk_dev_0": [run[f"ids{i}"] for i in range(n_vdd)] + ([extra["vdd"]] if "vdd" in extra else []),
           "opk_sup_1": [run["ivss"]], "opk_dev_1": [run[f"ids_vss{i}"] for i in range(n_vss)] + ([extra["vss"]] if "vss" in extra else [])}
    return rb.opcheck_eval(res, list(RAIL_GROUPS), 0.0)


def split_currents(ids, owner):
    """Per-channel and bank supply current from the drain currents of the devices on vdd
    (ids[i] for device i, owner[i] its channel or None for the bank)."""
    per, bank = defaultdict(float), 0.0
    for x, c in zip(ids, owner):
        if c is None:
            bank += abs(x)
        else:
            per[c] += abs(x)
    return per, bank
