//! The multi-channel tile (issue 12): `channels` instances of one OTA variant's cell at a pitch,
//! one shared bias input distributed by our own mirror bank, supply rails, per-channel pins.
//!
//! Hierarchy (GDS structures): `<ota>` (the OTA cell as `layout::build` draws it, referenced once per
//! channel, never copied), `<tile>_bank` (the bias bank, referenced once) and `<tile>` (instances,
//! tile routing, rails, pins, prBoundary). The tile routes only on Metal4 (vertical) and Metal5
//! (horizontal); the OTA and the bank use Metal1-3. Every OTA pin position is read from the OTA
//! `Layout::pins` map (Metal3 shapes), never retyped.
//!
//! The bank: the OTA's `ibias` pin sinks its bias current into the OTA's own NMOS diode (MB/MBS),
//! so each channel must be *fed* a current: the bank is a PMOS mirror, one diode `MI` (the tile's
//! `ibias` pin: the user draws the bias current out of it, e.g. with an NMOS reference) and one
//! output `MO<k>` per channel, all of one unit size, in one row ordered as a 1-D common centroid
//! (`D I 0 1 .. n-1 n-1 .. 1 0 I D`, repeated symmetrically for more fingers), with a dummy at each
//! end, well-tie columns at the row's ends and a closed N+ guard ring (vdd) in the bank's NWell.
//!
//! Floor plan, bottom to top: the `ibias` pin stub (Metal4, bottom edge), the bank in a band of its
//! own if `bank_rows = 1`, the row of OTAs (with the bank in its middle slot if `bank_rows > 1`) with
//! the Metal5 vss rail, one Metal5 bias track per channel and the vdd rail running over it (the OTAs
//! use Metal1-3 only), the pin stubs of the channel signals (in<k>p, in<k>n, out<k>, Metal4, top
//! edge, over the OTA's own signal pins on its top edge). Each OTA pin (a Metal3 trunk) takes its
//! Via3 where its Metal4 line leaves: the supplies' edge-to-edge stripes right under their rail.
//! The rails run the full width and are pins at both side edges.

use crate::design::{Design, Polarity, PINS};
use crate::layout::mos::{self, Finger};
use crate::layout::ring::{tap_column, tap_ring};
use crate::layout::route::{draw_tracks, RowParts};
use crate::layout::{self, Geom, Label, Rect};
use crate::netlist;
use crate::tech::*;
use serde::Deserialize;
use std::collections::BTreeMap;

/// Metal5 sheet resistance used for the IR drop: the kit's Magic extraction table, largest corner
/// (libs.tech/magic/ihp-sg13g2-extract.tech: `resist (allm5)/metal5 103` mOhm/sq).
pub const M5_SHEET_MOHM: f64 = 103.0;
/// Clearances of the floor plan (choice): between bands, and from the boundary.
pub const BAND_GAP: i64 = 2_000;
/// Smallest gap between two OTA boundaries: their NWells (vdd, same net) must keep NW.b 0.62 um,
/// each cell keeps 0.30 um of margin inside its boundary; 2 um leaves room for fill (choice).
pub const MIN_CHANNEL_GAP: i64 = 2_000;
/// Margin of the Metal5 rails to the edges of the OTA row they run over (choice).
pub const OVER_MARGIN: i64 = 1_000;
/// Length of a pin stub at the tile edge.
pub const PIN_LEN: i64 = 1_000;
/// Clearance of the bank's guard ring to the row inside it.
pub const BANK_RING_CLEAR: i64 = 400;

#[derive(Debug, Clone, Default, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TileFaults {
    /// Planted open: the Via4 joining channel k's bias line to its bank track is left out.
    pub bias_open: Option<usize>,
    /// Planted swap: the pin stubs of two channels' outputs are exchanged.
    pub swap_outputs: Option<[usize; 2]>,
    /// Planted mis-size: every bank output drawn with twice the finger width (layout only).
    #[serde(default)]
    pub bank_missized: bool,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TileParams {
    pub name: String,
    /// Variant name of the channel (a file of variants/ or tests/cases/variants/).
    pub channel: String,
    pub channels: usize,
    /// Channel pitch (x) in nm.
    pub pitch_nm: i64,
    /// Width of each supply rail (Metal5) in nm.
    pub rail_width_nm: i64,
    /// Bank unit device: finger width and length (nm), fingers per device (even).
    pub bank_wf_nm: i64,
    pub bank_l_nm: i64,
    pub bank_fingers: i64,
    /// Rows of the bank. 1: one row in a band of its own above the channels; more: a 2-D common
    /// centroid (row r is row R-1-r reversed) that sits in the row of channels, in the middle slot.
    #[serde(default = "one")]
    pub bank_rows: usize,
    /// Peak current of one channel (uA) for the stated IR drop (its class-AB drive).
    pub channel_peak_ua: f64,
    #[serde(default)]
    pub faults: TileFaults,
}

fn one() -> usize {
    1
}

impl TileFaults {
    /// The planted faults, one `key=value` each (empty: none).
    pub fn describe(&self) -> Vec<String> {
        let mut v = Vec::new();
        if let Some(k) = self.bias_open {
            v.push(format!("bias_open={k}"));
        }
        if let Some([a, b]) = self.swap_outputs {
            v.push(format!("swap_outputs=[{a}, {b}]"));
        }
        if self.bank_missized {
            v.push("bank_missized=true".into());
        }
        v
    }
}

pub const CHANNELS_MIN: usize = 2;
pub const CHANNELS_MAX: usize = 16;
pub const RAIL_MIN_NM: i64 = 1_500;
/// Largest channel pitch (nm): 1 mm (the OTA cells are tens of um wide).
pub const PITCH_MAX_NM: i64 = 1_000_000;
/// Below the 10 um of Mn.f and far below the 35 um plate that would need slits (Slt.i).
pub const RAIL_MAX_NM: i64 = 9_000;

fn bad(field: &str, msg: String) -> String {
    format!("tile parameter `{field}`: {msg}")
}

impl TileParams {
    pub fn from_toml(s: &str) -> Result<TileParams, String> {
        let p: TileParams = crate::params::parse_toml(s, "").map_err(|e| format!("tile {e}"))?;
        p.validate()?;
        Ok(p)
    }

