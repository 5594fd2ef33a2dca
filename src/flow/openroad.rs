//! Wrapper of OpenROAD (see flow/mod.rs) and the LEF checks around it:
//! (a) the committed LEF equals the regenerated one byte for byte,
//! (b) every PIN rectangle lies inside one GDS shape of its layer that carries
//!     the pin's label (LEF origin = GDS cell origin, both in um),
//! (c) OpenROAD reads the kit's tech LEF and then ours with no error and no
//!     warning (its exit code is not the verdict: the log is).

use super::magic::{absolute, run_logged};
use crate::kit::Kit;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

// ---------------------------------------------------------------- (a) bytes

/// Where two LEF texts first differ (None when byte-identical).
pub fn lef_difference(committed: &[u8], regenerated: &[u8]) -> Option<String> {
    if committed == regenerated {
        return None;
    }
    let a = String::from_utf8_lossy(committed);
    let b = String::from_utf8_lossy(regenerated);
    let (la, lb): (Vec<&str>, Vec<&str>) = (a.split('\n').collect(), b.split('\n').collect());
    for i in 0..la.len().max(lb.len()) {
        let (x, y) = (la.get(i).copied(), lb.get(i).copied());
        if x != y {
            return Some(format!(
                "line {}: committed {:?}, regenerated {:?}",
                i + 1,
                x.unwrap_or("<end of file>"),
                y.unwrap_or("<end of file>")
            ));
        }
    }
    Some(format!("same lines, different bytes ({} vs {} bytes)", committed.len(), regenerated.len()))
}

/// (a) on files: an error that names both files and the first difference.
pub fn compare_lef_files(committed: &Path, regenerated: &Path) -> Result<()> {
    let a = std::fs::read(committed).with_context(|| format!("{}: cannot read the committed LEF", committed.display()))?;
    let b =
        std::fs::read(regenerated).with_context(|| format!("{}: cannot read the regenerated LEF", regenerated.display()))?;
    if let Some(d) = lef_difference(&a, &b) {
        bail!("{} differs from the regenerated {}: {d}", committed.display(), regenerated.display());
    }
    Ok(())
}

// ---------------------------------------------------------------- LEF reading

/// A rectangle in integer database units (GDS units, nm for our files).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct LefRect {
    pub layer: String,
    /// In um, as written.
    pub um: [f64; 4],
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct LefMacro {
    pub name: String,
    pub origin_um: (f64, f64),
    /// pin name -> its port rectangles
    pub pins: BTreeMap<String, Vec<LefRect>>,
}

