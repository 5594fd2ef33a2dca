//! Magic .mag writer (our own). Magic's layers are device-level: a licon on
//! n+ diffusion is `ndiffc`, poly over n+ diffusion is `nfet`, and implants
//! and npc are not drawn (Magic generates them). The writer derives those
//! types from the kit layers by overlap, which is exact for the rectangles the
//! generator draws. Units: magscale 1 2, one internal unit = 5 nm.

use crate::geom::{Cell, Library, Rect};
use crate::tech::Layer;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

/// Magic types in the order they are painted.
const ORDER: &[&str] = &[
    "nwell", "pwell", "ndiff", "pdiff", "psubdiff", "nsubdiff", "poly", "nfet", "pfet", "ndiffc", "pdiffc",
    "psubdiffcont", "nsubdiffcont", "polycont", "locali", "viali", "metal1", "via1", "metal2", "via2", "metal3",
];

fn u(nm: i64) -> Result<i64> {
    if nm % 5 != 0 {
        bail!("{nm} nm is off the 5 nm grid");
    }
    Ok(nm / 5)
}

fn rect_line(r: &Rect) -> Result<String> {
    Ok(format!("rect {} {} {} {}", u(r.x0)?, u(r.y0)?, u(r.x1)?, u(r.y1)?))
}

fn intersect(a: &Rect, b: &Rect) -> Option<Rect> {
    let r = Rect { x0: a.x0.max(b.x0), y0: a.y0.max(b.y0), x1: a.x1.min(b.x1), y1: a.y1.min(b.y1) };
    (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
}

/// The Magic paint of one cell: type -> rectangles.
pub fn paint(c: &Cell) -> Result<BTreeMap<&'static str, Vec<Rect>>> {
    let on = |l: Layer| c.shapes_on(l).map(|s| s.rect).collect::<Vec<_>>();
    let (nsdm, psdm, poly, diff, tap) = (on(Layer::Nsdm), on(Layer::Psdm), on(Layer::Poly), on(Layer::Diff), on(Layer::Tap));
    let within = |r: &Rect, set: &[Rect]| set.iter().any(|s| s.overlaps(r));
    let mut m: BTreeMap<&'static str, Vec<Rect>> = BTreeMap::new();
    for s in &c.shapes {
        let r = s.rect;
        let t: Option<&'static str> = match s.layer {
            Layer::Nwell => Some("nwell"),
            Layer::Diff if within(&r, &nsdm) => Some("ndiff"),
            Layer::Diff if within(&r, &psdm) => Some("pdiff"),
            Layer::Diff => bail!("cell {}: diffusion {:?} has no implant", c.name, r),
            Layer::Tap if within(&r, &psdm) => Some("psubdiff"),
            Layer::Tap if within(&r, &nsdm) => Some("nsubdiff"),
            Layer::Tap => bail!("cell {}: tap {:?} has no implant", c.name, r),
            Layer::Poly => Some("poly"),
            Layer::Licon if within(&r, &poly) => Some("polycont"),
            Layer::Licon if within(&r, &diff) && within(&r, &nsdm) => Some("ndiffc"),
            Layer::Licon if within(&r, &diff) && within(&r, &psdm) => Some("pdiffc"),
            Layer::Licon if within(&r, &tap) && within(&r, &psdm) => Some("psubdiffcont"),
            Layer::Licon if within(&r, &tap) && within(&r, &nsdm) => Some("nsubdiffcont"),
            Layer::Licon => bail!("cell {}: licon {:?} lands on nothing", c.name, r),
            Layer::Li1 => Some("locali"),
            Layer::Mcon => Some("viali"),
            Layer::Met1 => Some("metal1"),
            // Magic's via tiles carry the landing border: 55 nm for via, 40 for via2.
            Layer::Via1 => {
                m.entry("via1").or_default().push(r.grow(55));
                None
            }
            Layer::Met2 => Some("metal2"),
            Layer::Via2 => {
                m.entry("via2").or_default().push(r.grow(40));
                None
            }
            Layer::Met3 => Some("metal3"),
            Layer::Nsdm | Layer::Psdm | Layer::Npc | Layer::Boundary | Layer::Pwell => None,
        };
        if let Some(t) = t {
            m.entry(t).or_default().push(r);
        }
    }
    // Gates: poly over diffusion.
    for d in &diff {
        for p in &poly {
            if let Some(g) = intersect(d, p) {
                let t = if within(d, &nsdm) { "nfet" } else { "pfet" };
                m.entry(t).or_default().push(g);
            }
        }
    }
    Ok(m)
}

fn magic_label_type(l: Layer) -> Result<&'static str> {
    Ok(match l {
        Layer::Nwell => "nwell",
        Layer::Pwell => "pwell",
        Layer::Li1 => "locali",
        Layer::Met1 => "metal1",
        Layer::Met2 => "metal2",
        Layer::Met3 => "metal3",
        o => bail!("no Magic label type for {}", o.name()),
    })
}

/// The .mag text of one cell (children are referenced by name).
pub fn text(c: &Cell, lib: &Library) -> Result<String> {
    let mut s = String::new();
    writeln!(s, "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0")?;
    let mut p = paint(c)?;
    // The substrate label needs pwell paint under it (Magic reads no implant rules from .mag).
    for l in c.labels.iter().filter(|l| l.layer == Layer::Pwell) {
        p.entry("pwell").or_default().push(Rect::centered(l.x, l.y, 170, 170));
    }
    for t in ORDER {
        if let Some(rs) = p.get(t) {
            writeln!(s, "<< {t} >>")?;
            for r in rs {
                writeln!(s, "{}", rect_line(r)?)?;
            }
        }
    }
    let pin_index = |name: &str| c.pins.iter().position(|p| p.name == name).map(|i| i + 1);
    for inst in &c.insts {
        let child = lib.get(&inst.cell).with_context(|| format!("{}: child {} missing", c.name, inst.cell))?;
        let b = child.boundary();
        writeln!(s, "use {} {}\ntimestamp 0", inst.cell, inst.name)?;
        writeln!(s, "transform 1 0 {} 0 1 {}", u(inst.x)?, u(inst.y)?)?;
        writeln!(s, "box {} {} {} {}", u(b.x0)?, u(b.y0)?, u(b.x1)?, u(b.y1)?)?;
    }
    if !c.labels.is_empty() {
        writeln!(s, "<< labels >>")?;
        for l in &c.labels {
            let t = magic_label_type(l.layer)?;
            let r = Rect::centered(l.x, l.y, 0, 0);
            writeln!(s, "rlabel {t} s {} {} {} {} 0 {}", u(r.x0)?, u(r.y0)?, u(r.x1)?, u(r.y1)?, l.text)?;
            if let Some(i) = pin_index(&l.text) {
                writeln!(s, "port {i} nsew")?;
            }
        }
    }
    if let Some(b) = c.boundary {
        writeln!(s, "<< properties >>\nstring FIXED_BBOX {} {} {} {}", u(b.x0)?, u(b.y0)?, u(b.x1)?, u(b.y1)?)?;
    }
    writeln!(s, "<< end >>")?;
    Ok(s)
}

/// Writes one .mag per cell of `lib` into `dir` (through temporary names).
pub fn write_all(lib: &Library, dir: &Path) -> Result<()> {
    std::fs::create_dir_all(dir).with_context(|| format!("{}: cannot create", dir.display()))?;
    for c in &lib.cells {
        crate::paths::write_atomic(&dir.join(format!("{}.mag", c.name)), text(c, lib)?)?;
    }
    Ok(())
}