    /// Checks that need no OTA layout; the pitch is checked against the OTA in [`build`].
    pub fn validate(&self) -> Result<(), String> {
        use crate::params::check_identifier;
        check_identifier("name", &self.name, "must be [A-Za-z0-9_]+: it becomes the SPICE and GDS names nlcm_tile_<name>, nlcm_tile_<name>_bank")
            .map_err(|e| format!("tile {e}"))?;
        check_identifier("channel", &self.channel, "must be [A-Za-z0-9_]+: a variant name").map_err(|e| format!("tile {e}"))?;
        if !(CHANNELS_MIN..=CHANNELS_MAX).contains(&self.channels) {
            return Err(bad("channels", format!("{} is outside {CHANNELS_MIN}..{CHANNELS_MAX} (the bank's one-row common centroid and the bias channel are drawn for at most {CHANNELS_MAX})", self.channels)));
        }
        if self.pitch_nm % GRID != 0 || self.pitch_nm <= 0 {
            return Err(bad("pitch_nm", format!("{} must be a positive multiple of the {GRID} nm grid", self.pitch_nm)));
        }
        if self.pitch_nm > PITCH_MAX_NM {
            return Err(bad("pitch_nm", format!("{} nm is above {PITCH_MAX_NM} nm (1 mm): a tile of {CHANNELS_MAX} channels stays within 16 mm, the rails' IR drop figure and the 32-bit GDS coordinates stay meaningful", self.pitch_nm)));
        }
        if self.rail_width_nm % (2 * GRID) != 0 || !(RAIL_MIN_NM..=RAIL_MAX_NM).contains(&self.rail_width_nm) {
            return Err(bad("rail_width_nm", format!("{} must be a multiple of 10 nm within {RAIL_MIN_NM}..{RAIL_MAX_NM} (three Via4s across; Metal5 wide-line rules Mn.f/Slt.i)", self.rail_width_nm)));
        }
        let (wmin, wmax) = (crate::params::W_FINGER_MIN_NM.max(TAP_W), crate::params::W_FINGER_MAX_NM);
        if self.bank_wf_nm % GRID != 0 || !(wmin..=wmax).contains(&self.bank_wf_nm) {
            return Err(bad("bank_wf_nm", format!("{} must be on the {GRID} nm grid within {wmin}..{wmax} (model range; one contact per strip)", self.bank_wf_nm)));
        }
        crate::params::check_length("bank_l_nm", self.bank_l_nm).map_err(|e| format!("tile parameter {e}"))?;
        if self.bank_fingers < 2 || self.bank_fingers % 2 != 0 || self.bank_fingers > 8 {
            return Err(bad("bank_fingers", format!("{} must be even, 2..8 (the common centroid splits each device in two mirrored halves)", self.bank_fingers)));
        }
        if !(1..=8).contains(&self.bank_rows) {
            return Err(bad("bank_rows", format!("{} is outside 1..8", self.bank_rows)));
        }
        if !(self.channel_peak_ua.is_finite() && self.channel_peak_ua > 0.0 && self.channel_peak_ua <= 10_000.0) {
            return Err(bad("channel_peak_ua", format!("{} must be in (0, 10000] uA", self.channel_peak_ua)));
        }
        if let Some(k) = self.faults.bias_open {
            if k >= self.channels {
                return Err(bad("faults.bias_open", format!("channel {k} does not exist (0..{})", self.channels - 1)));
            }
        }
        if let Some([a, b]) = self.faults.swap_outputs {
            if a >= self.channels || b >= self.channels || a == b {
                return Err(bad("faults.swap_outputs", format!("[{a}, {b}] must be two different channels of 0..{}", self.channels - 1)));
            }
        }
        Ok(())
    }

    pub fn cell(&self) -> String {
        format!("nlcm_tile_{}", self.name)
    }
    pub fn bank_cell(&self) -> String {
        format!("nlcm_tile_{}_bank", self.name)
    }
}

/// Tile pin names of channel k.
pub fn channel_pins(k: usize) -> [String; 3] {
    [format!("in{k}p"), format!("in{k}n"), format!("out{k}")]
}

/// All tile pins in netlist order.
pub fn tile_pins(n: usize) -> Vec<String> {
    let mut v: Vec<String> = (0..n).flat_map(channel_pins).collect();
    v.extend(["ibias", "vdd", "vss"].map(String::from));
    v
}

/// Bank device cards: (name, drain, gate, source/bulk).
fn bank_devices(n: usize) -> Vec<(String, String, String)> {
    let mut v = vec![("MI".to_string(), "bias".to_string(), "bias".to_string())];
    for k in 0..n {
        v.push((format!("MO{k}"), format!("ib{k}"), "bias".to_string()));
    }
    v.push(("MDUM".to_string(), "vdd".to_string(), "vdd".to_string()));
    v
}

pub struct Bank {
    pub geom: Geom,
    pub boundary: Rect,
    /// Metal3 trunk of each bank net (bias, vdd, ib<k>).
    pub trunks: BTreeMap<String, Rect>,
}

/// Finger order of the bank: per half, `I 0 1 .. n-1` repeated fingers/2 times... mirrored, so every
/// device's centroid is the row's centre; one dummy at each end.
pub fn bank_order(n: usize, fingers: i64) -> Vec<usize> {
    // device indices as in bank_devices: 0 = MI, 1..=n = MO, n+1 = MDUM
    let mut half: Vec<usize> = Vec::new();
    for r in 0..(fingers / 2) {
        let mut s: Vec<usize> = (0..=n).collect();
        if r % 2 == 1 {
            s.reverse();
        }
        half.extend(s);
    }
    let mut v = vec![n + 1];
    v.extend(half.iter().copied());
    v.extend(half.iter().rev().copied());
    v.push(n + 1);
    v
}