/// Reads the MACRO / PIN / PORT / LAYER / RECT structure of a LEF text.
/// A POLYGON in a pin port is refused (this check handles rectangles only).
pub fn parse_lef(text: &str) -> Result<Vec<LefMacro>> {
    let mut macros = Vec::new();
    let mut cur: Option<LefMacro> = None;
    let mut pin: Option<String> = None;
    let mut in_port = false;
    let mut layer: Option<String> = None;
    // Statements end with ';' except MACRO/PIN/PORT/END lines: split on lines, then on ';'.
    for (no, raw) in text.lines().enumerate() {
        let line = raw.split('#').next().unwrap_or("");
        for stmt in line.split(';') {
            let w: Vec<&str> = stmt.split_whitespace().collect();
            if w.is_empty() {
                continue;
            }
            let at = || format!("LEF line {}", no + 1);
            match (w[0], cur.is_some(), pin.is_some()) {
                ("MACRO", false, _) => {
                    let name = w.get(1).with_context(|| format!("{}: MACRO without a name", at()))?;
                    cur = Some(LefMacro { name: name.to_string(), ..Default::default() });
                }
                ("ORIGIN", true, false) => {
                    let x: f64 = w.get(1).and_then(|s| s.parse().ok()).with_context(|| format!("{}: bad ORIGIN", at()))?;
                    let y: f64 = w.get(2).and_then(|s| s.parse().ok()).with_context(|| format!("{}: bad ORIGIN", at()))?;
                    cur.as_mut().unwrap().origin_um = (x, y);
                }
                ("FOREIGN", true, false) => {
                    // FOREIGN name [x y [orient]]: the GDS cell placed away from
                    // the macro origin is not handled (ours is at 0 0).
                    let nums: Vec<f64> = w[2..].iter().filter_map(|s| s.parse().ok()).collect();
                    if nums.iter().any(|v| *v != 0.0) || w.len() > 4 {
                        bail!("{}: FOREIGN with an offset or orientation is not handled: {}", at(), stmt.trim());
                    }
                }
                ("PIN", true, false) => {
                    let name = w.get(1).with_context(|| format!("{}: PIN without a name", at()))?;
                    pin = Some(name.to_string());
                    cur.as_mut().unwrap().pins.entry(name.to_string()).or_default();
                }
                ("PORT", true, true) => {
                    in_port = true;
                    layer = None;
                }
                ("LAYER", true, true) if in_port => layer = w.get(1).map(|s| s.to_string()),
                ("RECT", true, true) if in_port => {
                    let nums: Vec<f64> = w[1..].iter().filter(|s| *s != &"MASK").filter_map(|s| s.parse().ok()).collect();
                    // "RECT MASK n x0 y0 x1 y1": the mask number is the first number then.
                    let nums = if w.get(1) == Some(&"MASK") { nums[1..].to_vec() } else { nums };
                    if nums.len() != 4 {
                        bail!("{}: RECT needs 4 numbers", at());
                    }
                    let l = layer.clone().with_context(|| format!("{}: RECT before any LAYER", at()))?;
                    let p = pin.clone().unwrap();
                    cur.as_mut().unwrap().pins.get_mut(&p).unwrap().push(LefRect {
                        layer: l,
                        um: [nums[0], nums[1], nums[2], nums[3]],
                    });
                }
                ("POLYGON", true, true) if in_port => {
                    bail!("{}: POLYGON in pin {} (only RECT is checked)", at(), pin.clone().unwrap());
                }
                ("END", true, true) => {
                    if in_port && w.len() == 1 {
                        in_port = false;
                    } else if w.get(1).map(|s| s.to_string()) == pin {
                        pin = None;
                        in_port = false;
                    }
                }
                ("END", true, false) => {
                    if w.get(1).map(|s| *s) == Some(cur.as_ref().unwrap().name.as_str()) {
                        macros.push(cur.take().unwrap());
                    }
                }
                _ => {}
            }
        }
    }
    if let Some(m) = cur {
        bail!("MACRO {} has no END", m.name);
    }
    Ok(macros)
}

/// Where a LEF pin layer lives in the GDS: the (layer, datatype) pairs of
/// shapes that may hold a pin, and the (layer, texttype) pairs of its labels.
#[derive(Debug, Clone, PartialEq)]
pub struct PinLayers {
    pub shapes: Vec<(i16, i16)>,
    pub labels: Vec<(i16, i16)>,
}

/// The GDS side of a LEF pin layer (SKY130 numbers): routing layers hold pins
/// on drawing (20) or pin (16) shapes named by label (5) or pin (16) texts;
/// nwell on 64/20 or 64/16 named on 64/5; pwell on 64/44 or 122/16 named on
/// 64/59 or 122/16.
pub fn pin_layers(lef_layer: &str) -> Option<PinLayers> {
    let metal = |l: i16| PinLayers { shapes: vec![(l, 20), (l, 16)], labels: vec![(l, 5), (l, 16)] };
    match lef_layer {
        "li1" => Some(metal(67)),
        "met1" => Some(metal(68)),
        "met2" => Some(metal(69)),
        "met3" => Some(metal(70)),
        "met4" => Some(metal(71)),
        "met5" => Some(metal(72)),
        "nwell" => Some(PinLayers { shapes: vec![(64, 20), (64, 16)], labels: vec![(64, 5), (64, 16)] }),
        "pwell" => Some(PinLayers { shapes: vec![(64, 44), (122, 16)], labels: vec![(64, 59), (122, 16)] }),
        _ => None,
    }
}

// ---------------------------------------------------------------- geometry

