//! Planted faults for the sign-off tests: copies of a cell and of its `_taps`
//! structure with one known defect each, written to
//! build/damage/<kind>/<name>.gds. Each kind names the gate that must catch it.
//!
//! - met1_spacing: two met1 shapes of different nets brought 5 nm under m1.2
//!   (Magic and KLayout DRC);
//! - poly_spacing: two poly shapes brought 5 nm under poly.2 (both DRCs);
//! - contact_removed: the only licon of a pfet gate pad removed (LVS);
//! - inputs_swapped: the labels A and A_N exchanged (LVS, and simulation
//!   against the Verilog model);
//! - gate_link_cut: the li1 link from one output to the gate of the opposite
//!   pfet cut short (LVS, and simulation).

use super::template as tp;
use super::BuiltLibrary;
use crate::geom::{Cell, Rect};
use crate::place::{Strip, TermKind, Wire};
use crate::tech::{rule, Layer};
use anyhow::{bail, Context, Result};

pub const KINDS: &[&str] = &["met1_spacing", "poly_spacing", "contact_removed", "inputs_swapped", "gate_link_cut"];

/// Brings the closest pair of `layer` shapes of different nets (facing each
/// other across a gap in y or x) to `rule - 5` nm apart by growing one.
fn squeeze(c: &mut Cell, layer: Layer, min_space: i64) -> Result<()> {
    let idx: Vec<usize> = (0..c.shapes.len()).filter(|&i| c.shapes[i].layer == layer).collect();
    let mut best: Option<(i64, usize, usize, bool)> = None;
    for &i in &idx {
        for &j in &idx {
            let (a, b) = (&c.shapes[i], &c.shapes[j]);
            if i == j || a.net.is_none() || a.net == b.net {
                continue;
            }
            let (ra, rb) = (a.rect, b.rect);
            // b above a, overlapping in x: a vertical gap
            if ra.x0 < rb.x1 && rb.x0 < ra.x1 && rb.y0 > ra.y1 {
                let g = rb.y0 - ra.y1;
                if best.map_or(true, |bst| g < bst.0) {
                    best = Some((g, i, j, true));
                }
            }
            // b right of a, overlapping in y: a horizontal gap
            if ra.y0 < rb.y1 && rb.y0 < ra.y1 && rb.x0 > ra.x1 {
                let g = rb.x0 - ra.x1;
                if best.map_or(true, |bst| g < bst.0) {
                    best = Some((g, i, j, false));
                }
            }
        }
    }
    let (g, i, _, vertical) = best.with_context(|| format!("no pair of {} shapes to squeeze in {}", layer.name(), c.name))?;
    let grow = g - (min_space - 5);
    if grow <= 0 {
        bail!("{}: {} shapes already closer than the rule", c.name, layer.name());
    }
    let r = &mut c.shapes[i].rect;
    if vertical {
        r.y1 += grow;
    } else {
        r.x1 += grow;
    }
    Ok(())
}

fn damage_cell(b: &BuiltLibrary, cell: &mut Cell, kind: &str) -> Result<()> {
    let (_, problem, sol, routed) = b.placements.iter().find(|p| p.0 == cell.name).context("no placement for the cell")?;
    match kind {
        "met1_spacing" => squeeze(cell, Layer::Met1, rule("m1.2")),
        "poly_spacing" => squeeze(cell, Layer::Poly, rule("poly.2")),
        "contact_removed" => {
            // The licon of the first pfet's gate pad: the only contact of that gate.
            let a = problem.devices.iter().position(|d| d.strip == Strip::P).context("no pfet")?;
            let r = Rect::centered(tp::col_x(sol.gate_col(a)), tp::track_y(sol.places[a].pad), 170, 170);
            let before = cell.shapes.len();
            cell.shapes.retain(|s| !(s.layer == Layer::Licon && s.rect == r));
            if cell.shapes.len() + 1 != before {
                bail!("{}: the pad licon of {} was not found", cell.name, problem.devices[a].name);
            }
            Ok(())
        }
        "inputs_swapped" => {
            for l in cell.labels.iter_mut() {
                if l.text == "A" {
                    l.text = "A_N".into();
                } else if l.text == "A_N" {
                    l.text = "A".into();
                }
            }
            Ok(())
        }
        "gate_link_cut" => {
            // A pfet whose gate pad sits at the end of a li1 segment of its
            // net (an output, cross-coupled): shorten that segment so it stops
            // one column short of the pad (an open, no DRC error).
            let terms = problem.terminals();
            for (a, d) in problem.devices.iter().enumerate() {
                if d.strip != Strip::P {
                    continue;
                }
                let ti = terms.iter().position(|t| t.kind == TermKind::Gate(a)).context("gate terminal")?;
                let gc = sol.gate_col(a);
                for &(t, id) in &sol.attach {
                    if t != ti || id.1 != Wire::Li1 {
                        continue;
                    }
                    let sg = sol.segs[&id];
                    let y = tp::track_y(sg.track);
                    let old = Rect::new(tp::col_x(sg.lo) - 85, y - 85, tp::col_x(sg.hi) + 85, y + 85);
                    let new = if gc == sg.hi {
                        Rect::new(tp::col_x(sg.lo) - 85, y - 85, tp::col_x(sg.hi - 1) + 85, y + 85)
                    } else if gc == sg.lo {
                        Rect::new(tp::col_x(sg.lo + 1) - 85, y - 85, tp::col_x(sg.hi) + 85, y + 85)
                    } else {
                        continue;
                    };
                    let s = cell.shapes.iter_mut().find(|s| s.layer == Layer::Li1 && s.rect == old).context("li1 segment not found")?;
                    s.rect = new;
                    return Ok(());
                }
            }
            let _ = routed;
            bail!("{}: no pfet gate hangs on the end of a li1 segment", cell.name)
        }
        other => bail!("unknown damage kind '{other}'"),
    }
}

/// One planted-fault copy: its kind, its top cell and the library to write.
pub struct Damaged {
    pub kind: &'static str,
    pub top: String,
    pub lib: crate::geom::Library,
}

/// Writes every kind of damage for every logic cell and its `_taps` structure
/// to build/damage/<kind>/<top>.gds.
pub fn write_all(b: &BuiltLibrary) -> Result<()> {
    for d in damaged(b)? {
        let dir = crate::paths::build().join("damage").join(d.kind);
        crate::views::gds::write(&d.lib, &dir.join(format!("{}.gds", d.top)))?;
        eprintln!("damage: {} {}", d.kind, d.top);
    }
    Ok(())
}

/// Every planted-fault copy, as `write_all` writes them.
pub fn damaged(b: &BuiltLibrary) -> Result<Vec<Damaged>> {
    let mut out = Vec::new();
    for kind in KINDS {
        for (name, ..) in &b.placements {
            let mut lib = b.lib.clone();
            let cell = lib.cells.iter_mut().find(|c| &c.name == name).unwrap();
            damage_cell(b, cell, kind)?;
            if *kind == "inputs_swapped" {
                // The structure's own top labels too.
                let taps = lib.cells.iter_mut().find(|c| c.name == format!("{name}_taps")).unwrap();
                for l in taps.labels.iter_mut() {
                    if l.text == "A" {
                        l.text = "A_N".into();
                    } else if l.text == "A_N" {
                        l.text = "A".into();
                    }
                }
            }
            for top in [name.clone(), format!("{name}_taps")] {
                out.push(Damaged { kind, top: top.clone(), lib: lib.subset(&top) });
            }
        }
    }
    Ok(out)
}