/// The bank's finger order split into `rows` rows: the 1-D order, padded with dummies at both ends
/// to a multiple of the row count (an even number more, so that it stays a palindrome), cut into
/// rows; row R-1-r is then row r reversed, so every device's centroid is the array's centre.
pub fn bank_grid(n: usize, fingers: i64, rows: usize) -> Vec<Vec<usize>> {
    let v = bank_order(n, fingers);
    let mut c = v.len().div_ceil(rows);
    if (rows * c - v.len()) % 2 == 1 {
        c += 1;
    }
    let pad = (rows * c - v.len()) / 2;
    let mut w = vec![n + 1; pad];
    w.extend(v);
    w.extend(vec![n + 1; pad]);
    w.chunks(c).map(|r| r.to_vec()).collect()
}

/// Number of dummy fingers in the bank.
pub fn bank_dummies(tp: &TileParams) -> i64 {
    bank_grid(tp.channels, tp.bank_fingers, tp.bank_rows).iter().flatten().filter(|&&i| i == tp.channels + 1).count() as i64
}

/// One row of bank fingers with a well-tie column at each end, routed (Metal1/2 tracks).
fn bank_row(tp: &TileParams, order: &[usize]) -> (Geom, Vec<crate::layout::route::Track>) {
    let n = tp.channels;
    let devs = bank_devices(n);
    let fingers: Vec<Finger> = order
        .iter()
        .copied()
        .map(|i| {
            let out = (1..=n).contains(&i);
            let wf = if out && tp.faults.bank_missized { 2 * tp.bank_wf_nm } else { tp.bank_wf_nm };
            Finger { dev: i, gate: devs[i].2.clone(), s: "vdd".into(), d: devs[i].1.clone(), wf, l: tp.bank_l_nm }
        })
        .collect();
    let a = mos::draw(Polarity::P, &fingers);
    let mut row = RowParts::default();
    let th = fingers.iter().map(|f| f.wf).max().unwrap().max(crate::layout::cell::MIN_TAP_H);
    row.strips.push(tap_column(&mut row.geom, 0, 0, th, Polarity::N, "vdd"));
    let ox = TAP_W + TAP_GAP + PSD_ACT_ENC;
    row.place(&a, ox);
    row.strips.push(tap_column(&mut row.geom, ox + a.width + TAP_GAP + PSD_ACT_ENC, 0, th, Polarity::N, "vdd"));
    let tracks = row.route(fingers.iter().map(|f| f.wf).min().unwrap());
    (row.geom, tracks)
}

pub fn bank(tp: &TileParams) -> Bank {
    let n = tp.channels;
    let mut g = Geom::default();
    let mut tracks = Vec::new();
    // rows stacked top to bottom, ROW_GAP between their outlines (tracks included)
    let mut y = 0;
    for order in bank_grid(n, tp.bank_fingers, tp.bank_rows) {
        let (mut rg, mut rt) = bank_row(tp, &order);
        let mut bb = rg.bbox(&[]).unwrap();
        for t in &rt {
            bb = bb.union(&Rect::new(bb.x0, t.y - TRACK_W / 2, bb.x1, t.y + TRACK_W / 2));
        }
        let dy = y - bb.y1;
        rg.shift(0, dy);
        for t in &mut rt {
            t.shift(0, dy);
        }
        g.extend(rg);
        tracks.extend(rt);
        y = bb.y0 + dy - crate::layout::cell::ROW_GAP;
    }
    // guard ring around everything drawn so far (tracks' vias included)
    let inside = g.bbox(&[ACTIV, GATPOLY, METAL1, VIA1, PSD]).unwrap();
    let inner = Rect::new(snap_down(inside.x0 - BANK_RING_CLEAR), snap_down(inside.y0 - BANK_RING_CLEAR), snap_up(inside.x1 + BANK_RING_CLEAR), snap_up(inside.y1 + BANK_RING_CLEAR));
    // a closed N+ well tie (no pSD) in the bank's NWell
    let outer = tap_ring(&mut g, inner, Polarity::N);
    // ring to vdd: a Via1 where a vdd track crosses the ring's left side
    let xl = outer.x0 + TAP_W / 2;
    let k = tracks.iter().position(|t| t.net == "vdd").expect("vdd track");
    g.add(VIA1, Rect::centred(xl, tracks[k].y, VIA_W, VIA_W));
    tracks[k].vias.push(xl);
    g.add(NWELL, outer.grow(NW_TIE_ENC).union(&g.bbox(&[ACTIV]).unwrap().grow(NW_PACT_ENC)));
    // Metal3 trunks over the rows (the bank routes on Metal1/2 inside its rows), in columns from
    // the bank's left edge, as the OTA's: one per bank net, each a pin of the bank
    let nets: Vec<String> = {
        let mut v = vec!["bias".to_string(), "vdd".to_string()];
        v.extend((0..n).map(|k| format!("ib{k}")));
        v
    };
    let pins: Vec<&str> = nets.iter().map(String::as_str).collect();
    let x_left = g.bbox(&[]).unwrap().x0;
    g.shift(-x_left, 0);
    for t in &mut tracks {
        t.shift(-x_left, 0);
    }
    let trunks = draw_tracks(&mut g, &tracks, &pins, &pins, &BTreeMap::new());
    let bb = g.bbox(&[]).unwrap().grow(crate::layout::cell::BOUNDARY_MARGIN);
    let b = Rect::new(snap_down(bb.x0), snap_down(bb.y0), snap_up(bb.x1), snap_up(bb.y1));
    g.shift(-b.x0, -b.y0);
    let trunks = trunks.into_iter().map(|(k, r)| (k, r.shift(-b.x0, -b.y0))).collect();
    let boundary = b.shift(-b.x0, -b.y0);
    g.add(PR_BOUNDARY, boundary);
    g.normalise();
    Bank { geom: g, boundary, trunks }
}

/// A vertical Metal4 line of TRACK_W centred at x from y0 to y1 (ends extended by the via endcap),
/// At least `route::MIN_LINE` long (Mn.d, the minimum Metal4 area, with margin).
fn m4_line(x: i64, y0: i64, y1: i64) -> Rect {
    let (a, b) = (y0.min(y1), y0.max(y1));
    let (mut lo, mut hi) = (a - VIA_W / 2 - VN_ENDCAP, b + VIA_W / 2 + VN_ENDCAP);
    let min = crate::layout::route::MIN_LINE;
    if hi - lo < min {
        let c = (lo + hi) / 2;
        lo = snap_down(c - min / 2);
        hi = lo + min;
    }
    Rect::new(x - TRACK_W / 2, lo, x + TRACK_W / 2, hi)
}