/// Whether the closed rectangle `r` lies inside the closed simple polygon `poly`
/// (edges on edges count as inside). True iff the rectangle's centre is inside
/// and no polygon edge passes through the rectangle's open interior.
pub fn rect_in_polygon(r: Rect, poly: &[(i64, i64)]) -> bool {
    if r.x1 < r.x0 || r.y1 < r.y0 || poly.len() < 3 {
        return false;
    }
    // Work in doubled coordinates so the centre is on the integer grid.
    let c = (r.x0 + r.x1, r.y0 + r.y1);
    let p2: Vec<(i64, i64)> = poly.iter().map(|&(x, y)| (2 * x, 2 * y)).collect();
    if !point_in_polygon_closed(c, &p2) {
        return false;
    }
    let (ax, ay, bx, by) = (2 * r.x0, 2 * r.y0, 2 * r.x1, 2 * r.y1);
    for i in 0..p2.len() {
        let (p, q) = (p2[i], p2[(i + 1) % p2.len()]);
        if segment_enters_open_box(p, q, (ax, ay, bx, by)) {
            return false;
        }
    }
    true
}

/// Point in closed polygon (boundary counts as inside), integer coordinates.
pub fn point_in_polygon_closed(pt: (i64, i64), poly: &[(i64, i64)]) -> bool {
    let n = poly.len();
    let mut inside = false;
    for i in 0..n {
        let (a, b) = (poly[i], poly[(i + 1) % n]);
        // on the edge?
        let cross = (b.0 - a.0) as i128 * (pt.1 - a.1) as i128 - (b.1 - a.1) as i128 * (pt.0 - a.0) as i128;
        if cross == 0 && pt.0 >= a.0.min(b.0) && pt.0 <= a.0.max(b.0) && pt.1 >= a.1.min(b.1) && pt.1 <= a.1.max(b.1) {
            return true;
        }
        if (a.1 > pt.1) != (b.1 > pt.1) {
            // x of the edge at pt.1, compared exactly: pt.0 < a.0 + (pt.1-a.1)*(b.0-a.0)/(b.1-a.1)
            let lhs = (pt.0 - a.0) as i128 * (b.1 - a.1) as i128;
            let rhs = (pt.1 - a.1) as i128 * (b.0 - a.0) as i128;
            let less = if b.1 > a.1 { lhs < rhs } else { lhs > rhs };
            if less {
                inside = !inside;
            }
        }
    }
    inside
}

/// Whether segment p-q has a point strictly inside the box (x0, y0, x1, y1).
fn segment_enters_open_box(p: (i64, i64), q: (i64, i64), b: (i64, i64, i64, i64)) -> bool {
    let (x0, y0, x1, y1) = (b.0 as f64, b.1 as f64, b.2 as f64, b.3 as f64);
    if x1 <= x0 || y1 <= y0 {
        return false;
    }
    // Liang-Barsky clip against the closed box, then test the clipped part's midpoint.
    let (px, py, dx, dy) = (p.0 as f64, p.1 as f64, (q.0 - p.0) as f64, (q.1 - p.1) as f64);
    let (mut t0, mut t1) = (0.0f64, 1.0f64);
    for (pk, qk) in [(-dx, px - x0), (dx, x1 - px), (-dy, py - y0), (dy, y1 - py)] {
        if pk == 0.0 {
            if qk < 0.0 {
                return false;
            }
        } else {
            let t = qk / pk;
            if pk < 0.0 {
                t0 = t0.max(t);
            } else {
                t1 = t1.min(t);
            }
        }
    }
    if t0 >= t1 {
        return false;
    }
    let tm = (t0 + t1) / 2.0;
    let (mx, my) = (px + tm * dx, py + tm * dy);
    mx > x0 && mx < x1 && my > y0 && my < y1
}

// ---------------------------------------------------------------- GDS side

/// The flattened shapes and texts of one GDS cell, in database units.
#[derive(Debug, Default, Clone)]
pub struct FlatCell {
    /// (layer, datatype, closed polygon without the repeated last point)
    pub shapes: Vec<(i16, i16, Vec<(i64, i64)>)>,
    /// (layer, texttype, string, position)
    pub texts: Vec<(i16, i16, String, (i64, i64))>,
}

