//! GDS writer on gds21. Units: 1 nm database unit, 1 um user unit. Output is
//! byte-identical from run to run: every date is fixed after the structs are
//! added (gds21 stamps the current time otherwise), and cells, shapes and
//! labels are written in the order the generator made them.

use crate::geom::{Cell, Label, Library, Rect};
use crate::tech::{Layer, GRID};
use anyhow::{bail, Context, Result};
use gds21::{
    GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};
use std::path::Path;

/// The fixed date written into every GDS record that holds one.
fn fixed_date() -> GdsDateTime {
    GdsDateTime { year: 126, month: 1, day: 1, hour: 0, minute: 0, second: 0 }
}

fn boundary(layer: (i16, i16), r: &Rect) -> GdsElement {
    // gds21 does not close polygons: the fifth point repeats the first.
    let pts = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: pts.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect(),
        ..Default::default()
    })
}

fn check_cell(c: &Cell) -> Result<()> {
    for s in &c.shapes {
        if !s.rect.on_grid(GRID) {
            bail!("cell {}: {} shape {:?} is off the {GRID} nm grid", c.name, s.layer.name(), s.rect);
        }
        if s.rect.width() <= 0 || s.rect.height() <= 0 {
            bail!("cell {}: empty {} shape {:?}", c.name, s.layer.name(), s.rect);
        }
    }
    for l in &c.labels {
        if l.x % GRID != 0 || l.y % GRID != 0 {
            bail!("cell {}: label {} off grid", c.name, l.text);
        }
        check_pin_shape(c, l)?;
    }
    Ok(())
}

/// A label must lie on its pin shape, and the pin shape on drawn geometry
/// of its layer: a plain Magic `gds read` makes a text a port only where it
/// lies on a pin shape of its layer (e.g. 69/16 under a 69/5 text), and Magic
/// reads a pin shape as conductor, so a pin shape over nothing would make
/// metal that KLayout does not see.
fn check_pin_shape(c: &Cell, l: &Label) -> Result<()> {
    let pr = l.pin_rect;
    let what = || format!("cell {}: label {} ({} at {}, {})", c.name, l.text, l.layer.name(), l.x, l.y);
    if l.layer.gds_pin().is_none() || l.layer.gds_label().is_none() {
        bail!("{}: layer {} has no pin purpose for a label", what(), l.layer.name());
    }
    if !pr.on_grid(GRID) || pr.width() <= 0 || pr.height() <= 0 {
        bail!("{}: pin shape {pr:?} is empty or off the {GRID} nm grid", what());
    }
    if !pr.contains_point(l.x, l.y) {
        bail!("{}: the label does not lie on its pin shape {pr:?}", what());
    }
    let on_drawn = match l.layer {
        // No pwell is drawn: Magic forms it around diffusion and taps outside
        // the n-well, so the substrate's pin shape lies on one of those.
        Layer::Pwell => {
            c.shapes.iter().any(|s| matches!(s.layer, Layer::Diff | Layer::Tap) && s.rect.contains(&pr))
                && !c.shapes_on(Layer::Nwell).any(|s| s.rect.overlaps(&pr))
        }
        layer => c.shapes_on(layer).any(|s| s.rect.contains(&pr)),
    };
    if !on_drawn {
        bail!("{}: its pin shape {pr:?} lies on no drawn {} shape of the cell", what(), l.layer.name());
    }
    Ok(())
}

/// Converts one cell into a GDS struct.
pub fn to_struct(c: &Cell) -> Result<GdsStruct> {
    check_cell(c)?;
    let mut s = GdsStruct::new(c.name.clone());
    if let Some(b) = c.boundary {
        s.elems.push(boundary(Layer::Boundary.gds(), &b));
    }
    for sh in &c.shapes {
        s.elems.push(boundary(sh.layer.gds(), &sh.rect));
    }
    for l in &c.labels {
        let (layer, texttype) = l
            .layer
            .gds_label()
            .with_context(|| format!("cell {}: layer {} takes no label", c.name, l.layer.name()))?;
        // Every label is written over its pin shape (checked in check_cell).
        let pin = l.layer.gds_pin().context("pin layer")?;
        s.elems.push(boundary(pin, &l.pin_rect));
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: l.text.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(l.x as i32, l.y as i32),
            ..Default::default()
        }));
    }
    for i in &c.insts {
        s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: i.cell.clone(),
            xy: GdsPoint::new(i.x as i32, i.y as i32),
            ..Default::default()
        }));
    }
    Ok(s)
}

pub fn to_gds(lib: &Library) -> Result<GdsLibrary> {
    let mut g = GdsLibrary::new(lib.name.clone());
    // 1 database unit = 1 nm; 1 user unit = 1 um = 1000 database units.
    g.units = GdsUnits::new(1e-3, 1e-9);
    for c in &lib.cells {
        g.structs.push(to_struct(c)?);
    }
    g.set_all_dates(fixed_date());
    Ok(g)
}

/// Writes `lib` to `path` through a temporary file, so that a failed write
/// never leaves a GDS that looks complete.
pub fn write(lib: &Library, path: &Path) -> Result<()> {
    crate::paths::write_atomic(path, bytes(lib)?)
}

/// The GDS bytes of `lib` (for the reproducibility test).
pub fn bytes(lib: &Library) -> Result<Vec<u8>> {
    let g = to_gds(lib)?;
    let mut v = Vec::new();
    g.write(&mut v).map_err(|e| anyhow::anyhow!("cannot encode GDS: {e:?}"))?;
    Ok(v)
}
