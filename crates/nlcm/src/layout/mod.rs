//! Layout of one OTA variant, drawn from `Design::devices` (never from retyped sizes).
//!
//! * [`mos`]   one diffusion array of MOS fingers (S/D strips, gates, contacts, implants)
//! * [`array`] finger orderings: common-centroid input pair with dummies, interdigitated mirrors
//! * [`ring`]  tap columns and the guard ring
//! * [`route`] Metal2 tracks per row, Metal3 trunks in a channel, pins
//! * [`cell`]  rows, wells, boundary, planted faults and the GDS writer
//!
//! All geometry is rectangles in integer nm on the 5 nm grid (1 DBU = 1 nm).

pub mod array;
pub mod block;
pub mod cell;
pub mod mos;
pub mod passives;
pub mod ring;
pub mod route;
pub mod two_stage;

/// The golden class-AB design of tests/cases/golden/, for the layout unit tests.
#[cfg(test)]
pub(crate) fn golden_ab_design() -> crate::design::Design {
    use crate::{design::Design, params::Params, sizing::Sizing};
    let dir = concat!(env!("CARGO_MANIFEST_DIR"), "/../../tests/cases/golden/");
    let p = Params::from_toml(&std::fs::read_to_string(format!("{dir}golden_ab.toml")).unwrap()).unwrap();
    let z = Sizing::from_toml(&std::fs::read_to_string(format!("{dir}golden_ab.sizing.toml")).unwrap()).unwrap();
    Design::build(&p, &z).unwrap()
}

use crate::tech::{Layer, GRID};

pub use cell::{build, Layout};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Normalised rectangle from two corners.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }
    /// Rectangle of width w x height h centred on (cx, cy).
    pub fn centred(cx: i64, cy: i64, w: i64, h: i64) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn w(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn h(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect { x0: self.x0.min(o.x0), y0: self.y0.min(o.y0), x1: self.x1.max(o.x1), y1: self.y1.max(o.y1) }
    }
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    pub fn area(&self) -> i64 {
        self.w() * self.h()
    }
    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % GRID == 0)
    }
}

#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// A flat bag of rectangles and labels.
#[derive(Debug, Clone, Default)]
pub struct Geom {
    pub rects: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
}

impl Geom {
    pub fn add(&mut self, layer: Layer, r: Rect) {
        debug_assert!(r.w() > 0 && r.h() > 0, "degenerate rect {r:?} on {layer:?}");
        self.rects.push((layer, r));
    }
    pub fn extend(&mut self, o: Geom) {
        self.rects.extend(o.rects);
        self.labels.extend(o.labels);
    }
    pub fn shift(&mut self, dx: i64, dy: i64) {
        for (_, r) in &mut self.rects {
            *r = r.shift(dx, dy);
        }
        for l in &mut self.labels {
            l.x += dx;
            l.y += dy;
        }
    }
    /// Bounding box of the shapes on the given layers (all layers if empty).
    pub fn bbox(&self, layers: &[Layer]) -> Option<Rect> {
        self.rects
            .iter()
            .filter(|(l, _)| layers.is_empty() || layers.contains(l))
            .map(|(_, r)| *r)
            .reduce(|a, b| a.union(&b))
    }
    /// Sort and de-duplicate (deterministic output independent of drawing order).
    pub fn normalise(&mut self) {
        self.rects.sort();
        self.rects.dedup();
        self.labels.sort();
        self.labels.dedup();
    }
}

/// First-fit row packing: each (width, item), in the order given, goes into the first row whose
/// width stays within `target` with it, else opens a row of its own. A row is (width used, items).
/// (The NL-CM's and the two-stage's packers sort their groups differently, then fill rows this way.)
pub fn first_fit<T>(rows: &mut Vec<(i64, Vec<T>)>, items: impl IntoIterator<Item = (i64, T)>, target: i64) {
    for (w, it) in items {
        match rows.iter_mut().find(|r| r.0 + w <= target) {
            Some(r) => {
                r.0 += w;
                r.1.push(it);
            }
            None => rows.push((w, vec![it])),
        }
    }
}

/// Array of `n` cuts of size `w` at pitch `p` centred in the span [a, b]; returns start coordinates.
/// The count is the largest that fits with `enc` to both ends (at least one if the span allows it).
pub fn cut_positions(a: i64, b: i64, w: i64, p: i64, enc: i64) -> Vec<i64> {
    let avail = b - a - 2 * enc;
    if avail < w {
        return vec![];
    }
    let n = (avail - w) / p + 1;
    let used = (n - 1) * p + w;
    let start = crate::tech::snap_down(a + enc + (avail - used) / 2);
    (0..n).map(|i| start + i * p).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn cuts_fit_and_snap() {
        let c = cut_positions(0, 1000, 160, 360, 70);
        assert_eq!(c.len(), 2);
        assert!(c[0] >= 70 && c[1] + 160 <= 930);
        assert_eq!(cut_positions(0, 300, 160, 360, 70), vec![70]);
        assert!(c.iter().all(|v| v % 5 == 0));
        assert!(cut_positions(0, 200, 160, 360, 70).is_empty());
    }
}
