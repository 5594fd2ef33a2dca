//! GDS writer on gds21. Units: 1 nm database unit, 1 um user unit. Output is
//! byte-identical from run to run: every date is fixed after the structs are
//! added (gds21 stamps the current time otherwise), and cells, shapes and
//! labels are written in the order the generator made them.

use crate::geom::{Cell, Library, Rect};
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
        if let Some(pr) = l.pin_rect {
            let pin = l.layer.gds_pin().context("pin layer")?;
            s.elems.push(boundary(pin, &pr));
        }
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