#[derive(Clone, Copy)]
struct Xform {
    // x' = a*x + b*y + tx ; y' = c*x + d*y + ty (90-degree rotations and mirror only)
    a: i64,
    b: i64,
    c: i64,
    d: i64,
    tx: i64,
    ty: i64,
}
impl Xform {
    const ID: Xform = Xform { a: 1, b: 0, c: 0, d: 1, tx: 0, ty: 0 };
    fn apply(&self, p: (i64, i64)) -> (i64, i64) {
        (self.a * p.0 + self.b * p.1 + self.tx, self.c * p.0 + self.d * p.1 + self.ty)
    }
    /// self after inner: first inner, then self.
    fn then(&self, inner: &Xform) -> Xform {
        Xform {
            a: self.a * inner.a + self.b * inner.c,
            b: self.a * inner.b + self.b * inner.d,
            c: self.c * inner.a + self.d * inner.c,
            d: self.c * inner.b + self.d * inner.d,
            tx: self.a * inner.tx + self.b * inner.ty + self.tx,
            ty: self.c * inner.tx + self.d * inner.ty + self.ty,
        }
    }
    fn from_ref(xy: (i64, i64), strans: &Option<gds21::GdsStrans>) -> Result<Xform> {
        let (mut a, mut b, mut c, mut d) = (1, 0, 0, 1);
        if let Some(s) = strans {
            if s.mag.map_or(false, |m| (m - 1.0).abs() > 1e-12) {
                bail!("magnified references are not handled");
            }
            if s.reflected {
                d = -1; // mirror about x first
            }
            let ang = s.angle.unwrap_or(0.0).rem_euclid(360.0);
            let k = (ang / 90.0).round() as i64;
            if (ang - 90.0 * k as f64).abs() > 1e-9 {
                bail!("reference angle {ang} is not a multiple of 90");
            }
            for _ in 0..(k % 4) {
                // rotate by +90: (x, y) -> (-y, x)
                let (na, nb, nc, nd) = (-c, -d, a, b);
                a = na;
                b = nb;
                c = nc;
                d = nd;
            }
        }
        Ok(Xform { a, b, c, d, tx: xy.0, ty: xy.1 })
    }
}

/// Flattens cell `top` of a GDS library (all references resolved).
pub fn flatten_gds_cell(lib: &gds21::GdsLibrary, top: &str) -> Result<FlatCell> {
    let by_name: BTreeMap<&str, &gds21::GdsStruct> = lib.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    let mut out = FlatCell::default();
    fn walk(
        by: &BTreeMap<&str, &gds21::GdsStruct>,
        name: &str,
        x: Xform,
        depth: usize,
        out: &mut FlatCell,
    ) -> Result<()> {
        if depth > 64 {
            bail!("GDS hierarchy deeper than 64 at {name}");
        }
        let s = by.get(name).with_context(|| format!("reference to missing cell {name}"))?;
        use gds21::GdsElement::*;
        for e in &s.elems {
            match e {
                GdsBoundary(b) => {
                    let mut pts: Vec<(i64, i64)> = b.xy.iter().map(|p| x.apply((p.x as i64, p.y as i64))).collect();
                    if pts.len() > 1 && pts.first() == pts.last() {
                        pts.pop();
                    }
                    out.shapes.push((b.layer, b.datatype, pts));
                }
                GdsBox(b) => {
                    let mut pts: Vec<(i64, i64)> = b.xy.iter().map(|p| x.apply((p.x as i64, p.y as i64))).collect();
                    pts.pop();
                    out.shapes.push((b.layer, b.boxtype, pts));
                }
                GdsPath(p) => {
                    // Manhattan segments become rectangles (flush or square-ended).
                    let w = p.width.unwrap_or(0).abs() as i64;
                    let ext = if p.path_type == Some(2) { w / 2 } else { 0 };
                    for seg in p.xy.windows(2) {
                        let (a, b) = ((seg[0].x as i64, seg[0].y as i64), (seg[1].x as i64, seg[1].y as i64));
                        let r = if a.1 == b.1 {
                            (a.0.min(b.0) - ext, a.1 - w / 2, a.0.max(b.0) + ext, a.1 + w / 2)
                        } else if a.0 == b.0 {
                            (a.0 - w / 2, a.1.min(b.1) - ext, a.0 + w / 2, a.1.max(b.1) + ext)
                        } else {
                            bail!("cell {name}: a non-Manhattan path is not handled");
                        };
                        let pts = [(r.0, r.1), (r.2, r.1), (r.2, r.3), (r.0, r.3)].iter().map(|&q| x.apply(q)).collect();
                        out.shapes.push((p.layer, p.datatype, pts));
                    }
                }
                GdsTextElem(t) => {
                    out.texts.push((t.layer, t.texttype, t.string.clone(), x.apply((t.xy.x as i64, t.xy.y as i64))));
                }
                GdsStructRef(r) => {
                    let inner = Xform::from_ref((r.xy.x as i64, r.xy.y as i64), &r.strans)?;
                    walk(by, &r.name, x.then(&inner), depth + 1, out)?;
                }
                GdsArrayRef(r) => {
                    let o = (r.xy[0].x as i64, r.xy[0].y as i64);
                    let (cx, cy) = (r.cols.max(1) as i64, r.rows.max(1) as i64);
                    let col = ((r.xy[1].x as i64 - o.0) / cx, (r.xy[1].y as i64 - o.1) / cx);
                    let row = ((r.xy[2].x as i64 - o.0) / cy, (r.xy[2].y as i64 - o.1) / cy);
                    for i in 0..cx {
                        for j in 0..cy {
                            let p = (o.0 + i * col.0 + j * row.0, o.1 + i * col.1 + j * row.1);
                            let inner = Xform::from_ref(p, &r.strans)?;
                            walk(by, &r.name, x.then(&inner), depth + 1, out)?;
                        }
                    }
                }
                _ => {}
            }
        }
        Ok(())
    }
    walk(&by_name, top, Xform::ID, 0, &mut out)?;
    Ok(out)
}

