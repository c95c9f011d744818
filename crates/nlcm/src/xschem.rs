//! xschem views of one cell: a symbol (`<cell>.sym`) and a device-level schematic (`<cell>.sch`),
//! drawn with the kit's own symbols. One writer serves every topology: it draws a `Sheet` (the cell
//! name, its pins in port order and a list of generic parts), which `Sheet::nlcm` makes from the
//! NL-CM's `Design` (MOS only) and `Sheet::two_stage` from the two-stage's `TsDesign` (MOS, the MIM
//! capacitor, the rhigh resistor).
//!
//! Every part terminal gets a short wire stub ending in a `lab_pin` that names its net, so the
//! schematic's connectivity is exactly the element list; the pins of the cell are `ipin`/`opin`/
//! `iopin` instances in port order. Each instance carries the properties its kit symbol's `format`
//! line reads, with `spiceprefix=X`, so xschem's netlist of the schematic gives the generator's SPICE
//! cards (held equal by tools/xschem_compare.py):
//!   sg13_lv_nmos/pmos  `@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m`   (pins D G S B)
//!   cap_cmim           `@spiceprefix@name @pinlist @model w=@w l=@l m=@m`         (pins c0 c1)
//!   rhigh/rppd/rsil    `@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b` (pins P M; the
//!                      substrate terminal is the `body` property, not a pin)
//! The output is a pure function of its input (no time stamps, no hash-map order): deterministic.

use crate::design::{Design, Device, Polarity, PINS};
use crate::netlist::um;
use crate::two_stage::{Element, MimCap, PolyRes, TsDesign};
use std::fmt::Write;

const HEADER: &str = "v {xschem version=3.4.4 file_version=1.2\n}\n";

/// Pin direction as xschem wants it.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinDir {
    In,
    Out,
    InOut,
}

impl PinDir {
    fn as_str(self) -> &'static str {
        match self {
            PinDir::In => "in",
            PinDir::Out => "out",
            PinDir::InOut => "inout",
        }
    }

    /// The xschem pin symbol of this direction.
    fn pin_symbol(self) -> &'static str {
        match self {
            PinDir::In => "ipin.sym",
            PinDir::Out => "opin.sym",
            PinDir::InOut => "iopin.sym",
        }
    }
}

/// The pins of an OTA cell (both topologies: the ports of `design::PINS`, in that order).
fn ota_pins() -> Vec<(&'static str, PinDir)> {
    PINS.iter()
        .map(|&pin| {
            let dir = match pin {
                "inp" | "inn" | "ibias" => PinDir::In,
                "out" => PinDir::Out,
                _ => PinDir::InOut,
            };
            (pin, dir)
        })
        .collect()
}

/// One element of a schematic, drawn with the kit's symbol of its kind.
#[derive(Debug, Clone, Copy)]
pub enum Part<'a> {
    /// A MOS device and its kit model (the variant's flavour).
    Mos { dev: &'a Device, model: &'a str },
    /// A kit MIM capacitor (`cap_cmim`).
    Mim(&'a MimCap),
    /// A kit poly resistor (the kit names its symbol after the model: rhigh.sym, rppd.sym, rsil.sym).
    Res(&'a PolyRes),
}

impl Part<'_> {
    pub fn name(&self) -> &str {
        match self {
            Part::Mos { dev, .. } => &dev.name,
            Part::Mim(c) => &c.name,
            Part::Res(r) => &r.name,
        }
    }
}

/// What the writer draws: a cell with its pins (in the port order of its `.subckt`) and its parts.
#[derive(Debug, Clone)]
pub struct Sheet<'a> {
    pub cell: String,
    pub variant: &'a str,
    pub pins: Vec<(&'a str, PinDir)>,
    /// One line of key parameters written under the symbol's body.
    pub note: String,
    pub parts: Vec<Part<'a>>,
}

