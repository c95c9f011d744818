"""Small ngspice benches shared by the Verilog-A model extraction and the model-vs-transistor test.

A DUT is either the transistor subcircuit (`Dut.transistor`) or the compiled OSDI behavioural model
(`Dut.model`); both have the ports inp inn out ibias vdd vss, so every bench is written once.
`Dut.probe` is the transistor subcircuit with internal nodes brought out as extra ports (a renamed
copy of the subcircuit, written into the bench folder): the benches that force an internal node
(`force=`, `forced_sweeps`, `cm_sweep`, `node_sweep`, `out_sweep`, `twoport`; the two-stage model's extraction) use it.
Test conditions (issue 6): VDD from the variant, an ideal current source 2Ib/bias_ratio from vdd into
ibias, Vcm 0.6 V, CL = load_class_pf; ideal elements only. Each run happens in its own folder with
a copy of build/spiceinit as .spiceinit.
"""
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if os.path.join(ROOT, "tools") not in sys.path:
    sys.path.insert(0, os.path.join(ROOT, "tools"))
import run_benches as rb  # noqa: E402  (the count limit of every ngspice run)
VCM = 0.6


@dataclass
class Conditions:
    vdd: float
    ibias: float
    cl: float
    itail: float
    topology: str

    @staticmethod
    def from_variant(path):
        with open(path, "rb") as f:
            v = tomllib.load(f)
        itail = v["tail_current_pa"] * 1e-12
        return Conditions(vdd=v["supply_mv"] / 1000, ibias=itail / v["bias_ratio"], cl=v["load_class_pf"] * 1e-12,
                          itail=itail, topology=v["topology"])


@dataclass
class Dut:
    kind: str  # "transistor" or "model"
    cell: str
    path: str  # .spice netlist or .osdi file
    overrides: dict = field(default_factory=dict)  # model parameters (planted faults)
    extra_ports: tuple = ()  # internal nodes brought out (Dut.probe)

    @staticmethod
    def transistor(spice, cell):
        return Dut("transistor", cell, os.path.abspath(spice))

    @staticmethod
    def probe(spice, cell, nodes, folder):
        """The transistor subcircuit with the internal `nodes` as extra ports: a copy renamed
        `<cell>_probe` (in `folder`); the devices and their connections are unchanged."""
        with open(spice) as f:
            text = f.read()
        head = re.compile(rf"^(\.subckt\s+){re.escape(cell)}(\s+[^\n]*)$", re.M | re.I)
        if len(head.findall(text)) != 1:
            raise RuntimeError(f"{spice}: no single .subckt {cell}")
        text = head.sub(lambda m: f"{m.group(1)}{cell}_probe{m.group(2)} {' '.join(nodes)}", text)
        text = re.sub(rf"^(\.ends)\s+{re.escape(cell)}\s*$", rf"\1 {cell}_probe", text, flags=re.M | re.I)
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{cell}_probe.spice")
        with open(path, "w") as f:
            f.write(text)
        return Dut("transistor", cell, os.path.abspath(path), extra_ports=tuple(nodes))

    @staticmethod
    def model(osdi, cell, **overrides):
        return Dut("model", cell, os.path.abspath(osdi), dict(overrides))

    def header(self):
        if self.kind == "transistor":
            return f'.lib cornerMOSlv.lib mos_tt\n.temp 27\n.include "{self.path}"\n'
        ov = " ".join(f"{k}={v:.9g}" for k, v in sorted(self.overrides.items()))
        return f".temp 27\n.model otam {self.cell}_va {ov}\n"

    def pre_control(self):
        return f"pre_osdi {self.path}\n" if self.kind == "model" else ""

    def inst(self, tag, inp, inn, out, ib, vdd="vdd", vss="vss", extra=None):
        """`extra`: {internal node: bench node} for a probe DUT (unlisted ones get their own name)."""
        if self.kind == "transistor":
            if self.extra_ports:
                ext = " ".join((extra or {}).get(n, f"p{tag}_{n}") for n in self.extra_ports)
                return f"X{tag} {inp} {inn} {out} {ib} {vdd} {vss} {ext} {self.cell}_probe\n"
            return f"X{tag} {inp} {inn} {out} {ib} {vdd} {vss} {self.cell}\n"
        if extra:
            raise ValueError("internal nodes can be forced on the transistor netlist only")
        return f"N{tag} {inp} {inn} {out} {ib} {vdd} {vss} otam\n"