fn rect_gap(a: &Rect, b: &Rect) -> i64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    dx.max(dy)
}

pub struct Tile {
    pub params: TileParams,
    pub ota: layout::Layout,
    pub bank: Bank,
    /// Top-level shapes (routing, rails, pins, boundary).
    pub geom: Geom,
    pub boundary: Rect,
    /// Instance origins: (cell, x, y, instance name).
    pub instances: Vec<(String, i64, i64, String)>,
    /// Tile pin shapes: (name, layer, rect) on the boundary.
    pub pins: Vec<(String, Layer, Rect)>,
    pub report: TileReport,
    /// Where each instance's supply line lands on the rails: (instance name, vdd x, vss x) in nm;
    /// the bank has no vss.
    pub taps: Vec<(String, i64, Option<i64>)>,
}

#[derive(Debug, Clone)]
pub struct TileReport {
    pub width_um: f64,
    pub height_um: f64,
    pub area_um2: f64,
    pub area_per_channel_um2: f64,
    pub ota_area_um2: f64,
    pub bank_area_um2: f64,
    pub rail_r_ohm: f64,
    pub ir_quiescent_uv: f64,
    pub ir_peak_mv: f64,
    pub iq_tile_ua: f64,
    pub peak_tile_ua: f64,
}

/// Build the tile from the channel's design. `iq_channel_ua` is the channel's quiescent supply
/// current (the specification limit, for the IR drop; the bank adds its input current).
pub fn build(tp: &TileParams, d: &Design, iq_channel_ua: f64) -> Result<Tile, String> {
    build_with(tp, d, layout::build(d), iq_channel_ua)
}