impl<'a> Sheet<'a> {
    /// The NL-CM OTA: its MOS devices in the order of `Design::devices`.
    pub fn nlcm(d: &'a Design) -> Sheet<'a> {
        let p = &d.params;
        Sheet {
            cell: d.cell_name(),
            variant: &p.name,
            pins: ota_pins(),
            note: format!(
                "{} 2Ib={}nA K={} CL={}pF",
                p.topology.as_str(),
                p.tail_current_pa as f64 / 1000.0,
                p.mirror_ratio_k,
                p.load_class_pf
            ),
            parts: d.devices.iter().map(|dev| Part::Mos { dev, model: dev.model(&p.flavour) }).collect(),
        }
    }

    /// The two-stage OTA: its elements (MOS, MIM, resistor) in the order of `TsDesign::elements`.
    pub fn two_stage(d: &'a TsDesign) -> Sheet<'a> {
        let p = &d.params;
        Sheet {
            cell: d.cell_name(),
            variant: &p.name,
            pins: ota_pins(),
            note: format!("{} 2Ib={}nA CL={}pF", p.topology.as_str(), p.tail_current_pa as f64 / 1000.0, p.load_class_pf),
            parts: d
                .elements
                .iter()
                .map(|e| match e {
                    Element::Mos(dev) => Part::Mos { dev, model: dev.model(&p.flavour) },
                    Element::Mim(c) => Part::Mim(c),
                    Element::Res(r) => Part::Res(r),
                })
                .collect(),
        }
    }
}

fn mos_symbol(pol: Polarity) -> &'static str {
    match pol {
        Polarity::N => "sg13g2_pr/sg13_lv_nmos.sym",
        Polarity::P => "sg13g2_pr/sg13_lv_pmos.sym",
    }
}

/// nm as a plain number in metres ("31.6e-6"): the kit's passive symbols compute their displayed C and
/// R from w and l with Tcl `expr`, which reads no SPICE suffix. Numerically equal to `um(nm)`.
fn metres(nm: i64) -> String {
    format!("{}e-6", um(nm).trim_end_matches('u'))
}

/// Symbol of the cell: a box with the inputs on the left and the outputs on the right (each side in
/// port order, centred), the inout pins alternately on top and at the bottom (vdd, vss). The order of
/// the `B 5` pin boxes is the port order of the generated `.subckt`, so `@pinlist` matches it.
pub fn symbol(sh: &Sheet) -> String {
    let count = |dir: PinDir| sh.pins.iter().filter(|(_, d)| *d == dir).count() as i64;
    let (n_in, n_out, n_io) = (count(PinDir::In), count(PinDir::Out), count(PinDir::InOut));
    let n_top = (n_io + 1) / 2;
    // half height and half width of the body: 60 unless the pins (30 apart) need more
    let h = 60.max(15 * (n_in.max(n_out) - 1) + 30);
    let w = 60.max(20 * (n_top - 1) + 30);
    let mut s = String::from(HEADER);
    s += "G {}\n";
    s += "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n";
    s += "V {}\nS {}\nE {}\n";
    let _ = writeln!(s, "P 4 5 {} {} {w} {} {w} {h} {} {h} {} {} {{}}", -w, -h, -h, -w, -w, -h);
    let mut seen = [0i64; 3];
    for &(pin, dir) in &sh.pins {
        let k = {
            let slot = &mut seen[dir as usize];
            *slot += 1;
            *slot - 1
        };
        // (pin end x, y, line from pin end to body, label x, y, flip)
        let (x, y, x2, y2, tx, ty, flip) = match dir {
            PinDir::In => {
                let y = 30 * k - 15 * (n_in - 1);
                (-w - 20, y, -w, y, -w + 5, y - 4, 0)
            }
            PinDir::Out => {
                let y = 30 * k - 15 * (n_out - 1);
                (w + 20, y, w, y, w - 5, y - 4, 1)
            }
            PinDir::InOut => {
                let (side, j) = (k % 2, k / 2);
                let n_side = if side == 0 { n_top } else { n_io / 2 };
                let x = 40 * j - 20 * (n_side - 1);
                if side == 0 {
                    (x, -h - 20, x, -h, x + 4, -h + 4, 0)
                } else {
                    (x, h + 20, x, h, x + 4, h - 14, 0)
                }
            }
        };
        let _ = writeln!(s, "L 4 {x} {y} {x2} {y2} {{}}");
        let _ = writeln!(
            s,
            "B 5 {} {} {} {} {{name={pin} dir={}}}",
            x as f64 - 2.5,
            y as f64 - 2.5,
            x as f64 + 2.5,
            y as f64 + 2.5,
            dir.as_str()
        );
        let _ = writeln!(s, "T {{{pin}}} {tx} {ty} 0 {flip} 0.2 0.2 {{}}");
    }
    let _ = writeln!(s, "T {{@symname}} {} {} 0 0 0.25 0.25 {{}}", -w + 5, -h - 20);
    let _ = writeln!(s, "T {{@name}} {} {} 0 0 0.25 0.25 {{}}", w - 5, -h - 20);
    let _ = writeln!(s, "T {{{}}} {} {} 0 0 0.15 0.15 {{layer=13}}", sh.note, -w + 5, h + 4);
    s
}

/// Writes instances, wire stubs and labels, numbering the labels.
struct Pen {
    s: String,
    lab: usize,
}

impl Pen {
    fn label(&mut self, x: i64, y: i64, rot: u8, net: &str) {
        self.lab += 1;
        let _ = writeln!(self.s, "C {{lab_pin.sym}} {x} {y} {rot} 0 {{name=l{} lab={net}}}", self.lab);
    }