def run(deck, folder, allow=None, max_points=rb.MAX_ANALYSIS_POINTS):
    """Run `deck` in `folder` (with the kit .spiceinit); return stdout. Raises on ngspice errors
    (except lines matching the regex `allow`). Every analysis is bounded to max_points accepted points
    (run_benches.with_point_limit); reaching the limit is an error like the others."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, "build", "spiceinit")) as f:
        init = f.read()
    # one ngspice thread per bench: the benches run side by side, and spinning OpenMP threads
    # under load turn second-long runs into minutes
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(init.rstrip("\n") + "\nset num_threads=1\n")
    with open(os.path.join(folder, "deck.cir"), "w") as f:
        f.write(rb.with_point_limit(deck, max_points))
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    r = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True, env=env)
    out = r.stdout + r.stderr
    bad = [l for l in out.splitlines() if re.search(r"(?i)\berror\b|not found|singular|timestep too small", l)
           and "warning" not in l.lower() and not (allow and re.search(allow, l))]
    bad += [f"{what}: {line}" for what, line in rb.count_limit_failures(out)]
    if r.returncode or bad or "RESULT done" not in out:
        raise RuntimeError(f"ngspice failed in {folder} (rc={r.returncode}):\n" + "\n".join(bad or out.splitlines()[-30:]))
    return out


def results(out):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^RESULT (\S+) = ?(\S+)", out, re.M)
            if re.fullmatch(r"[-+0-9.eE]+", m.group(2))}


def load(path):
    """wrdata file written with wr_singlescale + wr_vecnames -> list of columns (a complex vector
    takes two columns, real and imaginary, under the same name)."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return [data[:, i] for i in range(data.shape[1])]


def supplies(c):
    return f"Vdd vdd 0 {c.vdd}\nVss vss 0 0\n"


# ---------------------------------------------------------------- AC: open loop, loop gain, Zout
def ac(dut, c, folder, probe=None):
    """Open-loop gain (DC feedback through 1 TH, inverting input AC-grounded by 1 F) into CL, and
    the unloaded output impedance (AC current into the output, inputs held the same way).
    Returns f, complex A(f), complex Zout(f) and, for the transistor with `probe` (an internal node
    name; True = "a", the NL-CM's node A), V(probe)/vid as "Vp" (and "Va" for node A)."""
    d = dut
    node = "a" if probe is True else probe
    extra = f" v(x1.{node})" if (node and d.kind == "transistor") else ""
    deck = f"""* ac bench ({d.kind}) of {d.cell}
{d.header()}{supplies(c)}Ib1 vdd ib1 {c.ibias}
Vinp1 inp1 0 dc {VCM} ac 1
{d.inst(1, 'inp1', 'inn1', 'out1', 'ib1')}CL1 out1 0 {c.cl}
Lfb1 out1 inn1 1T
Cfb1 inn1 0 1
Ib2 vdd ib2 {c.ibias}
Vinp2 inp2 0 dc {VCM}
{d.inst(2, 'inp2', 'inn2', 'out2', 'ib2')}Lfb2 out2 inn2 1T
Cfb2 inn2 0 1
Iz 0 out2 dc 0 ac 1
.control
{d.pre_control()}op
echo RESULT vout_op = $&v(out1)
echo RESULT vbias_op = $&v(ib1)
ac dec 40 0.1 1g
set wr_singlescale
set wr_vecnames
wrdata ac.dat v(out1) v(out2){extra}
echo RESULT done 1
.endc
.end
"""
    out = run(deck, folder)
    r = results(out)
    t = load(os.path.join(folder, "ac.dat"))
    f = t[0]
    col = lambda i: t[1 + 2 * i] + 1j * t[2 + 2 * i]
    res = {"f": f, "A": col(0), "Z": col(1), "vout_op": r["vout_op"], "vbias_op": r["vbias_op"]}
    if extra:
        res["Vp"] = col(2)
        if node == "a":
            res["Va"] = res["Vp"]
    return res


