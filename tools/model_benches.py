"""Small ngspice benches shared by the Verilog-A model extraction and the model-vs-transistor test.

A DUT is either the transistor subcircuit (`Dut.transistor`) or the compiled OSDI behavioural model
(`Dut.model`); both have the ports inp inn out ibias vdd vss, so every bench is written once.
Test conditions (issue 6): VDD from the variant, an ideal current source 2Ib/bias_ratio from vdd into
ibias, Vcm 0.6 V, CL = load_class_pf; ideal elements only. Each run happens in its own folder with
a copy of build/spiceinit as .spiceinit.
"""
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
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

    @staticmethod
    def transistor(spice, cell):
        return Dut("transistor", cell, os.path.abspath(spice))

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

    def inst(self, tag, inp, inn, out, ib, vdd="vdd", vss="vss"):
        if self.kind == "transistor":
            return f"X{tag} {inp} {inn} {out} {ib} {vdd} {vss} {self.cell}\n"
        return f"N{tag} {inp} {inn} {out} {ib} {vdd} {vss} otam\n"


def run(deck, folder, timeout=300, allow=None):
    """Run `deck` in `folder` (with the kit .spiceinit); return stdout. Raises on ngspice errors
    (except lines matching the regex `allow`)."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, "build", "spiceinit")) as f:
        init = f.read()
    # one ngspice thread per bench: the benches run side by side, and spinning OpenMP threads
    # under load turn second-long runs into minutes
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(init.rstrip("\n") + "\nset num_threads=1\n")
    with open(os.path.join(folder, "deck.cir"), "w") as f:
        f.write(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    r = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True, timeout=timeout,
                       env=env)
    out = r.stdout + r.stderr
    bad = [l for l in out.splitlines() if re.search(r"(?i)\berror\b|not found|singular|timestep too small", l)
           and "warning" not in l.lower() and not (allow and re.search(allow, l))]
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
def ac(dut, c, folder, probe_a=False):
    """Open-loop gain (DC feedback through 1 TH, inverting input AC-grounded by 1 F) into CL, and
    the unloaded output impedance (AC current into the output, inputs held the same way).
    Returns f, complex A(f), complex Zout(f) and, for the transistor with probe_a, V(a)/vid."""
    d = dut
    extra = " v(x1.a)" if (probe_a and d.kind == "transistor") else ""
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
        res["Va"] = col(2)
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
def iout(dut, c, folder, vmax=0.6, step=0.002, vcm=VCM):
    """Output held at Vcm; differential input swept with the input common mode at `vcm` (default
    Vcm).
    Returns vid, iout (positive = OTA sources current), idd (total from the supply, minus the bias
    source)."""
    d = dut
    deck = f"""* iout bench ({d.kind}) of {d.cell}
{d.header()}{supplies(c)}Ib vdd ibias {c.ibias}
Vid vd 0 0
Binp inp 0 V={vcm}+v(vd)/2
Binn inn 0 V={vcm}-v(vd)/2
{d.inst(1, 'inp', 'inn', 'out', 'ibias')}Vout out 0 {VCM}
.control
{d.pre_control()}dc Vid {-vmax} {vmax} {step}
set wr_singlescale
set wr_vecnames
wrdata iout.dat i(vout) i(vdd)
echo RESULT done 1
.endc
.end
"""
    run(deck, folder)
    t = load(os.path.join(folder, "iout.dat"))
    return {"vid": t[0], "iout": t[1], "idd": -t[2] - c.ibias}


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
def istep(dut, c, folder, vstep=0.4, t0=1e-6, hold=29e-6, tstep=5e-9, vcm=VCM):
    """Output held at Vcm, input common mode at `vcm` (default Vcm); the differential input steps
    0 -> +vstep -> 0 -> -vstep -> 0, each level
    held for `hold`. Returns t, vid and iout (positive = sourcing): the speed of the class-AB boost."""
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
Binp inp 0 V={vcm}+v(vd)/2
Binn inn 0 V={vcm}-v(vd)/2
{d.inst(1, 'inp', 'inn', 'out', 'ibias')}Vout out 0 {VCM}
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
    return {"t": t[0], "vid": t[1], "iout": t[2], "t0": t0, "hold": hold}


# ---------------------------------------------------------------- transconductance pole vs Vid
def gm_poles(dut, c, folder, vcm=VCM, vmax=0.6, step=0.01):
    """Output held at Vcm, input common mode at `vcm`; for each DC differential input on a grid,
    an AC run of the output current: returns vid, the low-frequency transconductance g0 and its
    -3 dB frequency f3 (NaN where it could not be measured). At Vid = 0 this is the
    non-dominant pole of the OTA (node A); in the boosted states it is the pole of the NL-CM."""
    d = dut
    n = int(round(2 * vmax / step)) + 1
    deck = f"""* transconductance pole vs Vid ({d.kind}) of {d.cell}
{d.header()}{supplies(c)}Ib vdd ibias {c.ibias}
Vid vd 0 dc 0 ac 1
Binp inp 0 V={vcm}+v(vd)/2
Binn inn 0 V={vcm}-v(vd)/2
{d.inst(1, 'inp', 'inn', 'out', 'ibias')}Vout out 0 {VCM}
.control
{d.pre_control()}let k = 0
while k < {n}
  let v = {-vmax} + k * {step}
  alter vid dc = v
  ac dec 20 1 1g
  let g = abs(i(vout))
  let g0 = g[0]
  let f3 = -1
  meas ac f3 when g=g0*0.7071 fall=1
  echo POLE $&v $&g0 $&f3
  destroy ac1
  let k = k + 1
end
echo RESULT done 1
.endc
.end
"""
    out = run(deck, folder, allow=r"measure +f3 +when.*out of interval")
    rows = []
    for m in re.finditer(r"^POLE (\S+) (\S+) ?(\S*)", out, re.M):
        try:
            f3 = float(m.group(3))
            if f3 <= 0:
                f3 = math.nan
        except ValueError:
            f3 = math.nan
        rows.append((float(m.group(1)), float(m.group(2)), f3))
    if len(rows) != n:
        raise RuntimeError(f"gm_poles: {len(rows)} of {n} points in {folder}")
    a = np.array(rows)
    return {"vid": a[:, 0], "g0": a[:, 1], "f3": a[:, 2]}
