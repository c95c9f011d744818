//! LEF abstract of the OTA cell, built with lef21 3.0.0-pre.2.
//!
//! SIZE comes from the prBoundary; pins are the Metal3 pin shapes of the six pins (trunks that
//! reach the cell edge; vdd/vss from edge to edge) with direction and use; OBS: Metal1 and Metal2
//! over the whole cell (the cell routes on them everywhere), Metal3 as the drawn non-pin trunks.
//! Writer bugs of pre.2 worked around (the notes on peer projects and on gds21 / lef21, section 3.2): only RECT shapes (no PATH/ITERATE),
//! VERSION 5.8 with DATABASE MICRONS 1000, and the stray `;` the writer puts after
//! `MACRO <name>` is removed from the text.

use crate::layout::{Layout, Rect};
use crate::tech::{METAL3, METAL3_PIN, METAL4, METAL5, TOPMETAL1};
use lef21::*;
use rust_decimal::Decimal;

/// nm as a LEF distance in micrometres (DATABASE MICRONS 1000: exact).
fn um(nm: i64) -> Decimal {
    Decimal::new(nm, 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

/// The rectangles of one layer as plain RECT shapes (the only shape pre.2 writes correctly).
pub(crate) fn layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects.iter().map(rect).collect(),
        vias: vec![],
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

/// A CLASS BLOCK macro of `size` (w, h in nm) with its origin at `origin` and FOREIGN the GDS cell of
/// the same name at (0, 0): the OTA cell and the tile are both such blocks, only pins and OBS differ.
pub(crate) fn block_macro(cell: &str, origin: (i64, i64), size: (i64, i64)) -> LefMacro {
    let mut m = LefMacro::new(cell.to_string());
    m.class = Some(LefMacroClass::Block { tp: None });
    m.origin = Some(LefPoint::new(um(origin.0), um(origin.1)));
    m.size = Some((um(size.0), um(size.1)));
    m.foreign = Some(LefForeign { cell_name: cell.to_string(), pt: Some(LefPoint::new(um(0), um(0))), orient: None });
    m
}

/// The one-macro library every LEF of this crate is: VERSION 5.8 with DATABASE MICRONS 1000 (what
/// the pre.2 writer gets right), the usual bus-bit and divider characters.
fn library_of(m: LefMacro) -> LefLibrary {
    LefLibrary {
        macros: vec![m],
        version: Some(Decimal::new(58, 1)),
        units: Some(LefUnits { database_microns: Some(LefDbuPerMicron(1000)), ..Default::default() }),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        ..LefLibrary::new()
    }
}

/// LEF text of a one-macro library, with the stray `;` the pre.2 writer puts after `MACRO <name>`
/// removed (LEF readers refuse it).
fn write_text(lib: &LefLibrary) -> Result<String, String> {
    let txt = lib.to_string().map_err(|e| format!("lef21 write: {e:?}"))?;
    let cell = &lib.macros[0].name;
    let bad = format!("MACRO {cell} ;");
    let good = format!("MACRO {cell}");
    Ok(txt.lines().map(|s| if s.trim() == bad { s.replace(&bad, &good) } else { s.to_string() }).collect::<Vec<_>>().join("\n") + "\n")
}

/// LEF text of one block macro (the tile's; the OTA cell's goes through [`lef_text`]).
pub(crate) fn macro_text(m: LefMacro) -> Result<String, String> {
    write_text(&library_of(m))
}

/// Direction and use of each pin.
pub fn pin_kind(name: &str) -> (LefPinDirection, LefPinUse) {
    match name {
        "out" => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
        "vdd" => (LefPinDirection::Inout, LefPinUse::Power),
        "vss" => (LefPinDirection::Inout, LefPinUse::Ground),
        "ibias" => (LefPinDirection::Input, LefPinUse::Analog),
        _ => (LefPinDirection::Input, LefPinUse::Signal),
    }
}

pub fn library(l: &Layout) -> LefLibrary {
    let mut m = block_macro(&l.cell, (l.boundary.x0, l.boundary.y0), (l.boundary.w(), l.boundary.h()));
    for p in crate::design::PINS {
        let shapes: Vec<Rect> = l.geom.rects.iter().filter(|(ly, _)| *ly == METAL3_PIN).map(|(_, r)| *r).filter(|r| l.pins.get(p) == Some(r)).collect();
        let (dir, use_) = pin_kind(p);
        m.pins.push(LefPin {
            name: p.to_string(),
            direction: Some(dir),
            use_: Some(use_),
            ports: vec![LefPort { class: None, layers: vec![layer("Metal3", &shapes)] }],
            ..Default::default()
        });
    }
    m.obs.push(layer("Metal1", &[l.boundary]));
    m.obs.push(layer("Metal2", &[l.boundary]));
    let pins: Vec<&Rect> = l.pins.values().collect();
    // (a pin's own trunk, inside its pin shape, is not an obstruction)
    let inside = |r: &Rect| pins.iter().any(|p| p.x0 <= r.x0 && p.y0 <= r.y0 && r.x1 <= p.x1 && r.y1 <= p.y1);
    let m3: Vec<Rect> = l.geom.rects.iter().filter(|(ly, r)| *ly == METAL3 && !inside(r)).map(|(_, r)| *r).collect();
    if !m3.is_empty() {
        m.obs.push(layer("Metal3", &m3));
    }
    // the layers above (the two-stage's MIM: Metal4 via pads, Metal5 bottom plate, TopMetal1 top plate)
    for (lname, ly) in [("Metal4", METAL4), ("Metal5", METAL5), ("TopMetal1", TOPMETAL1)] {
        let rs: Vec<Rect> = l.geom.rects.iter().filter(|(x, _)| *x == ly).map(|(_, r)| *r).collect();
        if !rs.is_empty() {
            m.obs.push(layer(lname, &rs));
        }
    }
    library_of(m)
}

/// LEF text with the pre.2 writer's `MACRO <name> ;` fixed.
pub fn lef_text(l: &Layout) -> Result<String, String> {
    write_text(&library(l))
}
