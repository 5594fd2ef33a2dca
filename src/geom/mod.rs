//! The geometry core: plain data that anyone can build. Coordinates are
//! integer nanometres (the manufacturing grid is 5 nm, checked on write).
//! A `Library` holds cells, children before parents; a `Cell` holds
//! rectangles on kit layers, labels and instances of other cells.

use crate::tech::Layer;
use std::collections::BTreeMap;

/// Nanometres.
pub type Nm = i64;

/// An axis-aligned rectangle, x0 < x1 and y0 < y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    /// A rectangle of size (w, h) centred on (cx, cy).
    pub fn centered(cx: Nm, cy: Nm, w: Nm, h: Nm) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }
    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }
    pub fn grow(&self, d: Nm) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }
    /// True when the two share area (touching edges do not count).
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    /// True when `o` lies inside `self` (edges may coincide).
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && o.x1 <= self.x1 && o.y1 <= self.y1
    }
    pub fn contains_point(&self, x: Nm, y: Nm) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }
    /// Euclidean-free (Manhattan projection) gap between two rectangles:
    /// the larger of the x and y gaps, 0 or negative when they touch or overlap.
    pub fn gap(&self, o: &Rect) -> Nm {
        let gx = (o.x0 - self.x1).max(self.x0 - o.x1);
        let gy = (o.y0 - self.y1).max(self.y0 - o.y1);
        gx.max(gy)
    }
    pub fn center(&self) -> (Nm, Nm) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }
    pub fn on_grid(&self, grid: Nm) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v.rem_euclid(grid) == 0)
    }
}

/// A drawn rectangle; `net` records what the generator meant it to carry
/// (used by the LEF writer and by the planted-fault generator, not by any tool).
#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// A text label at a point, always over its pin shape: the GDS writer puts
/// `pin_rect` on the layer's pin purpose (e.g. met2 69/16 under a 69/5 text),
/// and a label that does not lie on it is refused. A plain Magic `gds read`
/// makes a text a port only where it lies on a pin shape of its layer, and a
/// LEF pin is exactly this rectangle. There is no label without a pin shape.
#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: Nm,
    pub y: Nm,
    pub pin_rect: Rect,
}

/// A placed instance of another cell (no rotation; mirroring is not used by the slice).
#[derive(Clone, Debug, PartialEq)]
pub struct Inst {
    pub name: String,
    pub cell: String,
    pub x: Nm,
    pub y: Nm,
}

/// The direction of a cell pin, for LEF and Liberty.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Input,
    Output,
    PowerClock,
    WellBias,
    Ground,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub usage: PinUse,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    /// The abutment box (the slice pitch by a whole number of sites).
    pub boundary: Rect0,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub insts: Vec<Inst>,
    /// The cell's pins in the schematic's order.
    pub pins: Vec<Pin>,
}

/// A rectangle that may be empty (for `Default`).
pub type Rect0 = Option<Rect>;

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Default::default() }
    }
    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(|s| s.to_string()) });
    }
    pub fn boundary(&self) -> Rect {
        self.boundary.expect("cell has a boundary")
    }
    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Library {
    pub name: String,
    /// Children before parents.
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn get(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }
    /// Every shape of `top` with its instances expanded, in top coordinates.
    pub fn flatten(&self, top: &str) -> Vec<Shape> {
        let mut out = Vec::new();
        self.flatten_into(top, 0, 0, &mut out);
        out
    }
    fn flatten_into(&self, name: &str, dx: Nm, dy: Nm, out: &mut Vec<Shape>) {
        let Some(c) = self.get(name) else { return };
        for s in &c.shapes {
            out.push(Shape { layer: s.layer, rect: s.rect.translate(dx, dy), net: s.net.clone() });
        }
        for i in &c.insts {
            self.flatten_into(&i.cell, dx + i.x, dy + i.y, out);
        }
    }
    /// The sub-library holding `top` and every cell below it, children first.
    pub fn subset(&self, top: &str) -> Library {
        let mut keep: BTreeMap<String, ()> = BTreeMap::new();
        fn walk(lib: &Library, n: &str, keep: &mut BTreeMap<String, ()>) {
            if keep.contains_key(n) {
                return;
            }
            keep.insert(n.to_string(), ());
            if let Some(c) = lib.get(n) {
                for i in &c.insts {
                    walk(lib, &i.cell, keep);
                }
            }
        }
        walk(self, top, &mut keep);
        Library {
            name: self.name.clone(),
            cells: self.cells.iter().filter(|c| keep.contains_key(&c.name)).cloned().collect(),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn rect_relations() {
        let a = Rect::new(0, 0, 100, 100);
        let b = Rect::new(100, 0, 200, 100);
        assert!(!a.overlaps(&b));
        assert_eq!(a.gap(&b), 0);
        assert_eq!(a.gap(&b.translate(140, 0)), 140);
        assert!(a.contains(&Rect::new(0, 0, 100, 50)));
        assert!(!a.contains(&Rect::new(0, 0, 105, 50)));
        assert!(a.on_grid(5) && !Rect::new(0, 0, 3, 5).on_grid(5));
    }
}