def crossing(f, y, level):
    """First frequency where the decreasing series y crosses `level` (log-linear interpolation)."""
    idx = np.nonzero((y[:-1] >= level) & (y[1:] < level))[0]
    if not len(idx):
        return math.nan
    i = idx[0]
    lf = np.interp(level, [y[i + 1], y[i]], [math.log10(f[i + 1]), math.log10(f[i])])
    return 10 ** lf


def ac_metrics(res):
    f, A = res["f"], res["A"]
    mag = 20 * np.log10(np.abs(A))
    ph = np.degrees(np.unwrap(np.angle(A)))
    a0 = float(mag[0])
    gbw = crossing(f, mag, 0.0)
    pm = 180 + float(np.interp(math.log10(gbw), np.log10(f), ph)) if math.isfinite(gbw) else math.nan
    return {"dc_gain_db": a0, "gbw_hz": gbw, "pm_deg": pm}


# ---------------------------------------------------------------- Iout vs Vid
def iout(dut, c, folder, vmax=0.6, step=0.002, vcm=VCM, probe=None, vcenter=0.0):
    """Output held at Vcm; differential input swept with the input common mode at `vcm` (default
    Vcm).
    Returns vid, iout (positive = OTA sources current), idd (total from the supply, minus the bias
    source) and, for the transistor with `probe` (an internal node name), its voltage "vp"."""
    d = dut
    pv = f" v(x1.{probe})" if (probe and d.kind == "transistor") else ""
    # (vcenter = 0: the sweep text as before, so the NL-CM's decks are unchanged)
    sweep = f"{-vmax} {vmax} {step}" if vcenter == 0 else f"{vcenter - vmax:.9g} {vcenter + vmax:.9g} {step}"
    deck = f"""* iout bench ({d.kind}) of {d.cell}
{d.header()}{supplies(c)}Ib vdd ibias {c.ibias}
Vid vd 0 0
Binp inp 0 V={vcm}+v(vd)/2
Binn inn 0 V={vcm}-v(vd)/2
{d.inst(1, 'inp', 'inn', 'out', 'ibias')}Vout out 0 {VCM}
.control
{d.pre_control()}dc Vid {sweep}
set wr_singlescale
set wr_vecnames
wrdata iout.dat i(vout) i(vdd){pv}
echo RESULT done 1
.endc
.end
"""
    run(deck, folder)
    t = load(os.path.join(folder, "iout.dat"))
    res = {"vid": t[0], "iout": t[1], "idd": -t[2] - c.ibias}
    if pv:
        res["vp"] = t[3]
    return res


def iout_metrics(res):
    return {"iout_src_max_ua": float(res["iout"].max()) * 1e6, "iout_snk_max_ua": float(-res["iout"].min()) * 1e6}


# ---------------------------------------------------------------- unity-gain step
def step(dut, c, folder, vstep=0.4, t0=5e-6, half=100e-6, tstep=10e-9):
    """Unity-gain follower into CL; input steps from Vcm-vstep/2 to Vcm+vstep/2 at t0 and back at
    t0+half. Returns t, vin, vout (linearised on tstep)."""
    d = dut
    lo, hi = VCM - vstep / 2, VCM + vstep / 2
    tstop = t0 + 2 * half
    deck = f"""* step bench ({d.kind}) of {d.cell}
{d.header()}{supplies(c)}Ib vdd ibias {c.ibias}
Vin inp 0 pulse({lo} {hi} {t0} 1n 1n {half - 1e-9} {2 * half})
{d.inst(1, 'inp', 'out', 'out', 'ibias')}CL out 0 {c.cl}
.control
{d.pre_control()}tran {tstep} {tstop} 0 {tstep}
linearize v(out) v(inp)
set wr_singlescale
set wr_vecnames
wrdata step.dat v(inp) v(out)
echo RESULT done 1
.endc
.end
"""
    run(deck, folder)
    t = load(os.path.join(folder, "step.dat"))
    return {"t": t[0], "vin": t[1], "vout": t[2], "t0": t0, "half": half}