/// [`build`] around a given OTA layout (the tests plant pin placements with it).
pub fn build_with(tp: &TileParams, d: &Design, ota: layout::Layout, iq_channel_ua: f64) -> Result<Tile, String> {
    tp.validate()?;
    if d.params.name != tp.channel {
        return Err(bad("channel", format!("'{}' but the design given is variant '{}'", tp.channel, d.params.name)));
    }
    for p in PINS {
        if !ota.pins.contains_key(p) {
            return Err(format!("OTA layout {} has no pin shape for `{p}`", ota.cell));
        }
    }
    let (ow, oh) = (ota.boundary.w(), ota.boundary.h());
    if tp.pitch_nm < ow + MIN_CHANNEL_GAP {
        return Err(bad("pitch_nm", format!("{} is below the OTA width {ow} nm + {MIN_CHANNEL_GAP} nm gap = {} nm (cell {})", tp.pitch_nm, ow + MIN_CHANNEL_GAP, ota.cell)));
    }
    let bank = bank(tp);
    let n = tp.channels;
    let rw = tp.rail_width_nm;
    let mut g = Geom::default();
    let mut pins: Vec<(String, Layer, Rect)> = Vec::new();
    // bands (y): the OTAs route on Metal1-3 only, so the Metal5 rails and bias tracks run over the
    // row of OTAs (vss over its lower part, the bias tracks over its middle, vdd over its upper part).
    // The channels' signal pins are on the OTA's top edge, so theirs are on the tile's top edge; the
    // `ibias` pin is on the bottom edge; with `bank_rows = 1` the bank sits in a band below the row.
    let (bw, bh) = (bank.boundary.w(), bank.boundary.h());
    let in_row = tp.bank_rows > 1;
    let y_ota = if in_row { BAND_GAP } else { BAND_GAP + bh + BAND_GAP };
    let need = 2 * rw + n as i64 * TRACK_PITCH + 4 * OVER_MARGIN;
    if need > oh {
        return Err(bad("rail_width_nm", format!("{}: two rails and {n} bias tracks ({need} nm with margins) do not fit over the OTA row ({oh} nm high)", rw)));
    }
    let y_vss = y_ota + OVER_MARGIN;
    let y_chan = snap_down(y_ota + oh / 2 - n as i64 * TRACK_PITCH / 2);
    let trk = |k: usize| y_chan + TRACK_W / 2 + k as i64 * TRACK_PITCH;
    let y_vdd = y_ota + oh - OVER_MARGIN - rw;
    // the bank in the row (bank_rows > 1): one more slot, in the middle, and it must fit in it
    if in_row && (bw > tp.pitch_nm - MIN_CHANNEL_GAP || bh > oh) {
        return Err(bad("bank_rows", format!("{}: the bank ({bw} x {bh} nm) does not fit in a slot of the row ({} x {oh} nm); use more rows or a larger pitch", tp.bank_rows, tp.pitch_nm - MIN_CHANNEL_GAP)));
    }
    let slots = if in_row { n + 1 } else { n } as i64;
    let bank_slot = n / 2;
    let slot = |k: usize| if in_row && k >= bank_slot { k as i64 + 1 } else { k as i64 };
    let y_bank = if in_row { y_ota + (oh - bh) / 2 } else { BAND_GAP };
    let height = y_ota + oh + BAND_GAP;
    let x0 = BAND_GAP;
    let width_rows = x0 * 2 + (slots - 1) * tp.pitch_nm + ow;
    let width = width_rows.max(bw + 2 * x0);
    let xs = |s: i64| snap_down((width - ((slots - 1) * tp.pitch_nm + ow)) / 2 + s * tp.pitch_nm);
    let xo = |k: usize| xs(slot(k));
    let y_bank = snap_down(y_bank);
    let rail_vss = Rect::new(0, y_vss, width, y_vss + rw);
    let rail_vdd = Rect::new(0, y_vdd, width, y_vdd + rw);
    let mid = |r: &Rect| snap_down((r.y0 + r.y1) / 2);
    // y of the Via3 on a vertical Metal3 pin shape: the point of the shape nearest to where its
    // Metal4 line goes (the pins are trunks that reach the OTA's top edge, the supplies' from edge
    // to edge), keeping the via's end cap inside the shape
    let via3_y = |r: &Rect, target: i64| -> i64 {
        let (lo, hi) = (snap_up(r.y0 + VIA_W / 2 + VN_ENDCAP), snap_down(r.y1 - VIA_W / 2 - VN_ENDCAP));
        if lo > hi {
            mid(r)
        } else {
            target.clamp(lo, hi)
        }
    };
    let mut instances = Vec::new();
    let mut m4: Vec<Rect> = Vec::new();
    // every channel Metal4 line with its net, for the final spacing check
    let mut m4_nets: Vec<(String, Rect)> = Vec::new();
    // Via4s onto a rail: a column of three on the Metal4 line
    let rail_vias = |g: &mut Geom, x: i64, rail: &Rect| {
        let c = mid(rail);
        for dy in [-(VIA_W + VIA_S), 0, VIA_W + VIA_S] {
            g.add(VIA4, Rect::centred(x, c + dy, VIA_W, VIA_W));
        }
    };
    let rail_reach = VIA_W + VIA_S + VIA_W / 2 + VN_ENDCAP;
    // a Metal4 line from a via at (x, y) to a rail, covering the rail's column of three Via4s
    let to_rail = |x: i64, y: i64, rail: &Rect| -> Rect {
        let c = mid(rail);
        let (lo, hi) = if c < y { (c - rail_reach, y + VIA_W / 2 + VN_ENDCAP) } else { (y - VIA_W / 2 - VN_ENDCAP, c + rail_reach) };
        Rect::new(x - TRACK_W / 2, lo.min(c - rail_reach), x + TRACK_W / 2, hi.max(c + rail_reach))
    };
    // bias tracks: x extent per channel, filled in below
    let mut track_x: Vec<Vec<i64>> = vec![vec![]; n];
    let mut taps: Vec<(String, i64, Option<i64>)> = Vec::new();
    let (mut vdd_x, mut vss_x) = (vec![0i64; n], vec![0i64; n]);
    for k in 0..n {
        let (ox, oy) = (xo(k), y_ota);
        instances.push((ota.cell.clone(), ox, oy, format!("ch{k}")));
        let out_pin = match tp.faults.swap_outputs {
            Some([a, b]) if k == a => b,
            Some([a, b]) if k == b => a,
            _ => k,
        };
        for p in PINS {
            let r = ota.pins[p].shift(ox, oy);
            let cx = snap_down((r.x0 + r.x1) / 2);
            let target = match p {
                "vss" => mid(&rail_vss),
                "vdd" => mid(&rail_vdd),
                "ibias" => trk(k),
                _ => height,
            };
            let cy = via3_y(&r, target);
            g.add(VIA3, Rect::centred(cx, cy, VIA_W, VIA_W));
            match p {
                "inp" | "inn" | "out" => {
                    let name = match p {
                        "inp" => format!("in{k}p"),
                        "inn" => format!("in{k}n"),
                        _ => format!("out{out_pin}"),
                    };
                    let line = Rect::new(cx - TRACK_W / 2, cy - VIA_W / 2 - VN_ENDCAP, cx + TRACK_W / 2, height - PIN_LEN);
                    let stub = Rect::new(cx - TRACK_W / 2, height - PIN_LEN, cx + TRACK_W / 2, height);
                    g.add(METAL4, line);
                    g.add(METAL4, stub);
                    g.add(METAL4_PIN, stub);
                    g.labels.push(Label { layer: METAL4_TEXT, text: name.clone(), x: cx, y: height - PIN_LEN / 2 });
                    pins.push((name.clone(), METAL4, stub));
                    m4.push(line.union(&stub));
                    m4_nets.push((name.clone(), line.union(&stub)));
                }
                "vss" => {
                    vss_x[k] = cx;
                    let line = to_rail(cx, cy, &rail_vss);
                    g.add(METAL4, line);
                    rail_vias(&mut g, cx, &rail_vss);
                    m4.push(line);
                    m4_nets.push(("vss".into(), line));
                }
                "vdd" => {
                    let line = to_rail(cx, cy, &rail_vdd);
                    g.add(METAL4, line);
                    rail_vias(&mut g, cx, &rail_vdd);
                    m4.push(line);
                    m4_nets.push(("vdd".into(), line));
                    vdd_x[k] = cx;
                }
                "ibias" => {
                    let line = m4_line(cx, cy, trk(k));
                    g.add(METAL4, line);
                    if tp.faults.bias_open != Some(k) {
                        g.add(VIA4, Rect::centred(cx, trk(k), VIA_W, VIA_W));
                    }
                    track_x[k].push(cx);
                    m4.push(line);
                    m4_nets.push((format!("ib{k}"), line));
                }
                _ => unreachable!(),
            }
        }
    }
    for k in 0..n {
        taps.push((format!("ch{k}"), vdd_x[k], Some(vss_x[k])));
    }
    // bank: in its slot of the row, or centred in its band and moved right in 0.5 um steps until
    // its Metal4 lines keep clear of the channels'
    let bank_lines = |bx: i64| -> Vec<(String, Rect, i64, i64)> {
        bank.trunks
            .iter()
            .map(|(net, r)| {
                let r = r.shift(bx, y_bank);
                let cx = snap_down((r.x0 + r.x1) / 2);
                let line = if net == "vdd" {
                    to_rail(cx, via3_y(&r, mid(&rail_vdd)), &rail_vdd)
                } else if net == "bias" {
                    Rect::new(cx - TRACK_W / 2, 0, cx + TRACK_W / 2, via3_y(&r, 0) + VIA_W / 2 + VN_ENDCAP)
                } else {
                    let k: usize = net[2..].parse().unwrap();
                    m4_line(cx, via3_y(&r, trk(k)), trk(k))
                };
                let target = match net.as_str() {
                    "vdd" => mid(&rail_vdd),
                    "bias" => 0,
                    _ => trk(net[2..].parse::<usize>().unwrap()),
                };
                (net.clone(), line, cx, via3_y(&r, target))
            })
            .collect()
    };
    let clear = MN_S_WIDE + 10;
    let mut bx = if in_row { snap_down(xs(bank_slot as i64) + (ow - bw) / 2) } else { snap_down((width - bw) / 2) };
    let mut tries = 0;
    while bank_lines(bx).iter().any(|(_, l, _, _)| m4.iter().any(|o| rect_gap(l, o) < clear)) {
        if in_row {
            return Err(bad("pitch_nm", format!("{}: the bias bank's Metal4 lines meet the channels' in the row", tp.pitch_nm)));
        }
        bx += 500;
        tries += 1;
        if tries > 400 || bx + bw > width {
            return Err(bad("pitch_nm", format!("{}: no place for the bias bank's Metal4 lines between the channels' (try another pitch)", tp.pitch_nm)));
        }
    }
    // The channels' own lines must keep apart too (the OTA's pins sit at distinct x today; a pin
    // layout that put two on one column would short them): refuse rather than draw a short.
    for (i, (na, a)) in m4_nets.iter().enumerate() {
        for (nb, b) in &m4_nets[i + 1..] {
            if na != nb && rect_gap(a, b) < MN_S {
                return Err(format!(
                    "OTA cell {}: the Metal4 lines of `{na}` and `{nb}` come {} nm apart (Mn.b asks {MN_S}): its pins share a column",
                    ota.cell,
                    rect_gap(a, b)
                ));
            }
        }
    }
    instances.push((tp.bank_cell(), bx, y_bank, "bank".to_string()));
    for (net, line, cx, cy) in bank_lines(bx) {
        g.add(VIA3, Rect::centred(cx, cy, VIA_W, VIA_W));
        g.add(METAL4, line);
        match net.as_str() {
            "vdd" => {
                rail_vias(&mut g, cx, &rail_vdd);
                taps.push(("bank".into(), cx, None));
            }
            "bias" => {
                let stub = Rect::new(cx - TRACK_W / 2, 0, cx + TRACK_W / 2, PIN_LEN);
                g.add(METAL4_PIN, stub);
                g.labels.push(Label { layer: METAL4_TEXT, text: "ibias".into(), x: cx, y: PIN_LEN / 2 });
                pins.push(("ibias".into(), METAL4, stub));
            }
            _ => {
                let k: usize = net[2..].parse().unwrap();
                g.add(VIA4, Rect::centred(cx, trk(k), VIA_W, VIA_W));
                track_x[k].push(cx);
            }
        }
    }
    for (k, xs) in track_x.iter().enumerate() {
        let (a, b) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
        g.add(METAL5, Rect::new(a - VIA_W / 2 - VN_ENDCAP, trk(k) - TRACK_W / 2, b + VIA_W / 2 + VN_ENDCAP, trk(k) + TRACK_W / 2));
    }
    for (net, rail) in [("vss", rail_vss), ("vdd", rail_vdd)] {
        g.add(METAL5, rail);
        for x in [0, width - PIN_LEN] {
            let stub = Rect::new(x, rail.y0, x + PIN_LEN, rail.y1);
            g.add(METAL5_PIN, stub);
            g.labels.push(Label { layer: METAL5_TEXT, text: net.into(), x: x + PIN_LEN / 2, y: mid(&rail) });
            pins.push((net.into(), METAL5, stub));
        }
    }
    let boundary = Rect::new(0, 0, width, height);
    g.add(PR_BOUNDARY, boundary);
    g.normalise();
    // IR drop: each rail fed from both ends, n channels as equal point loads along it. The worst
    // drop is at the middle: sum over the channels of their current times the resistance they
    // share with the middle (distributed-load formula with the actual positions).
    let r_sq = M5_SHEET_MOHM * 1e-3;
    let rail_r = r_sq * width as f64 / rw as f64;
    let drop = |i_ch: f64| -> f64 {
        // node voltages of a rail with loads at xs, fed at 0 and W (superposition of each load)
        let w = width as f64;
        let xs: Vec<f64> = (0..n).map(|k| (xo(k) + ow / 2) as f64).collect();
        let mut worst: f64 = 0.0;
        for &xm in &xs {
            let mut v = 0.0;
            for &x in &xs {
                // load at x, both ends at 0 V: drop at xm = I * R(min)*R(max)/R_total, resistances per length
                let (a, b) = (x.min(xm), x.max(xm));
                v += i_ch * (r_sq / rw as f64) * a * (w - b) / w;
            }
            worst = worst.max(v);
        }
        worst
    };
    let iq_ch = iq_channel_ua * 1e-6;
    let i_bias = d.params.tail_current_pa as f64 * 1e-12 / d.params.bias_ratio as f64;
    let pk = tp.channel_peak_ua * 1e-6;
    let report = TileReport {
        width_um: width as f64 * 1e-3,
        height_um: height as f64 * 1e-3,
        area_um2: boundary.area() as f64 * 1e-6,
        area_per_channel_um2: boundary.area() as f64 * 1e-6 / n as f64,
        ota_area_um2: ota.area_um2(),
        bank_area_um2: bank.boundary.area() as f64 * 1e-6,
        rail_r_ohm: rail_r,
        ir_quiescent_uv: drop(iq_ch) * 1e6,
        ir_peak_mv: drop(pk) * 1e3,
        iq_tile_ua: (n as f64 * iq_ch + i_bias) * 1e6,
        peak_tile_ua: n as f64 * tp.channel_peak_ua,
    };
    Ok(Tile { params: tp.clone(), ota, bank, geom: g, boundary, instances, pins, report, taps })
}