/// One LEF pin rectangle and what was found for it.
#[derive(Debug, Clone, PartialEq)]
pub struct PinFinding {
    pub macro_name: String,
    pub pin: String,
    pub rect: LefRect,
    /// None when a labelled shape holds the rectangle; else what is wrong.
    pub problem: Option<String>,
}

/// The result of check (b) over a LEF.
#[derive(Debug, Clone, Default)]
pub struct PinReport {
    pub findings: Vec<PinFinding>,
}
impl PinReport {
    /// The gate: at least one rectangle checked and none off its shape.
    pub fn all_on_shape(&self) -> bool {
        !self.findings.is_empty() && self.findings.iter().all(|f| f.problem.is_none())
    }
    pub fn problems(&self) -> Vec<String> {
        self.findings
            .iter()
            .filter_map(|f| f.problem.as_ref().map(|p| format!("{} {} {} {:?}: {p}", f.macro_name, f.pin, f.rect.layer, f.rect.um)))
            .collect()
    }
}

/// um -> database units of the GDS (exact for on-grid values).
fn to_db(um: f64, db_unit_m: f64) -> i64 {
    (um * 1e-6 / db_unit_m).round() as i64
}

/// Check (b) for one macro against its flattened GDS cell.
pub fn check_macro_pins(m: &LefMacro, cell: &FlatCell, db_unit_m: f64) -> Vec<PinFinding> {
    let mut out = Vec::new();
    for (pin, rects) in &m.pins {
        if rects.is_empty() {
            out.push(PinFinding {
                macro_name: m.name.clone(),
                pin: pin.clone(),
                rect: LefRect { layer: "-".into(), um: [0.0; 4] },
                problem: Some("pin has no RECT".into()),
            });
            continue;
        }
        for r in rects {
            let problem = (|| -> Option<String> {
                let Some(pl) = pin_layers(&r.layer) else {
                    return Some(format!("layer {} has no GDS layer here", r.layer));
                };
                let (ox, oy) = m.origin_um;
                let rr = Rect {
                    x0: to_db(r.um[0] + ox, db_unit_m),
                    y0: to_db(r.um[1] + oy, db_unit_m),
                    x1: to_db(r.um[2] + ox, db_unit_m),
                    y1: to_db(r.um[3] + oy, db_unit_m),
                };
                let labels: Vec<(i64, i64)> = cell
                    .texts
                    .iter()
                    .filter(|t| pl.labels.contains(&(t.0, t.1)) && t.2 == *pin)
                    .map(|t| t.3)
                    .collect();
                if labels.is_empty() {
                    return Some(format!("no label '{pin}' on GDS {:?}", pl.labels));
                }
                let holders: Vec<&Vec<(i64, i64)>> = cell
                    .shapes
                    .iter()
                    .filter(|s| pl.shapes.contains(&(s.0, s.1)) && rect_in_polygon(rr, &s.2))
                    .map(|s| &s.2)
                    .collect();
                if holders.is_empty() {
                    return Some(format!("no shape on GDS {:?} holds it", pl.shapes));
                }
                if !holders.iter().any(|p| labels.iter().any(|&l| point_in_polygon_closed(l, p))) {
                    return Some(format!("the shape that holds it carries no label '{pin}'"));
                }
                None
            })();
            out.push(PinFinding { macro_name: m.name.clone(), pin: pin.clone(), rect: r.clone(), problem });
        }
    }
    out
}