def step_metrics(res):
    """10-90 % slew rate of the rising and falling edges (V/us), between the settled levels."""
    t, v, t0, half = res["t"], res["vout"], res["t0"], res["half"]

    def edge(start, stop, rising):
        i0 = np.searchsorted(t, start)
        i1 = np.searchsorted(t, stop) - 1
        v0, v1 = v[i0 - 1], v[i1]
        seg_t, seg_v = t[i0:i1], v[i0:i1]
        lo, hi = v0 + 0.1 * (v1 - v0), v0 + 0.9 * (v1 - v0)
        s = seg_v if rising else -seg_v
        l, h = (lo, hi) if rising else (-lo, -hi)
        t10 = seg_t[np.argmax(s >= l)]
        t90 = seg_t[np.argmax(s >= h)]
        return abs(hi - lo) / (t90 - t10) / 1e6, v0, v1

    sr_p, v0, v1 = edge(t0, t0 + half, True)
    sr_n, _, v2 = edge(t0 + half, t0 + 2 * half, False)
    return {"sr_pos_v_per_us": sr_p, "sr_neg_v_per_us": sr_n, "v_low": v0, "v_high": v1, "v_low_end": v2}


# ---------------------------------------------------------------- output-current step (held output)
def istep(dut, c, folder, vstep=0.4, t0=1e-6, hold=29e-6, tstep=5e-9, vcm=VCM, single=False):
    """Output held at Vcm, input common mode at `vcm` (default Vcm); the differential input steps
    0 -> +vstep -> 0 -> -vstep -> 0, each level held for `hold`. `single`: the input steps on inp alone
    (inn held at `vcm`: the common mode moves by half the step, as at a follower's edge). Returns t,
    vid, vc (the input common mode), vout (the held output, VCM) and iout (positive = sourcing): the
    speed of the class-AB boost."""
    vout = VCM
    d = dut
    pts = [(0, 0), (t0, 0)]
    for k, lev in enumerate((vstep, 0, -vstep, 0)):
        ts = t0 + k * hold
        pts += [(ts + 1e-9, lev), (ts + hold, lev)]
    pwl = " ".join(f"{t:.9g} {v:.6g}" for t, v in pts)
    tstop = pts[-1][0]
    deck = f"""* output-current step ({d.kind}) of {d.cell}
{d.header()}{supplies(c)}Ib vdd ibias {c.ibias}
Vid vd 0 pwl({pwl})
Binp inp 0 V={vcm}+v(vd){'' if single else '/2'}
Binn inn 0 V={vcm}{'' if single else '-v(vd)/2'}
{d.inst(1, 'inp', 'inn', 'out', 'ibias')}Vout out 0 {vout}
.control
{d.pre_control()}tran {tstep} {tstop} 0 {tstep}
linearize v(vd) i(vout)
set wr_singlescale
set wr_vecnames
wrdata istep.dat v(vd) i(vout)
echo RESULT done 1
.endc
.end
"""
    run(deck, folder)
    t = load(os.path.join(folder, "istep.dat"))
    return {"t": t[0], "vid": t[1], "vc": vcm + t[1] / 2 if single else np.full_like(t[1], vcm), "vout": vout,
            "iout": t[2], "t0": t0, "hold": hold}


