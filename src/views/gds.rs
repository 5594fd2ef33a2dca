//! GDS writer on gds21. Units: 1 nm database unit, 1 um user unit. Output is
//! byte-identical from run to run: every date is fixed after the structs are
//! added (gds21 stamps the current time otherwise), and cells and shapes are
//! written in the order the generator made them. Labels are written in the
//! order of the cell's pins (its .subckt order, spec [lvs]), the others after
//! them, each just after its pin shape. Magic numbers a port as it reads it: a
//! text whose pin shape it has already read becomes a port at once, so the
//! layout's extracted subcircuit lists its ports in the order that the GDS
//! itself carries. (A GDS that writes its pin shapes after the texts, as the
//! kit's does for li1, gets another order from Magic.)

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

/// The labels of `c` in the order of its pins (a name labelled twice, e.g.
/// VGND on the rail and on the substrate, keeps its labels in the order made),
/// then the labels that name no pin, in the order made.
fn labels_in_pin_order(c: &Cell) -> Vec<&Label> {
    let mut v: Vec<&Label> = c.labels.iter().collect();
    v.sort_by_key(|l| c.pins.iter().position(|p| p.name == l.text).unwrap_or(c.pins.len()));
    v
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
    for l in labels_in_pin_order(c) {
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
/// Writes `lib` as GDS to `path`. A file that already holds exactly these
/// bytes is left as it is, with its time: the extractions made from it
/// (build/pex, which the benches redo when the GDS is newer) stay current
/// when a test draws the library again and nothing changed.
pub fn write(lib: &Library, path: &Path) -> Result<()> {
    let b = bytes(lib)?;
    if std::fs::read(path).is_ok_and(|old| old == b) {
        return Ok(());
    }
    crate::paths::write_atomic(path, b)
}

/// Reads GDS bytes back and lists every text that does not lie on a pin shape
/// of its layer in its own cell (e.g. a 69/5 text with no 69/16 boundary under
/// it), and every text on a layer that has no pin purpose: the labels that a
/// plain Magic read would not make ports. Independent of the writer's model.
pub fn texts_off_pin_shapes(bytes: &[u8]) -> Result<Vec<String>> {
    let lib = GdsLibrary::from_bytes(bytes).map_err(|e| anyhow::anyhow!("not a GDS file: {e:?}"))?;
    let mut bad = Vec::new();
    for s in &lib.structs {
        for e in &s.elems {
            let GdsElement::GdsTextElem(t) = e else { continue };
            let at = (t.xy.x as i64, t.xy.y as i64);
            let Some(layer) = Layer::ALL.iter().find(|l| l.gds_label() == Some((t.layer, t.texttype))) else {
                bad.push(format!("{}: text {} on {}/{} (no pin purpose)", s.name, t.string, t.layer, t.texttype));
                continue;
            };
            let pin = layer.gds_pin().expect("every label layer has a pin purpose");
            let on_pin = s.elems.iter().any(|e| match e {
                GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == pin => {
                    let poly: Vec<(i64, i64)> = b.xy.iter().map(|p| (p.x as i64, p.y as i64)).collect();
                    crate::flow::openroad::point_in_polygon_closed(at, &poly)
                }
                _ => false,
            });
            if !on_pin {
                bad.push(format!(
                    "{}: text {} on {}/{} at {:?} lies on no {}/{} pin shape",
                    s.name, t.string, t.layer, t.texttype, at, pin.0, pin.1
                ));
            }
        }
    }
    Ok(bad)
}

/// The GDS bytes of `lib` (for the reproducibility test).
pub fn bytes(lib: &Library) -> Result<Vec<u8>> {
    let g = to_gds(lib)?;
    let mut v = Vec::new();
    g.write(&mut v).map_err(|e| anyhow::anyhow!("cannot encode GDS: {e:?}"))?;
    Ok(v)
}

/// The first record of every GDSII stream file: length 6, HEADER (0x00) with
/// a 2-byte integer (0x02), then the version.
const HEADER_RECORD: [u8; 4] = [0x00, 0x06, 0x00, 0x02];

/// Checks that `path` is a GDS file before any tool reads it: it exists, and
/// it begins with a GDS HEADER record. The error names the file and says in
/// words what is wrong.
pub fn check_file(path: &Path) -> Result<()> {
    use std::io::Read;
    if !path.is_file() {
        bail!("{}: GDS file not found", path.display());
    }
    let mut head = [0u8; 4];
    let n = std::fs::File::open(path)
        .and_then(|mut f| f.read(&mut head))
        .with_context(|| format!("{}: cannot read the GDS file", path.display()))?;
    if n < 4 || head != HEADER_RECORD {
        bail!("{}: not a GDS file (it does not begin with a GDS HEADER record)", path.display());
    }
    Ok(())
}

/// Reads a GDS file with gds21. A file that is not GDS, or whose records are
/// damaged or cut short, is an error that names the file and says so in words
/// (gds21's own error, e.g. RecordLen(28271), follows in brackets).
pub fn read(path: &Path) -> Result<GdsLibrary> {
    check_file(path)?;
    GdsLibrary::open(path).map_err(|e| {
        anyhow::anyhow!("{}: not a GDS file that can be read: its records are damaged or cut short (gds21: {e:?})", path.display())
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Label;

    /// A cell with one met2 shape and a label `VPB` whose pin shape is `pin`.
    fn lib(label_at: (i64, i64), pin: Rect) -> Library {
        let mut c = Cell::new("t");
        c.boundary = Some(Rect::new(0, 0, 1020, 1020));
        c.add(Layer::Met2, Rect::new(0, 400, 1020, 540), Some("VPB"));
        c.labels.push(Label { layer: Layer::Met2, text: "VPB".into(), x: label_at.0, y: label_at.1, pin_rect: pin });
        Library { name: "t".into(), cells: vec![c] }
    }

    #[test]
    fn every_label_is_written_over_its_pin_shape() {
        let good = lib((510, 470), Rect::new(0, 400, 1020, 540));
        let b = bytes(&good).unwrap();
        assert!(texts_off_pin_shapes(&b).unwrap().is_empty());
        // The reader finds a text with no pin shape under it (the GDS of
        // issue 5: PC and VPB as 69/5 texts with no 69/16 shape).
        let mut g = to_gds(&good).unwrap();
        g.structs[0].elems.retain(|e| !matches!(e, GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == (69, 16)));
        let mut v = Vec::new();
        g.write(&mut v).unwrap();
        let bad = texts_off_pin_shapes(&v).unwrap();
        assert_eq!(bad.len(), 1, "{bad:?}");
        assert!(bad[0].contains("VPB") && bad[0].contains("69/16"), "{bad:?}");
    }

    #[test]
    fn texts_are_written_in_pin_order_then_the_others() {
        use crate::geom::{Pin, PinUse};
        let mut l = lib((510, 470), Rect::new(0, 400, 1020, 540));
        let c = &mut l.cells[0];
        let at = |text: &str| Label { layer: Layer::Met2, text: text.into(), x: 510, y: 470, pin_rect: Rect::new(0, 400, 1020, 540) };
        // made in the order VPB, NOTE, A, VPB: the pins are A then VPB
        c.labels.push(at("NOTE"));
        c.labels.push(at("A"));
        c.labels.push(at("VPB"));
        c.pins = vec![Pin { name: "A".into(), usage: PinUse::Input }, Pin { name: "VPB".into(), usage: PinUse::WellBias }];
        let g = to_struct(c).unwrap();
        let texts: Vec<&str> = g
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsTextElem(t) => Some(t.string.as_str()),
                _ => None,
            })
            .collect();
        assert_eq!(texts, ["A", "VPB", "VPB", "NOTE"]);
    }

    #[test]
    fn a_label_off_its_pin_shape_is_refused_and_leaves_no_file() {
        let dir = std::env::temp_dir().join(format!("rotary-gds-label-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        // On the pin shape's edge: written. 5 nm off it: refused.
        let edge = lib((510, 540), Rect::new(0, 400, 1020, 540));
        write(&edge, &dir.join("edge.gds")).unwrap();
        let off = lib((510, 545), Rect::new(0, 400, 1020, 540));
        let out = dir.join("off.gds");
        let e = format!("{:#}", write(&off, &out).unwrap_err());
        assert!(e.contains("VPB") && e.contains("does not lie on its pin shape"), "{e}");
        assert!(!out.exists() && !dir.join("off.gds.partial").exists());
        // A pin shape 5 nm past the drawn met2: refused (Magic would read it as metal).
        let past = lib((510, 470), Rect::new(0, 400, 1020, 545));
        let e = format!("{:#}", write(&past, &out).unwrap_err());
        assert!(e.contains("lies on no drawn met2 shape"), "{e}");
        assert!(!out.exists());
        // A label on a layer without a pin purpose: refused.
        let mut poly = lib((510, 470), Rect::new(0, 400, 1020, 540));
        poly.cells[0].labels[0].layer = Layer::Poly;
        let e = format!("{:#}", write(&poly, &out).unwrap_err());
        assert!(e.contains("no pin purpose"), "{e}");
        assert!(!out.exists());
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn the_same_drawing_leaves_the_file_and_its_time_a_changed_one_replaces_it() {
        let dir = std::env::temp_dir().join(format!("rotary-gds-same-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let f = dir.join("t.gds");
        let a = lib((510, 470), Rect::new(0, 400, 1020, 540));
        write(&a, &f).unwrap();
        let old = std::time::SystemTime::UNIX_EPOCH + std::time::Duration::from_secs(1_000_000);
        std::fs::File::options().write(true).open(&f).unwrap().set_modified(old).unwrap();
        write(&a, &f).unwrap();
        assert_eq!(std::fs::metadata(&f).unwrap().modified().unwrap(), old, "an equal drawing rewrote the file");
        let mut b = a.clone();
        b.cells[0].add(Layer::Met2, Rect::new(0, 600, 1020, 740), None);
        write(&b, &f).unwrap();
        assert_ne!(std::fs::metadata(&f).unwrap().modified().unwrap(), old);
        assert_eq!(std::fs::read(&f).unwrap(), bytes(&b).unwrap());
        std::fs::remove_dir_all(&dir).ok();
    }
}

#[cfg(test)]
mod read_tests {
    use super::*;

    #[test]
    fn a_file_that_is_not_gds_is_named_in_words() {
        let dir = std::env::temp_dir().join(format!("rotary-gds-read-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let text = dir.join("text.gds");
        std::fs::write(&text, "not a gds at all\n").unwrap();
        let e = format!("{:#}", read(&text).unwrap_err());
        assert!(e.contains("text.gds: not a GDS file") && !e.contains("RecordLen"), "{e}");
        let short = dir.join("short.gds");
        std::fs::write(&short, [0u8, 6]).unwrap();
        assert!(format!("{:#}", read(&short).unwrap_err()).contains("short.gds: not a GDS file"));
        // a real GDS cut in the middle: its header is right, its records are not
        let lib = Library { name: "l".into(), cells: vec![Cell { name: "c".into(), ..Default::default() }] };
        let mut b = bytes(&lib).unwrap();
        b.truncate(b.len() / 2);
        let cut = dir.join("cut.gds");
        std::fs::write(&cut, &b).unwrap();
        let e = format!("{:#}", read(&cut).unwrap_err());
        assert!(e.contains("cut.gds: not a GDS file that can be read"), "{e}");
        let gone = dir.join("gone.gds");
        assert!(format!("{:#}", read(&gone).unwrap_err()).contains("gone.gds: GDS file not found"));
        // a whole one reads
        let whole = dir.join("whole.gds");
        write(&lib, &whole).unwrap();
        assert_eq!(read(&whole).unwrap().structs.len(), 1);
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