/// Check (b): every MACRO of `lef` against the cell of the same name in one
/// of the GDS files in `gds_files` (the first that holds it).
pub fn check_lef_pins(lef: &Path, gds_files: &[PathBuf]) -> Result<PinReport> {
    let text = std::fs::read_to_string(lef).with_context(|| format!("{}: cannot read the LEF", lef.display()))?;
    let macros = parse_lef(&text).with_context(|| format!("{}", lef.display()))?;
    if macros.is_empty() {
        bail!("{}: no MACRO in this LEF", lef.display());
    }
    let mut libs = Vec::new();
    for g in gds_files {
        let lib = crate::views::gds::read(g)?;
        libs.push((g.clone(), lib));
    }
    let mut report = PinReport::default();
    for m in &macros {
        let Some((g, lib)) = libs.iter().find(|(_, l)| l.structs.iter().any(|s| s.name == m.name)) else {
            report.findings.push(PinFinding {
                macro_name: m.name.clone(),
                pin: "-".into(),
                rect: LefRect { layer: "-".into(), um: [0.0; 4] },
                problem: Some("no GDS cell of this name in the given files".into()),
            });
            continue;
        };
        let flat = flatten_gds_cell(lib, &m.name).with_context(|| format!("{}: cell {}", g.display(), m.name))?;
        report.findings.extend(check_macro_pins(m, &flat, lib.units.db_unit()));
    }
    Ok(report)
}

// ---------------------------------------------------------------- (c) OpenROAD

/// What OpenROAD said when reading the LEFs.
#[derive(Debug, Clone, Default)]
pub struct LefReadReport {
    pub errors: Vec<String>,
    pub warnings: Vec<String>,
    /// "created N library cells" for our LEF.
    pub cells_created: Option<usize>,
    pub finished: bool,
    pub log: PathBuf,
}
impl LefReadReport {
    /// The gate: read to the end, cells created, no error and no warning.
    pub fn clean(&self) -> bool {
        self.finished && self.errors.is_empty() && self.warnings.is_empty() && self.cells_created.unwrap_or(0) > 0
    }
}

/// Parses an OpenROAD log of reading the tech LEF and `our_lef`.
pub fn parse_openroad_log(log: &str, our_lef: &Path) -> LefReadReport {
    let mut r = LefReadReport::default();
    let ours = our_lef.display().to_string();
    for l in log.lines() {
        if l.contains("[ERROR") || l.starts_with("Error") || l.contains("ERROR (LEFPARS") {
            r.errors.push(l.to_string());
        } else if l.contains("[WARNING") || l.starts_with("Warning") {
            r.warnings.push(l.to_string());
        }
        if l.contains("LEF file:") && l.contains(&ours) {
            if let Some(rest) = l.split("created ").nth(1) {
                if let Some(n) = rest.split_whitespace().next().and_then(|n| n.parse().ok()) {
                    if rest.contains("library cells") {
                        r.cells_created = Some(n);
                    }
                }
            }
        }
        if l.trim() == "ROTARY_DONE" {
            r.finished = true;
        }
    }
    r
}