# ---------------------------------------------------------------- transconductance pole vs Vid
def forced_lines(dut, force, tag=1):
    """Sources holding internal nodes of a probe DUT: {node: dc volts} -> (netlist lines, extra map).
    The source of node n is `Vf_n`; i(Vf_n) is the current the subcircuit pushes out into that node."""
    force = force or {}
    if force and dut.kind != "transistor":
        raise ValueError("internal nodes can be forced on the transistor netlist only")
    lines = "".join(f"Vf_{n} f{tag}_{n} 0 dc {v:.9g}\n" for n, v in force.items())
    return lines, {n: f"f{tag}_{n}" for n in force}


def gm_poles(dut, c, folder, vcm=VCM, vmax=0.6, step=0.01, force=None, meters=("vout",), vcenter=0.0):
    """Output held at Vcm, input common mode at `vcm`, internal nodes of a probe DUT held by `force`
    ({node: volts}); for each DC differential input on a grid (centred on `vcenter`), an AC run of
    the currents of the sources named in `meters` (default the output's): returns vid, and per
    meter the low-frequency transconductance g0 and its -3 dB frequency f3 (NaN where it could not
    be measured) -- for the first meter as "g0"/"f3", for each as "by_meter"[m] = (g0, f3).
    NL-CM, Vid = 0: the non-dominant pole of the OTA (node A); in the boosted states the pole of
    the NL-CM."""
    d = dut
    n = int(round(2 * vmax / step)) + 1
    fl, ext = forced_lines(d, force)
    meas = "".join(f"""  let g{k} = abs(i({m}))
  let g0{k} = g{k}[0]
  let f3{k} = -1
  meas ac f3{k} when g{k}=g0{k}*0.7071 fall=1
""" for k, m in enumerate(meters))
    echo = " ".join(f"$&g0{k} $&f3{k}" for k in range(len(meters)))
    deck = f"""* transconductance pole vs Vid ({d.kind}) of {d.cell}
{d.header()}{supplies(c)}Ib vdd ibias {c.ibias}
Vid vd 0 dc 0 ac 1
Binp inp 0 V={vcm}+v(vd)/2
Binn inn 0 V={vcm}-v(vd)/2
{fl}{d.inst(1, 'inp', 'inn', 'out', 'ibias', extra=ext)}Vout out 0 {VCM}
.control
{d.pre_control()}let k = 0
while k < {n}
  let v = {vcenter - vmax:.9g} + k * {step}
  alter vid dc = v
  ac dec 20 1 1g
{meas}  echo POLE $&v {echo}
  destroy ac1
  let k = k + 1
end
echo RESULT done 1
.endc
.end
"""
    out = run(deck, folder, allow=r"measure +f3\d* +when.*out of interval")
    rows = []
    for m in re.finditer(r"^POLE (.*)$", out, re.M):
        tok = m.group(1).split()
        row = [float(tok[0])]
        for k in range(len(meters)):
            g0 = float(tok[1 + 2 * k])
            try:
                f3 = float(tok[2 + 2 * k])
            except (ValueError, IndexError):
                f3 = math.nan
            row += [g0, f3 if f3 > 0 else math.nan]
        rows.append(row)
    if len(rows) != n:
        raise RuntimeError(f"gm_poles: {len(rows)} of {n} points in {folder}")
    a = np.array(rows)
    by = {m: (a[:, 1 + 2 * k], a[:, 2 + 2 * k]) for k, m in enumerate(meters)}
    return {"vid": a[:, 0], "g0": a[:, 1], "f3": a[:, 2], "by_meter": by}