    fn wire(&mut self, x1: i64, y1: i64, x2: i64, y2: i64, net: &str) {
        let _ = writeln!(self.s, "N {x1} {y1} {x2} {y2} {{lab={net}}}");
    }

    /// A terminal at (x, y) with a stub of `dx, dy` to a label of rotation `rot`.
    fn terminal(&mut self, x: i64, y: i64, dx: i64, dy: i64, rot: u8, net: &str) {
        self.wire(x, y, x + dx, y + dy, net);
        self.label(x + dx, y + dy, rot, net);
    }

    /// A two-terminal kit symbol with its pins at (0, -30) and (0, 30): top net up, bottom net down.
    fn vertical(&mut self, x: i64, y: i64, top: &str, bottom: &str) {
        self.terminal(x, y - 30, 0, -20, 3, top);
        self.terminal(x, y + 30, 0, 20, 1, bottom);
    }

    fn part(&mut self, part: &Part, x: i64, y: i64) {
        match part {
            Part::Mos { dev, model } => {
                // Kit symbol pins (unrotated): G (-20,0), B (20,0); nmos D (20,-30) S (20,30); pmos swapped.
                let (top, bottom) = match dev.pol {
                    Polarity::N => (&dev.d, &dev.s),
                    Polarity::P => (&dev.s, &dev.d),
                };
                let _ = writeln!(
                    self.s,
                    "C {{{}}} {x} {y} 0 0 {{name={} l={} w={} ng={} m={} model={model} spiceprefix=X}}",
                    mos_symbol(dev.pol),
                    dev.name,
                    um(dev.l_nm),
                    um(dev.w_total_nm()),
                    dev.ng,
                    dev.m
                );
                self.terminal(x + 20, y - 30, 0, -20, 3, top);
                self.terminal(x + 20, y + 30, 0, 20, 1, bottom);
                self.terminal(x - 20, y, -20, 0, 0, &dev.g);
                self.terminal(x + 20, y, 20, 0, 2, &dev.b);
            }
            Part::Mim(c) => {
                // c0 (top) is the plus plate, c1 (bottom) the minus plate, as the subcircuit's PLUS MINUS
                let _ = writeln!(
                    self.s,
                    "C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={} model=cap_cmim w={} l={} m=1 spiceprefix=X}}",
                    c.name,
                    metres(c.w_nm),
                    metres(c.l_nm)
                );
                self.vertical(x, y, &c.plus, &c.minus);
            }
            Part::Res(r) => {
                // P (top) is terminal a, M (bottom) terminal b; the substrate net is the body property
                let _ = writeln!(
                    self.s,
                    "C {{sg13g2_pr/{}.sym}} {x} {y} 0 0 {{name={} model={} w={} l={} m=1 b=0 body={} spiceprefix=X}}",
                    r.model,
                    r.name,
                    r.model,
                    metres(r.w_nm),
                    metres(r.l_nm),
                    r.sub
                );
                self.vertical(x, y, &r.a, &r.b);
            }
        }
    }
}

/// Device-level schematic of the cell: the cell pins in a column on the left, PMOS devices on the
/// upper row, NMOS on the lower row and the passives on a third row below, each row in the order of
/// the parts.
pub fn schematic(sh: &Sheet) -> String {
    let mut pen = Pen { s: String::from(HEADER), lab: 0 };
    pen.s += "G {}\nK {}\nV {}\nS {}\nE {}\n";
    let _ = writeln!(
        pen.s,
        "T {{{} -- generated by nlcm {} from variant '{}' -- do not edit}} -200 -360 0 0 0.4 0.4 {{}}",
        sh.cell,
        env!("CARGO_PKG_VERSION"),
        sh.variant
    );
    for (i, &(pin, dir)) in sh.pins.iter().enumerate() {
        let y = -200 + 60 * i as i64;
        // pin -> wire -> label, so the pin's net and the parts' labels are one net by name
        let _ = writeln!(pen.s, "C {{{}}} -200 {y} 0 0 {{name=p{} lab={pin}}}", dir.pin_symbol(), i + 1);
        pen.terminal(-200, y, 60, 0, 2, pin);
    }
    // next free x on the PMOS, NMOS and passive rows
    let (mut xp, mut xn, mut xr) = (0i64, 0i64, 0i64);
    for part in &sh.parts {
        let (x, y) = match part {
            Part::Mos { dev, .. } if dev.pol == Polarity::P => (&mut xp, -160),
            Part::Mos { .. } => (&mut xn, 160),
            Part::Mim(_) | Part::Res(_) => (&mut xr, 480),
        };
        pen.part(part, *x, y);
        *x += 180;
    }
    pen.s
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::params::Params;
    use crate::sizing::Sizing;
    use crate::two_stage::{TsParams, TsSizing};

    fn root() -> std::path::PathBuf {
        std::path::PathBuf::from(concat!(env!("CARGO_MANIFEST_DIR"), "/../.."))
    }

    fn golden(name: &str) -> Design {
        let dir = root().join("tests/cases/golden");
        let p = Params::from_toml(&std::fs::read_to_string(dir.join(format!("{name}.toml"))).unwrap()).unwrap();
        let z = Sizing::from_toml(&std::fs::read_to_string(dir.join(format!("{name}.sizing.toml"))).unwrap()).unwrap();
        Design::build(&p, &z).unwrap()
    }

    /// The two-stage variants of designs/two_stage/ with their committed sizings.
    fn two_stage(variant: &str, sizing: &str) -> TsDesign {
        let d = root().join("designs/two_stage");
        let p = TsParams::from_toml(&std::fs::read_to_string(d.join("variants").join(variant)).unwrap()).unwrap();
        let z = TsSizing::from_toml(&std::fs::read_to_string(d.join(sizing)).unwrap()).unwrap();
        TsDesign::build(&p, &z).unwrap()
    }

    #[test]
    fn schematic_has_every_device_and_pin() {
        for name in ["golden_ab", "golden_a"] {
            let d = golden(name);
            let sch = schematic(&Sheet::nlcm(&d));
            for dev in &d.devices {
                assert!(sch.contains(&format!("{{name={} l=", dev.name)), "{name}: {} missing", dev.name);
            }
            for pin in PINS {
                assert!(sch.contains(&format!(" lab={pin}}}")), "{name}: pin {pin} missing");
            }
            // 4 labels per device + 1 per pin
            assert_eq!(sch.matches("{lab_pin.sym}").count(), 4 * d.devices.len() + PINS.len());
            assert_eq!(sch, schematic(&Sheet::nlcm(&d)), "deterministic");
        }
    }

    #[test]
    fn symbol_pins_in_subckt_order() {
        let order = |sym: &str| -> Vec<String> {
            sym.lines()
                .filter(|l| l.starts_with("B 5 "))
                .map(|l| l.split("name=").nth(1).unwrap().split(' ').next().unwrap().to_string())
                .collect()
        };
        assert_eq!(order(&symbol(&Sheet::nlcm(&golden("golden_ab")))), PINS.to_vec());
        assert_eq!(order(&symbol(&Sheet::two_stage(&two_stage("ts_cl160.toml", "cl160_sizing.toml")))), PINS.to_vec());
    }

    /// The two-stage schematic (and its class-A reference): every element with its kit symbol and
    /// every property the symbol's format line reads, every terminal's net, every pin; deterministic.
    #[test]
    fn two_stage_schematic_has_every_element_and_pin() {
        for (variant, sizing) in [("ts_cl160.toml", "cl160_sizing.toml"), ("ts_cl160_class_a.toml", "cl160_class_a_sizing.toml")] {
            let d = two_stage(variant, sizing);
            let sch = schematic(&Sheet::two_stage(&d));
            let inst = |name: &str| -> &str {
                let hits: Vec<&str> = sch.lines().filter(|l| l.contains(&format!("{{name={name} "))).collect();
                assert_eq!(hits.len(), 1, "{variant}: {name}: {hits:?}");
                hits[0]
            };
            // the label of every terminal that a part's stubs end in, in drawing order
            let labels: Vec<&str> = sch
                .lines()
                .filter(|l| l.starts_with("C {lab_pin.sym}"))
                .map(|l| l.rsplit("lab=").next().unwrap().trim_end_matches('}'))
                .collect();
            let mut want = Vec::new();
            let (mut mos, mut passives) = (0, 0);
            for pin in PINS {
                assert!(sch.contains(&format!(" lab={pin}}}\n")), "{variant}: pin {pin} missing");
                want.push(pin.to_string());
            }
            for e in &d.elements {
                match e {
                    Element::Mos(m) => {
                        let l = inst(&m.name);
                        let sym = if m.pol == Polarity::N { "sg13_lv_nmos" } else { "sg13_lv_pmos" };
                        assert!(l.starts_with(&format!("C {{sg13g2_pr/{sym}.sym}} ")), "{l}");
                        let props = format!("l={} w={} ng={} m={} model={} spiceprefix=X}}", um(m.l_nm), um(m.w_total_nm()), m.ng, m.m, m.model(&d.params.flavour));
                        assert!(l.ends_with(&props), "{l}");
                        mos += 1;
                    }
                    Element::Mim(c) => {
                        let l = inst(&c.name);
                        assert!(l.starts_with("C {sg13g2_pr/cap_cmim.sym} "), "{l}");
                        assert!(l.ends_with(&format!("model=cap_cmim w={} l={} m=1 spiceprefix=X}}", metres(c.w_nm), metres(c.l_nm))), "{l}");
                        passives += 1;
                    }
                    Element::Res(r) => {
                        let l = inst(&r.name);
                        assert!(l.starts_with("C {sg13g2_pr/rhigh.sym} "), "{l}");
                        assert!(l.ends_with(&format!("model=rhigh w={} l={} m=1 b=0 body={} spiceprefix=X}}", metres(r.w_nm), metres(r.l_nm), r.sub)), "{l}");
                        passives += 1;
                    }
                }
            }
            for e in &d.elements {
                match e {
                    Element::Mos(m) => {
                        let (top, bottom) = if m.pol == Polarity::N { (&m.d, &m.s) } else { (&m.s, &m.d) };
                        want.extend([top, bottom, &m.g, &m.b].map(String::clone));
                    }
                    Element::Mim(c) => want.extend([c.plus.clone(), c.minus.clone()]),
                    Element::Res(r) => want.extend([r.a.clone(), r.b.clone()]),
                }
            }
            assert!(passives == 2 && mos >= 13, "{variant}: {mos} MOS, {passives} passives");
            // labels are drawn row by row (PMOS, NMOS, passives): compare as multisets
            let (mut got, mut want) = (labels.iter().map(|s| s.to_string()).collect::<Vec<_>>(), want);
            got.sort();
            want.sort();
            assert_eq!(got, want, "{variant}: terminal nets");
            assert_eq!(sch, schematic(&Sheet::two_stage(&d)), "deterministic");
            let sym = symbol(&Sheet::two_stage(&d));
            assert!(sym.contains(&format!("T {{{} 2Ib=", d.params.topology.as_str())), "{sym}");
        }
    }

    #[test]
    fn metres_equals_um() {
        assert_eq!(metres(31_600), "31.6e-6");
        assert_eq!(metres(500), "0.5e-6");
        assert_eq!(metres(11_500), "11.5e-6");
        assert_eq!(metres(2_000), "2e-6");
    }
}