impl Tile {
    /// Hierarchical GDS: OTA, bank and tile structures; the tile references the others.
    pub fn to_gds(&self) -> Vec<u8> {
        use gds21::*;
        let mut lib = GdsLibrary::new("nlcm");
        let mut structs = vec![
            layout::cell::gds_struct(&self.ota.cell, &self.ota.geom),
            layout::cell::gds_struct(&self.params.bank_cell(), &self.bank.geom),
        ];
        let mut top = layout::cell::gds_struct(&self.params.cell(), &self.geom);
        for (cell, x, y, _) in &self.instances {
            top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: cell.clone(),
                xy: GdsPoint::new(*x as i32, *y as i32),
                ..Default::default()
            }));
        }
        structs.push(top);
        structs.sort_by(|a, b| a.name.cmp(&b.name));
        lib.structs = structs;
        let t = chrono::NaiveDate::from_ymd_opt(2024, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
        lib.set_all_dates(t);
        let mut buf = Vec::new();
        lib.write(&mut buf).expect("GDS write to memory");
        buf
    }

    /// Bank device cards. `dummies`: the dummies (drain, gate, source and bulk all on vdd) are
    /// left out of the KLayout LVS netlist: the kit's deck simplifies the extracted netlist, which
    /// purges a device whose terminals are all on one net, so the layout side never has them
    /// (Netgen, which keeps them, compares them against the simulation netlist).
    fn bank_cards(&self, prefix: char, wkey: &str, lkey: &str, dummies: bool) -> String {
        let tp = &self.params;
        let mut s = String::new();
        for (name, dn, gn) in bank_devices(tp.channels) {
            if name == "MDUM" && !dummies {
                continue;
            }
            // the dummies: one finger at each end of the row
            let ng = if name == "MDUM" { bank_dummies(tp) } else { tp.bank_fingers };
            s += &format!(
                "{prefix}{name} {dn} {gn} vdd vdd sg13_lv_pmos {wkey}={} {lkey}={} ng={ng} m=1\n",
                netlist::um(tp.bank_wf_nm * ng),
                netlist::um(tp.bank_l_nm)
            );
        }
        s
    }

    fn bank_pins(&self) -> String {
        let mut v = vec!["bias".to_string(), "vdd".to_string()];
        v.extend((0..self.params.channels).map(|k| format!("ib{k}")));
        v.join(" ")
    }

    fn header(&self, kind: &str) -> String {
        let tp = &self.params;
        format!(
            "* {kind} of {}: generated by nlcm {} -- do not edit\n* {} channels of {} at pitch {} nm; shared bias bank {}\n",
            tp.cell(),
            env!("CARGO_PKG_VERSION"),
            tp.channels,
            self.ota.cell,
            tp.pitch_nm,
            tp.bank_cell()
        )
    }

    fn x_cards(&self) -> String {
        let tp = &self.params;
        let mut s = format!("Xbank ibias vdd {} {}\n", (0..tp.channels).map(|k| format!("ib{k}")).collect::<Vec<_>>().join(" "), tp.bank_cell());
        for k in 0..tp.channels {
            let [p, m, o] = channel_pins(k);
            s += &format!("Xch{k} {p} {m} {o} ib{k} vdd vss {}\n", self.ota.cell);
        }
        s
    }

    /// Simulation netlist: the OTA and bank subcircuits, then the tile (X-cards).
    pub fn spice(&self, d: &Design) -> String {
        let tp = &self.params;
        let mut s = self.header("simulation netlist");
        s += &netlist::spice(d);
        s += &format!(".subckt {} {}\n", tp.bank_cell(), self.bank_pins());
        s += &self.bank_cards('X', "w", "l", true);
        s += &format!(".ends {}\n", tp.bank_cell());
        s += &format!(".subckt {} {}\n", tp.cell(), tile_pins(tp.channels).join(" "));
        s += &self.x_cards();
        s += &format!(".ends {}\n", tp.cell());
        s
    }

    /// Simulation netlist with the supply rails as resistors (for the crosstalk and fault benches:
    /// the extraction is C-only, so the rails' shared resistance is added here from the drawn
    /// geometry). Each rail is a chain of Metal5 segments between the points where the instances'
    /// supply lines land, fed at both side edges (the pins); segment R = sheet R x length / width
    /// at the largest-corner sheet resistance. The channels' own Metal4 supply lines are not shared
    /// and are left out. Subcircuit `<tile>_rails`, same ports as the tile.
    pub fn spice_rails(&self, d: &Design) -> String {
        let tp = &self.params;
        let w = self.boundary.w();
        let r_sq = M5_SHEET_MOHM * 1e-3;
        let mut s = self.header("simulation netlist with rail resistance");
        s += &netlist::spice(d);
        s += &format!(".subckt {} {}\n", tp.bank_cell(), self.bank_pins());
        s += &self.bank_cards('X', "w", "l", true);
        s += &format!(".ends {}\n", tp.bank_cell());
        s += &format!(".subckt {}_rails {}\n", tp.cell(), tile_pins(tp.channels).join(" "));
        let mut node = BTreeMap::new();
        for (rail, pick) in [("vdd", 0usize), ("vss", 1)] {
            let mut pts: Vec<(i64, String)> = self
                .taps
                .iter()
                .filter_map(|(name, xd, xs)| if pick == 0 { Some((*xd, name.clone())) } else { xs.map(|x| (x, name.clone())) })
                .collect();
            pts.sort();
            let mut prev = (0i64, rail.to_string());
            for (i, (x, name)) in pts.iter().enumerate() {
                let nn = format!("{rail}_{i}");
                s += &format!("R{rail}{i} {} {nn} {:.6}\n", prev.1, r_sq * (x - prev.0) as f64 / tp.rail_width_nm as f64);
                node.insert((name.clone(), rail), nn.clone());
                prev = (*x, nn);
            }
            s += &format!("R{rail}{} {} {rail} {:.6}\n", pts.len(), prev.1, r_sq * (w - prev.0) as f64 / tp.rail_width_nm as f64);
        }
        s += &format!("Xbank ibias {} {} {}\n", node[&("bank".to_string(), "vdd")], (0..tp.channels).map(|k| format!("ib{k}")).collect::<Vec<_>>().join(" "), tp.bank_cell());
        for k in 0..tp.channels {
            let [p, m, o] = channel_pins(k);
            let ch = format!("ch{k}");
            s += &format!("Xch{k} {p} {m} {o} ib{k} {} {} {}\n", node[&(ch.clone(), "vdd")], node[&(ch, "vss")], self.ota.cell);
        }
        s += &format!(".ends {}_rails\n", tp.cell());
        s
    }

    /// LVS netlist (CDL, hierarchical: the OTA and the bank are subcircuits, not black boxes).
    pub fn cdl(&self, d: &Design) -> String {
        let tp = &self.params;
        let mut s = self.header("LVS netlist");
        s += &netlist::cdl(d, &self.ota.cdl_extra());
        s += &format!(".SUBCKT {} {}\n", tp.bank_cell(), self.bank_pins());
        s += &self.bank_cards('M', "W", "L", false);
        s += ".ENDS\n";
        s += &format!(".SUBCKT {} {}\n", tp.cell(), tile_pins(tp.channels).join(" "));
        s += &self.x_cards();
        s += ".ENDS\n";
        s
    }

    /// LEF of the tile: every pin on the boundary (Metal4 stubs at the top/bottom edge, Metal5 rail
    /// ends at the side edges); OBS Metal1-3 over the whole block, Metal4/5 as drawn.
    pub fn lef(&self) -> Result<String, String> {
        use crate::lef::{block_macro, layer as lay, macro_text};
        use lef21::*;
        let cell = self.params.cell();
        let mut m = block_macro(&cell, (0, 0), (self.boundary.w(), self.boundary.h()));
        for name in tile_pins(self.params.channels) {
            let mut layers = Vec::new();
            for (lname, ly) in [("Metal4", METAL4), ("Metal5", METAL5)] {
                let rs: Vec<Rect> = self.pins.iter().filter(|(n, l, _)| *n == name && *l == ly).map(|p| p.2).collect();
                if !rs.is_empty() {
                    layers.push(lay(lname, &rs));
                }
            }
            let (dir, use_) = match name.as_str() {
                "ibias" => (LefPinDirection::Inout, LefPinUse::Analog),
                n if n.starts_with("out") => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
                n => crate::lef::pin_kind(n),
            };
            m.pins.push(LefPin { name, direction: Some(dir), use_: Some(use_), ports: vec![LefPort { class: None, layers }], ..Default::default() });
        }
        for l in ["Metal1", "Metal2", "Metal3"] {
            m.obs.push(lay(l, &[self.boundary]));
        }
        let pin_rects: Vec<Rect> = self.pins.iter().map(|p| p.2).collect();
        for (lname, ly) in [("Metal4", METAL4), ("Metal5", METAL5)] {
            let rs: Vec<Rect> = self.geom.rects.iter().filter(|(l, r)| *l == ly && !pin_rects.contains(r)).map(|(_, r)| *r).collect();
            if !rs.is_empty() {
                m.obs.push(lay(lname, &rs));
            }
        }
        macro_text(m)
    }

    /// xschem symbol: channel inputs on the left (in<k>p over in<k>n), outputs on the right, ibias
    /// bottom left, vdd on top, vss at the bottom. The `B 5` pin boxes come in the subcircuit's port
    /// order ([`tile_pins`]), so `@pinlist` matches the SPICE subcircuit.
    pub fn symbol(&self) -> String {
        let n = self.params.channels as i64;
        let h = 40 * n + 40; // body height
        let (top, bot) = (-h / 2, h / 2);
        let mut s = String::from("v {xschem version=3.4.4 file_version=1.2\n}\nG {}\n");
        s += "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n";
        s += &format!("P 4 5 -80 {top} 80 {top} 80 {bot} -80 {bot} -80 {top} {{}}\n");
        for name in tile_pins(self.params.channels) {
            let k: Option<i64> = name.trim_start_matches(|c: char| c.is_ascii_alphabetic()).trim_end_matches(['p', 'n']).parse().ok();
            let (x, y, x2, tx, flip, dir) = match (name.as_str(), k) {
                (nm, Some(k)) if nm.starts_with("in") => {
                    let y = top + 20 + 40 * k + if nm.ends_with('n') { 20 } else { 0 };
                    (-100, y, -80, -75, 0, "in")
                }
                (_, Some(k)) => (100, top + 30 + 40 * k, 80, 75, 1, "out"),
                ("ibias", None) => (-100, bot - 10, -80, -75, 0, "inout"),
                _ => (0, 0, 0, 0, 0, "inout"),
            };
            let (x, y, x2, y2, tx, ty) = match name.as_str() {
                "vdd" => (0, top - 20, 0, top, 4, top + 4),
                "vss" => (0, bot + 20, 0, bot, 4, bot - 14),
                _ => (x, y, x2, y, tx, y - 4),
            };
            s += &format!("L 4 {x} {y} {x2} {y2} {{}}\n");
            s += &format!("B 5 {} {} {} {} {{name={name} dir={dir}}}\n", x as f64 - 2.5, y as f64 - 2.5, x as f64 + 2.5, y as f64 + 2.5);
            s += &format!("T {{{name}}} {tx} {ty} 0 {flip} 0.15 0.15 {{}}\n");
        }
        s += &format!("T {{@symname}} -75 {} 0 0 0.2 0.2 {{}}\n", top - 24);
        s += &format!("T {{@name}} 75 {} 0 1 0.2 0.2 {{}}\n", top - 24);
        s += &format!("T {{{} x {}}} -30 {} 0 0 0.15 0.15 {{layer=13}}\n", self.params.channels, self.ota.cell, bot - 34);
        s
    }

    /// Key figures as JSON text (area, IR drop, currents) for the flow and the datasheet.
    pub fn report_json(&self) -> String {
        let r = &self.report;
        format!(
            "{{\n \"cell\": \"{}\",\n \"ota_cell\": \"{}\",\n \"channels\": {},\n \"pitch_um\": {:.3},\n \"width_um\": {:.3},\n \"height_um\": {:.3},\n \"area_um2\": {:.1},\n \"area_per_channel_um2\": {:.1},\n \"ota_area_um2\": {:.1},\n \"bank_area_um2\": {:.1},\n \"rail_width_um\": {:.3},\n \"rail_metal\": \"Metal5\",\n \"rail_sheet_mohm_sq\": {},\n \"rail_end_to_end_ohm\": {:.3},\n \"iq_tile_ua\": {:.4},\n \"ir_drop_quiescent_uv\": {:.3},\n \"peak_tile_ua\": {:.1},\n \"ir_drop_peak_mv\": {:.3}\n}}\n",
            self.params.cell(), self.ota.cell, self.params.channels, self.params.pitch_nm as f64 * 1e-3,
            r.width_um, r.height_um, r.area_um2, r.area_per_channel_um2, r.ota_area_um2, r.bank_area_um2,
            self.params.rail_width_nm as f64 * 1e-3, M5_SHEET_MOHM, r.rail_r_ohm, r.iq_tile_ua, r.ir_quiescent_uv,
            r.peak_tile_ua, r.ir_peak_mv
        )
    }
}