# ---------------------------------------------------------------- internal node held (probe DUT)
def forced_sweeps(dut, c, folder, node, levels, vmax=0.6, step=0.001, vcenter=0.0, vcm=VCM, hold=None):
    """Output held at Vcm, internal `node` held at each of `levels` (V) in turn (the other internal
    nodes of `hold`, {node: volts}, held throughout); the differential input swept over vcenter +- vmax.
    Returns vid, and per level the current the subcircuit pushes into the held node ("inode", rows x
    points), into each node of `hold` ("ihold"[n], rows x points) and the output current ("iout", + =
    sourcing)."""
    d = dut
    hold = dict(hold or {})
    fl, ext = forced_lines(d, {node: levels[0], **hold})
    meters = " ".join(f"i(vf_{n})" for n in hold)
    runs = "".join(f"""alter vf_{node} dc = {v:.9g}
dc Vid {vcenter - vmax:.9g} {vcenter + vmax:.9g} {step}
wrdata fs{j}.dat i(vf_{node}) i(vout) {meters}
destroy all
""" for j, v in enumerate(levels))
    deck = f"""* internal node {node} held, Iout and I({node}) vs Vid ({d.kind}) of {d.cell}
{d.header()}{supplies(c)}Ib vdd ibias {c.ibias}
Vid vd 0 0
Binp inp 0 V={vcm}+v(vd)/2
Binn inn 0 V={vcm}-v(vd)/2
{fl}{d.inst(1, 'inp', 'inn', 'out', 'ibias', extra=ext)}Vout out 0 {VCM}
.control
{d.pre_control()}set wr_singlescale
set wr_vecnames
{runs}echo RESULT done 1
.endc
.end
"""
    run(deck, folder)
    vid, ino, io, ih = None, [], [], {n: [] for n in hold}
    for j in range(len(levels)):
        t = load(os.path.join(folder, f"fs{j}.dat"))
        vid = t[0]
        ino.append(t[1])
        io.append(t[2])
        for k, n in enumerate(hold):
            ih[n].append(t[3 + k])
    return {"vid": vid, "levels": np.array(levels, float), "inode": np.array(ino), "iout": np.array(io),
            "ihold": {n: np.array(r) for n, r in ih.items()}}


def cm_sweep(dut, c, folder, lo, hi, step, vid=0.0, force=None):
    """Output held at Vcm, differential input at `vid`, internal nodes of a probe DUT held by `force`;
    the input common mode swept lo..hi. Returns vc, the output current ("iout") and the currents
    pushed into the held nodes ("inode"[n])."""
    d = dut
    fl, ext = forced_lines(d, force)
    names = list(force or {})
    deck = f"""* input common mode swept ({d.kind}) of {d.cell}
{d.header()}{supplies(c)}Ib vdd ibias {c.ibias}
Vid vd 0 {vid:.9g}
Vcm vc 0 {lo:.9g}
Binp inp 0 V=v(vc)+v(vd)/2
Binn inn 0 V=v(vc)-v(vd)/2
{fl}{d.inst(1, 'inp', 'inn', 'out', 'ibias', extra=ext)}Vout out 0 {VCM}
.control
{d.pre_control()}dc vcm {lo:.9g} {hi:.9g} {step}
set wr_singlescale
set wr_vecnames
wrdata cm.dat i(vout) {' '.join(f'i(vf_{n})' for n in names)}
echo RESULT done 1
.endc
.end
"""
    run(deck, folder)
    t = load(os.path.join(folder, "cm.dat"))
    return {"vc": t[0], "iout": t[1], "inode": {n: t[2 + k] for k, n in enumerate(names)}}


def held_dc_sweep(d, c, folder, title, force, vid, vcm, src, lo, hi, step, vectors, fname):
    """The deck of out_sweep and node_sweep: differential input at `vid` about `vcm`, internal nodes of
    a probe DUT held by `force`, the output held by source Vout at VCM; DC sweep of source `src` lo..hi,
    `vectors` written to `fname`. Returns the columns of the written table."""
    fl, ext = forced_lines(d, force)
    deck = f"""* {title} ({d.kind}) of {d.cell}
{d.header()}{supplies(c)}Ib vdd ibias {c.ibias}
Vid vd 0 {vid:.9g}
Binp inp 0 V={vcm}+v(vd)/2
Binn inn 0 V={vcm}-v(vd)/2
{fl}{d.inst(1, 'inp', 'inn', 'out', 'ibias', extra=ext)}Vout out 0 {VCM}
.control
{d.pre_control()}dc {src} {lo:.9g} {hi:.9g} {step}
set wr_singlescale
set wr_vecnames
wrdata {fname} {vectors}
echo RESULT done 1
.endc
.end
"""
    run(deck, folder)
    return load(os.path.join(folder, fname))