/// Check (c): OpenROAD reads the kit's tech LEF, then `lef`.
pub fn read_lef(kit: &Kit, lef: &Path, run: &Path) -> Result<LefReadReport> {
    let lef = absolute(lef)?;
    if !lef.is_file() {
        bail!("{}: LEF file not found", lef.display());
    }
    let tlef = kit.sc_hd_tech_lef();
    let tcl = run.join("read_lef.tcl");
    std::fs::write(
        &tcl,
        format!(
            "# rotary-slice: OpenROAD reads the kit's tech LEF, then ours.\nread_lef {{{}}}\nread_lef {{{}}}\nputs \"ROTARY_DONE\"\n",
            super::magic::tcl_braced(&tlef.display().to_string())?,
            super::magic::tcl_braced(&lef.display().to_string())?
        ),
    )?;
    let log_path = run.join("openroad_read_lef.log");
    let args: Vec<String> = ["-no_init", "-no_splash", "-exit"].iter().map(|s| s.to_string()).chain([tcl.display().to_string()]).collect();
    let log = run_logged("openroad", &args, run, kit, &log_path)?;
    let mut r = parse_openroad_log(&log, &lef);
    r.log = log_path;
    Ok(r)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sq(x0: i64, y0: i64, x1: i64, y1: i64) -> Vec<(i64, i64)> {
        vec![(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
    }

    #[test]
    fn rect_edge_on_shape_edge_passes_5nm_out_fails() {
        let shape = sq(0, 0, 1000, 500);
        assert!(rect_in_polygon(Rect { x0: 0, y0: 0, x1: 1000, y1: 500 }, &shape), "identical");
        assert!(rect_in_polygon(Rect { x0: 100, y0: 0, x1: 400, y1: 500 }, &shape), "edges on edges");
        assert!(!rect_in_polygon(Rect { x0: -5, y0: 0, x1: 400, y1: 500 }, &shape), "5 nm out left");
        assert!(!rect_in_polygon(Rect { x0: 100, y0: 0, x1: 400, y1: 505 }, &shape), "5 nm out top");
        assert!(!rect_in_polygon(Rect { x0: 2000, y0: 0, x1: 2400, y1: 500 }, &shape), "far away");
    }

    #[test]
    fn rect_in_an_l_shape() {
        // L: 0..1000 x 0..200 plus 0..200 x 0..1000
        let l = vec![(0, 0), (1000, 0), (1000, 200), (200, 200), (200, 1000), (0, 1000)];
        assert!(rect_in_polygon(Rect { x0: 0, y0: 0, x1: 1000, y1: 200 }, &l));
        assert!(rect_in_polygon(Rect { x0: 0, y0: 0, x1: 200, y1: 1000 }, &l));
        assert!(!rect_in_polygon(Rect { x0: 0, y0: 0, x1: 205, y1: 1000 }, &l), "crosses the notch by 5");
        assert!(!rect_in_polygon(Rect { x0: 0, y0: 0, x1: 400, y1: 400 }, &l), "covers the notch corner");
    }

    const LEF: &str = "VERSION 5.8 ;\nMACRO c\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE 2 BY 2 ;\n  PIN A\n    DIRECTION INPUT ;\n    PORT\n      LAYER met1 ;\n        RECT 0.100 0.100 0.500 0.300 ;\n    END\n  END A\n  OBS\n    LAYER li1 ;\n      RECT 0 0 1 1 ;\n  END\nEND c\nEND LIBRARY\n";

    #[test]
    fn lef_pins_are_read() {
        let m = parse_lef(LEF).unwrap();
        assert_eq!(m.len(), 1);
        assert_eq!(m[0].pins["A"], vec![LefRect { layer: "met1".into(), um: [0.1, 0.1, 0.5, 0.3] }]);
        assert!(parse_lef("MACRO c\n PIN A\n PORT\n LAYER met1 ;\n POLYGON 0 0 1 0 1 1 ;\n END\n END A\nEND c\n").is_err());
        assert!(parse_lef(&LEF.replace("ORIGIN 0 0 ;", "FOREIGN c 0 0 ;\n  ORIGIN 0 0 ;")).is_ok());
        assert!(parse_lef(&LEF.replace("ORIGIN 0 0 ;", "FOREIGN c 0.5 0 ;\n  ORIGIN 0 0 ;")).is_err());
    }

    fn cell(shape: Vec<(i64, i64)>, label_at: (i64, i64), label: &str) -> FlatCell {
        FlatCell { shapes: vec![(68, 16, shape)], texts: vec![(68, 5, label.to_string(), label_at)] }
    }

    #[test]
    fn pin_on_labelled_shape_passes_and_each_miss_fails() {
        let m = &parse_lef(LEF).unwrap()[0];
        let db = 1e-9;
        let ok = cell(sq(100, 100, 500, 300), (300, 200), "A");
        assert!(check_macro_pins(m, &ok, db).iter().all(|f| f.problem.is_none()));
        // shape 5 nm short on the right: the LEF rect sticks out
        let short = cell(sq(100, 100, 495, 300), (300, 200), "A");
        assert!(check_macro_pins(m, &short, db)[0].problem.is_some());
        // right shape, wrong label text
        let wrong = cell(sq(100, 100, 500, 300), (300, 200), "X");
        assert!(check_macro_pins(m, &wrong, db)[0].problem.is_some());
        // label 5 nm outside the holding shape
        let away = cell(sq(100, 100, 500, 300), (505, 200), "A");
        assert!(check_macro_pins(m, &away, db)[0].problem.is_some());
        // label exactly on the shape's edge counts
        let edge = cell(sq(100, 100, 500, 300), (500, 200), "A");
        assert!(check_macro_pins(m, &edge, db)[0].problem.is_none());
        // shape on another layer (met2) does not hold a met1 pin
        let other = FlatCell { shapes: vec![(69, 20, sq(100, 100, 500, 300))], texts: ok.texts.clone() };
        assert!(check_macro_pins(m, &other, db)[0].problem.is_some());
        // an n-well pin on the n-well (64/20) named on 64/5
        let nw = parse_lef(&LEF.replace("LAYER met1", "LAYER nwell")).unwrap();
        let well = FlatCell { shapes: vec![(64, 20, sq(100, 100, 500, 300))], texts: vec![(64, 5, "A".into(), (300, 200))] };
        assert!(check_macro_pins(&nw[0], &well, db)[0].problem.is_none());
        // a layer this check does not know is a miss, not a pass
        let odd = parse_lef(&LEF.replace("LAYER met1", "LAYER via7")).unwrap();
        assert!(check_macro_pins(&odd[0], &ok, db)[0].problem.is_some());
    }

    #[test]
    fn lef_bytes_equal_or_first_difference() {
        assert_eq!(lef_difference(b"a\nb\n", b"a\nb\n"), None);
        let d = lef_difference(b"a\nb\n", b"a\nc\n").unwrap();
        assert!(d.starts_with("line 2"), "{d}");
        assert!(lef_difference(b"a\nb\n", b"a\nb").is_some(), "a missing final newline is a difference");
        assert!(lef_difference(b"a\n", b"a\r\n").is_some());
    }

    #[test]
    fn openroad_log_gate() {
        let lef = Path::new("/x/our.lef");
        let good = "[INFO ODB-0227] LEF file: /k/t.tlef, created 14 layers, 25 vias\n[INFO ODB-0227] LEF file: /x/our.lef, created 3 library cells\nROTARY_DONE\n";
        assert!(parse_openroad_log(good, lef).clean());
        let warn = good.replace("ROTARY_DONE", "[WARNING ODB-0220] something\nROTARY_DONE");
        assert!(!parse_openroad_log(&warn, lef).clean());
        let err = good.replace("ROTARY_DONE", "[ERROR ODB-0001] bad\nROTARY_DONE");
        assert!(!parse_openroad_log(&err, lef).clean());
        assert!(!parse_openroad_log(&good.replace("ROTARY_DONE\n", ""), lef).clean(), "cut short");
        assert!(!parse_openroad_log(&good.replace("created 3 library cells", "created 0 library cells"), lef).clean());
    }
}