def out_sweep(dut, c, folder, lo, hi, step, vid=0.0, force=None, vcm=VCM):
    """Differential input at `vid`, internal nodes of a probe DUT held by `force`; the output voltage
    swept lo..hi (the output stage's range and its rails). Returns vo and the output current."""
    t = held_dc_sweep(dut, c, folder, "output voltage swept", force, vid, vcm, "vout", lo, hi, step, "i(vout)", "os.dat")
    return {"vo": t[0], "iout": t[1]}


def node_sweep(dut, c, folder, node, vlo, vhi, step, vid=0.0, vcm=VCM, hold=None):
    """Output held at Vcm, differential input at `vid`, the internal nodes of `hold` ({node: volts})
    held; internal `node` swept vlo..vhi. Returns v, the output current ("iout") and the current the
    subcircuit pushes into the node ("inode") and into each held one ("ihold"[n])."""
    hold = dict(hold or {})
    t = held_dc_sweep(dut, c, folder, f"internal node {node} swept", {node: vlo, **hold}, vid, vcm, f"vf_{node}",
                      vlo, vhi, step, " ".join([f"i(vf_{node})", "i(vout)"] + [f"i(vf_{n})" for n in hold]), "ns.dat")
    return {"v": t[0], "inode": t[1], "iout": t[2], "ihold": {n: t[3 + k] for k, n in enumerate(hold)}}


def twoport(dut, c, folder, node, vnode, vid=0.0, vcm=VCM, hold=None):
    """Small-signal two-port between internal `node` (port 1, held at `vnode`) and the output (port 2,
    held at Vcm), differential input at `vid`, inputs AC-grounded, the internal nodes of `hold`
    ({node: volts}) held at DC and AC ground. Returns f and the admittances Y11, Y21 (port 1 driven)
    and Y12, Y22 (port 2 driven), currents counted into the subcircuit."""
    d = dut
    body = []
    force = {node: vnode, **(hold or {})}
    forced_lines(d, force)  # refuses a model DUT
    for k, (a1, a2) in enumerate(((1, 0), (0, 1))):
        # one copy per driven port: its held sources Vf<k>_<n>, the port's also AC-driven
        fl = "".join(f"Vf{k}_{n} f{k + 1}_{n} 0 dc {v:.9g}{f' ac {a1}' if n == node else ''}\n" for n, v in force.items())
        ext = {n: f"f{k + 1}_{n}" for n in force}
        body.append(f"""Ib{k} vdd ib{k} {c.ibias}
Vid{k} vd{k} 0 {vid:.9g}
Binp{k} inp{k} 0 V={vcm}+v(vd{k})/2
Binn{k} inn{k} 0 V={vcm}-v(vd{k})/2
{fl}{d.inst(k + 1, f'inp{k}', f'inn{k}', f'out{k}', f'ib{k}', extra=ext)}Vout{k} out{k} 0 dc {VCM} ac {a2}
""")
    deck = f"""* two-port {node} / out ({d.kind}) of {d.cell}
{d.header()}{supplies(c)}{''.join(body)}.control
{d.pre_control()}ac dec 20 0.1 1g
set wr_singlescale
set wr_vecnames
wrdata tp.dat i(vf0_{node}) i(vout0) i(vf1_{node}) i(vout1)
echo RESULT done 1
.endc
.end
"""
    run(deck, folder)
    t = load(os.path.join(folder, "tp.dat"))
    col = lambda i: t[1 + 2 * i] + 1j * t[2 + 2 * i]
    # i(V) flows from the node into the source: the current into the subcircuit's port is -i(V)
    return {"f": t[0], "Y11": -col(0), "Y21": -col(1), "Y12": -col(2), "Y22": -col(3)}
