//! VGND shields: the stage after routing that fills the free li1 and met1 of
//! the data band with a ground mesh.
//!
//! Why. An ECRL rail that was low floats once its input falls, and whatever
//! couples it to its pair's other rail (and to the input of the other sense)
//! drags it below ground while that rail recovers with the power-clock; in
//! the next cycle that flips the pair, the pull-up it gates turns on early
//! and PC drives current to ground until the pair resolves (docs/energy.md,
//! "Where the energy goes"). Magic extracts the coupling of two wires of one
//! layer from the facing edges of the nearest shapes, up to 8 um apart, and a
//! shape of another net between them takes that coupling instead; in silicon
//! a grounded wire between two others shields them the same way, less
//! sharply. Capacitance from a rail to ground does not drag it, and it lowers
//! the share of the coupling in the rail's total.
//!
//! What. Tiles on the template's grid (a track's centre line by a column's
//! centre line, 340 nm apart both ways), li1 tiles of li.1 and met1 tiles of
//! m1.1, grown outwards from the cell's own VGND (the pull-down strip's VGND
//! contacts on li1, the rail on met1) one neighbour at a time, each tile with
//! the join to the tile it grew from, and an mcon with its met1 pad wherever a
//! li1 and a met1 tile meet. A shape is added only where it keeps its rule's
//! spacing to every other net's shape (the larger of the x and y gaps, never
//! less than the true distance) and, merged with every VGND shape already
//! there, leaves no gap narrower than the rule along any row or column and
//! no corner nearer than the rule (no notch, no sliver). Every piece of the
//! mesh is connected to VGND as it grows; a piece of one layer that misses
//! li.6 or m1.6, and whatever hangs on it alone, is taken out again.

use super::template as tp;
use crate::geom::{Cell, Nm, Rect};
use anyhow::{bail, Result};
use crate::tech::{rule, Layer};
use std::collections::{BTreeMap, BTreeSet, VecDeque};

/// Met1 other than the pin bars keeps this far from the left and right
/// edges: the test structures land vias (0.32 um of met1) on the pin bars at
/// the boundary, 0.16 um into each cell (docs/slice.md, "Arrays of other
/// cells"), and the routed met1 keeps it too.
pub const MET1_EDGE_KEEP: Nm = 365;

/// The lowest track that holds tiles: track 1 lies on the pull-down strip's
/// contacts (li1) and beside the VGND rail (met1).
pub const FIRST_TRACK: i64 = 2;

const NET: &str = "VGND";
/// The raster of the merged-spacing check, one manufacturing grid step.
const PX: Nm = crate::tech::GRID;

/// The ground mesh of a cell, as placed.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Shields {
    /// Every shape of the mesh, in the order added.
    pub shapes: Vec<(Layer, Rect)>,
}

impl Shields {
    pub fn count(&self, layer: Layer) -> usize {
        self.shapes.iter().filter(|(l, _)| *l == layer).count()
    }
}

fn half(layer: Layer) -> Nm {
    if layer == Layer::Li1 {
        rule("li.1") / 2
    } else {
        rule("m1.1") / 2
    }
}

fn space(layer: Layer) -> Nm {
    if layer == Layer::Li1 {
        rule("li.3")
    } else {
        rule("m1.2")
    }
}

fn min_area(layer: Layer) -> i64 {
    if layer == Layer::Li1 {
        rule("li.6")
    } else {
        rule("m1.6")
    }
}

fn tile(l: Layer, c: i64, t: i64) -> Rect {
    let h = half(l);
    Rect::new(tp::col_x(c) - h, tp::track_y(t) - h, tp::col_x(c) + h, tp::track_y(t) + h)
}

/// The join of the tiles at (c, t) and (c2, t2), neighbours on the grid.
fn join(l: Layer, (c, t): (i64, i64), (c2, t2): (i64, i64)) -> Rect {
    tile(l, c, t).union(&tile(l, c2, t2))
}

/// An mcon and its met1 pad (m1.4 on every side, m1.5 along the track).
fn mcon(c: i64, t: i64) -> (Rect, Rect) {
    let (x, y) = (tp::col_x(c), tp::track_y(t));
    let (px, py) = (rule("ct.1") / 2 + rule("m1.5"), rule("ct.1") / 2 + rule("m1.4"));
    (Rect::centered(x, y, rule("ct.1"), rule("ct.1")), Rect::new(x - px, y - py, x + px, y + py))
}

/// Two rectangles of one layer that are one piece: they share area or a
/// stretch of an edge (a shared corner alone is no connection).
fn touch(a: &Rect, b: &Rect) -> bool {
    let xs = a.x0.max(b.x0) < a.x1.min(b.x1);
    let ys = a.y0.max(b.y0) < a.y1.min(b.y1);
    (xs && ys) || ((a.x1 == b.x0 || b.x1 == a.x0) && ys) || ((a.y1 == b.y0 || b.y1 == a.y0) && xs)
}

/// The VGND shapes of one layer as a raster, for the merged-spacing check.
struct Raster {
    x0: Nm,
    y0: Nm,
    w: usize,
    h: usize,
    on: Vec<bool>,
    rects: Vec<Rect>,
}

impl Raster {
    fn new(area: Rect) -> Raster {
        let w = (area.width() / PX) as usize + 1;
        let h = (area.height() / PX) as usize + 1;
        Raster { x0: area.x0, y0: area.y0, w, h, on: vec![false; w * h], rects: Vec::new() }
    }
    fn px(&self, r: &Rect) -> (usize, usize, usize, usize) {
        let cl = |v: Nm, lo: Nm, n: usize| (((v - lo) / PX).max(0) as usize).min(n);
        (cl(r.x0, self.x0, self.w), cl(r.y0, self.y0, self.h), cl(r.x1, self.x0, self.w), cl(r.y1, self.y0, self.h))
    }
    fn paint(&mut self, r: &Rect) {
        let (a, b, c, d) = self.px(r);
        for y in b..d {
            for x in a..c {
                self.on[y * self.w + x] = true;
            }
        }
        self.rects.push(*r);
    }
    fn get(&self, x: usize, y: usize) -> bool {
        self.on[y * self.w + x]
    }
    /// Would `new` (shapes of this layer) leave a gap narrower than `s`
    /// with the shapes already painted, or among themselves: along a row or
    /// a column from one of its edges, or corner to corner? Painting only
    /// splits gaps, so a gap it leaves ends on one of its edges.
    fn spoils(&mut self, new: &[Rect], s: Nm) -> bool {
        // corners: a shape that shares neither rows nor columns with another
        // keeps the rule's true distance from it, and never meets it at a
        // corner alone
        for (k, n) in new.iter().enumerate() {
            for o in self.rects.iter().chain(new[..k].iter()) {
                let gx = (o.x0 - n.x1).max(n.x0 - o.x1);
                let gy = (o.y0 - n.y1).max(n.y0 - o.y1);
                if gx >= 0 && gy >= 0 && gx * gx + gy * gy < s * s {
                    return true;
                }
            }
        }
        let mut changed: Vec<usize> = Vec::new();
        for r in new {
            let (a, b, c, d) = self.px(r);
            for y in b..d {
                for x in a..c {
                    let i = y * self.w + x;
                    if !self.on[i] {
                        self.on[i] = true;
                        changed.push(i);
                    }
                }
            }
        }
        let lim = (s / PX) as usize;
        let mut bad = false;
        'each: for r in new {
            let (a, b, c, d) = self.px(r);
            for y in b..d {
                // leftwards from x = a - 1, rightwards from x = c
                if let Some(g) = (1..=lim).find(|&g| a >= g && self.get(a - g, y)) {
                    if g > 1 {
                        bad = true;
                        break 'each;
                    }
                }
                if let Some(g) = (0..lim).find(|&g| c + g < self.w && self.get(c + g, y)) {
                    if g > 0 {
                        bad = true;
                        break 'each;
                    }
                }
            }
            for x in a..c {
                if let Some(g) = (1..=lim).find(|&g| b >= g && self.get(x, b - g)) {
                    if g > 1 {
                        bad = true;
                        break 'each;
                    }
                }
                if let Some(g) = (0..lim).find(|&g| d + g < self.h && self.get(x, d + g)) {
                    if g > 0 {
                        bad = true;
                        break 'each;
                    }
                }
            }
        }
        for i in changed {
            self.on[i] = false;
        }
        bad
    }
}

/// Adds the ground mesh to `c`, a drawn (routed) cell whose data band ends
/// on track `bhi`.
pub fn add(c: &mut Cell, bhi: i64) -> Shields {
    let bound = c.boundary();
    let w_cell = bound.width();
    let cols = ((w_cell - 2 * tp::X0) / tp::TRACK).max(0);
    let first = FIRST_TRACK;
    let other = |l: Layer| -> Vec<Rect> { c.shapes_on(l).filter(|s| s.net.as_deref() != Some(NET)).map(|s| s.rect).collect() };
    let own = |l: Layer| -> Vec<Rect> { c.shapes_on(l).filter(|s| s.net.as_deref() == Some(NET)).map(|s| s.rect).collect() };
    let layers = [Layer::Li1, Layer::Met1];
    let others: BTreeMap<Layer, Vec<Rect>> = layers.iter().map(|&l| (l, other(l))).collect();
    let owns: BTreeMap<Layer, Vec<Rect>> = layers.iter().map(|&l| (l, own(l))).collect();
    let mut mcons: Vec<Rect> = c.shapes_on(Layer::Mcon).map(|s| s.rect).collect();
    let mut raster: BTreeMap<Layer, Raster> = BTreeMap::new();
    for l in layers {
        let mut r = Raster::new(bound.grow(1000));
        for o in &owns[&l] {
            r.paint(o);
        }
        raster.insert(l, r);
    }
    let clear_of_others = |l: Layer, r: &Rect| -> bool {
        let inside = l == Layer::Li1 || (r.x0 >= MET1_EDGE_KEEP && r.x1 <= w_cell - MET1_EDGE_KEEP);
        inside && others[&l].iter().all(|o| r.gap(o) >= space(l))
    };
    // The mesh as it grows: tiles by (layer, column, track), the shapes of
    // each step with the step that it hangs from.
    let mut tiles: BTreeSet<(Layer, i64, i64)> = BTreeSet::new();
    let mut steps: Vec<(Vec<(Layer, Rect)>, Option<usize>, Vec<(Layer, i64, i64)>)> = Vec::new();
    let mut queue: VecDeque<(Layer, i64, i64, usize)> = VecDeque::new();
    let try_add = |shapes: &[(Layer, Rect)], raster: &mut BTreeMap<Layer, Raster>, mcons: &Vec<Rect>| -> bool {
        for (l, r) in shapes {
            match l {
                Layer::Mcon => {
                    if !mcons.iter().all(|o| r.gap(o) >= rule("ct.2")) {
                        return false;
                    }
                }
                _ => {
                    if !clear_of_others(*l, r) {
                        return false;
                    }
                }
            }
        }
        for l in layers {
            let new: Vec<Rect> = shapes.iter().filter(|(x, _)| *x == l).map(|(_, r)| *r).collect();
            if !new.is_empty() && raster.get_mut(&l).unwrap().spoils(&new, space(l)) {
                return false;
            }
        }
        true
    };
    let commit = |shapes: &[(Layer, Rect)], raster: &mut BTreeMap<Layer, Raster>, mcons: &mut Vec<Rect>| {
        for (l, r) in shapes {
            if *l == Layer::Mcon {
                mcons.push(*r);
            } else {
                raster.get_mut(l).unwrap().paint(r);
            }
        }
    };
    // Seeds: from the top of each own VGND shape that spans a column, a strip
    // up the column to the lowest tile above it.
    for l in layers {
        for o in owns[&l].clone() {
            for col in 0..=cols {
                let x = tp::col_x(col);
                if !(o.x0 <= x - half(l) && x + half(l) <= o.x1) {
                    continue;
                }
                let Some(t) = (first..=bhi).find(|&t| tp::track_y(t) - half(l) > o.y1) else { continue };
                if tiles.contains(&(l, col, t)) {
                    continue;
                }
                let t_rect = tile(l, col, t);
                let strip = Rect::new(t_rect.x0, o.y1, t_rect.x1, t_rect.y1);
                let shapes = vec![(l, strip)];
                if try_add(&shapes, &mut raster, &mcons) {
                    commit(&shapes, &mut raster, &mut mcons);
                    tiles.insert((l, col, t));
                    steps.push((shapes, None, vec![(l, col, t)]));
                    queue.push_back((l, col, t, steps.len() - 1));
                }
            }
        }
    }
    // Growth: breadth first, neighbours in a fixed order; on reaching a
    // place where the other layer's tile can be had through an mcon, that
    // layer grows from there too.
    while let Some((l, col, t, from)) = queue.pop_front() {
        for (dc, dt) in [(1, 0), (-1, 0), (0, 1), (0, -1)] {
            let (c2, t2) = (col + dc, t + dt);
            if c2 < 0 || c2 > cols || t2 < first || t2 > bhi || tiles.contains(&(l, c2, t2)) {
                continue;
            }
            let shapes = vec![(l, join(l, (col, t), (c2, t2)))];
            if try_add(&shapes, &mut raster, &mcons) {
                commit(&shapes, &mut raster, &mut mcons);
                tiles.insert((l, c2, t2));
                steps.push((shapes, Some(from), vec![(l, c2, t2)]));
                queue.push_back((l, c2, t2, steps.len() - 1));
            }
        }
        // an mcon to the other layer here
        let o = if l == Layer::Li1 { Layer::Met1 } else { Layer::Li1 };
        if !tiles.contains(&(o, col, t)) {
            let (m, pad) = mcon(col, t);
            let shapes = vec![(Layer::Mcon, m), (Layer::Met1, pad), (Layer::Li1, tile(Layer::Li1, col, t))];
            if try_add(&shapes, &mut raster, &mcons) {
                commit(&shapes, &mut raster, &mut mcons);
                tiles.insert((o, col, t));
                steps.push((shapes, Some(from), vec![(o, col, t)]));
                queue.push_back((o, col, t, steps.len() - 1));
            }
        }
    }
    // Stubs: where a tile's neighbour could not be had, the tile reaches
    // towards it as far as the other nets' spacing allows (the grid puts a
    // whole tile 90 nm from a pad one track away, where 170 is needed; the
    // free stretch before it is still worth shielding).
    let grown: Vec<(Layer, i64, i64, usize)> = steps
        .iter()
        .enumerate()
        .flat_map(|(k, s)| s.2.iter().map(move |&(l, c, t)| (l, c, t, k)))
        .collect();
    for (l, col, t, from) in grown {
        for (dc, dt) in [(1, 0), (-1, 0), (0, 1), (0, -1)] {
            if tiles.contains(&(l, col + dc, t + dt)) {
                continue;
            }
            let base = tile(l, col, t);
            let reach = |d: Nm| -> Rect {
                match (dc, dt) {
                    (1, _) => Rect::new(base.x0, base.y0, base.x1 + d, base.y1),
                    (-1, _) => Rect::new(base.x0 - d, base.y0, base.x1, base.y1),
                    (_, 1) => Rect::new(base.x0, base.y0, base.x1, base.y1 + d),
                    _ => Rect::new(base.x0, base.y0 - d, base.x1, base.y1),
                }
            };
            // the farthest reach the other nets leave, then the merged check
            let mut d = tp::TRACK - PX;
            while d >= 2 * PX * 10 && !clear_of_others(l, &reach(d)) {
                d -= 2 * PX;
            }
            if d < 2 * PX * 10 {
                continue;
            }
            let shapes = vec![(l, reach(d))];
            if try_add(&shapes, &mut raster, &mcons) {
                commit(&shapes, &mut raster, &mut mcons);
                steps.push((shapes, Some(from), vec![]));
            }
        }
    }
    // Area: each piece of one layer made of mesh shapes alone (touching no
    // own shape of the cell) meets its rule, or it goes with every step that
    // hangs from it.
    let mut dropped = vec![false; steps.len()];
    for l in layers {
        let idx: Vec<(usize, Rect)> = steps.iter().enumerate().flat_map(|(k, s)| s.0.iter().filter(|(x, _)| *x == l).map(move |(_, r)| (k, *r))).collect();
        for g in pieces(&idx, |a, b| touch(&a.1, &b.1)).iter() {
            let rs: Vec<Rect> = g.iter().map(|&a| idx[a].1).collect();
            if rs.iter().any(|r| owns[&l].iter().any(|o| touch(r, o))) {
                continue;
            }
            if union_area(&rs) < min_area(l) {
                for &a in g {
                    dropped[idx[a].0] = true;
                }
            }
        }
    }
    // whatever hangs from a dropped step goes too (steps come after the one
    // they hang from)
    for k in 0..steps.len() {
        if let Some(f) = steps[k].1 {
            if dropped[f] {
                dropped[k] = true;
            }
        }
    }
    let mut out = Shields::default();
    for (k, (shapes, _, _)) in steps.iter().enumerate() {
        if dropped[k] {
            continue;
        }
        for (l, r) in shapes {
            c.add(*l, *r, Some(NET));
            out.shapes.push((*l, *r));
        }
    }
    out
}


/// Checks the mesh `mesh` of the drawn cell `c` (which holds it) on its own,
/// from the shapes alone, without trusting how it was grown: each mesh shape
/// keeps its rule to every other net's shape (li.3, m1.2, ct.2) and met1 the
/// edge keep-out; the VGND shapes of each layer, merged, leave no gap
/// narrower than the rule along a row or a column and no corner nearer than
/// it; every mesh shape is connected to the cell's own VGND (through li1,
/// met1 and the mcons between them); every piece of a layer that touches no
/// own VGND shape meets li.6 or m1.6. The error names the rule and the shape.
pub fn check(c: &Cell, mesh: &Shields) -> Result<()> {
    let w_cell = c.boundary().width();
    let set: BTreeSet<(Layer, Rect)> = mesh.shapes.iter().copied().collect();
    let is_mesh = |l: Layer, r: &Rect| set.contains(&(l, *r));
    for (l, r) in &mesh.shapes {
        let (rule_name, s) = match l {
            Layer::Li1 => ("li.3", space(*l)),
            Layer::Met1 => ("m1.2", space(*l)),
            Layer::Mcon => ("ct.2", rule("ct.2")),
            _ => bail!("{}: a mesh shape on {} ({r:?}); the mesh is li1, mcon and met1", c.name, l.name()),
        };
        for o in c.shapes_on(*l) {
            let other_net = o.net.as_deref() != Some(NET);
            if (other_net || *l == Layer::Mcon) && o.rect != *r && o.rect.gap(r) < s {
                bail!("{}: {rule_name}: mesh {} {r:?} is {} nm from {} {:?} (needs {s})", c.name, l.name(), o.rect.gap(r), o.net.as_deref().unwrap_or("?"), o.rect);
            }
        }
        if *l == Layer::Met1 && (r.x0 < MET1_EDGE_KEEP || r.x1 > w_cell - MET1_EDGE_KEEP) {
            bail!("{}: mesh met1 {r:?} within {MET1_EDGE_KEEP} nm of the left or right edge (the structures' via landings)", c.name);
        }
    }
    // Merged spacing of the VGND shapes of each layer.
    for l in [Layer::Li1, Layer::Met1] {
        let vg: Vec<Rect> = c.shapes_on(l).filter(|o| o.net.as_deref() == Some(NET)).map(|o| o.rect).collect();
        let name = if l == Layer::Li1 { "li.3" } else { "m1.2" };
        let s = space(l);
        let mut r = Raster::new(c.boundary().grow(1000));
        for v in &vg {
            r.paint(v);
        }
        let lim = (s / PX) as usize;
        let gap_at = |along_x: bool| -> Option<(usize, usize)> {
            let (n, m) = if along_x { (r.h, r.w) } else { (r.w, r.h) };
            for i in 0..n {
                let mut last: Option<usize> = None;
                for j in 0..m {
                    let on = if along_x { r.get(j, i) } else { r.get(i, j) };
                    if on {
                        if let Some(k) = last {
                            if j > k + 1 && j - k - 1 < lim {
                                return Some(if along_x { (k + 1, i) } else { (i, k + 1) });
                            }
                        }
                        last = Some(j);
                    }
                }
            }
            None
        };
        for along_x in [true, false] {
            if let Some((x, y)) = gap_at(along_x) {
                bail!(
                    "{}: {name}: VGND {} shapes leave a gap narrower than {s} nm at ({}, {}) nm",
                    c.name,
                    l.name(),
                    r.x0 + x as Nm * PX,
                    r.y0 + y as Nm * PX
                );
            }
        }
        for (k, a) in vg.iter().enumerate() {
            for b in &vg[k + 1..] {
                let gx = (b.x0 - a.x1).max(a.x0 - b.x1);
                let gy = (b.y0 - a.y1).max(a.y0 - b.y1);
                if gx >= 0 && gy >= 0 && gx * gx + gy * gy < s * s && (is_mesh(l, a) || is_mesh(l, b)) {
                    bail!("{}: {name}: VGND {} corners {a:?} and {b:?} nearer than {s} nm", c.name, l.name());
                }
            }
        }
    }
    // Connectivity and area.
    let vg: Vec<(Layer, Rect, bool)> = c
        .shapes
        .iter()
        .filter(|o| o.net.as_deref() == Some(NET) && matches!(o.layer, Layer::Li1 | Layer::Met1 | Layer::Mcon))
        .map(|o| (o.layer, o.rect, is_mesh(o.layer, &o.rect)))
        .collect();
    let joined = |a: &(Layer, Rect, bool), b: &(Layer, Rect, bool)| -> bool {
        match (a.0, b.0) {
            (x, y) if x == y && x != Layer::Mcon => touch(&a.1, &b.1),
            (Layer::Mcon, Layer::Li1 | Layer::Met1) => b.1.contains(&a.1),
            (Layer::Li1 | Layer::Met1, Layer::Mcon) => a.1.contains(&b.1),
            _ => false,
        }
    };
    for g in pieces(&vg, joined) {
        if g.iter().all(|&a| vg[a].2) {
            let a = g[0];
            bail!("{}: mesh {} {:?} is not connected to the cell's own VGND", c.name, vg[a].0.name(), vg[a].1);
        }
    }
    for l in [Layer::Li1, Layer::Met1] {
        let idx: Vec<usize> = (0..vg.len()).filter(|&a| vg[a].0 == l).collect();
        for g in pieces(&idx, |&a, &b| touch(&vg[a].1, &vg[b].1)) {
            let g: Vec<usize> = g.iter().map(|&k| idx[k]).collect();
            if g.iter().any(|&a| !vg[a].2) {
                continue;
            }
            let rs: Vec<Rect> = g.iter().map(|&a| vg[a].1).collect();
            let area = union_area(&rs);
            if area < min_area(l) {
                let name = if l == Layer::Li1 { "li.6" } else { "m1.6" };
                bail!("{}: {name}: a mesh {} piece of {area} nm2 at {:?} (needs {})", c.name, l.name(), rs[0], min_area(l));
            }
        }
    }
    Ok(())
}


/// The pieces of a set of shapes: groups of indices, each closed under
/// `joined` (union-find), in the order of their smallest index.
fn pieces<T>(items: &[T], joined: impl Fn(&T, &T) -> bool) -> Vec<Vec<usize>> {
    fn find(p: &mut Vec<usize>, x: usize) -> usize {
        if p[x] != x {
            let r = find(p, p[x]);
            p[x] = r;
        }
        p[x]
    }
    let mut parent: Vec<usize> = (0..items.len()).collect();
    for a in 0..items.len() {
        for b in a + 1..items.len() {
            if joined(&items[a], &items[b]) {
                let (ra, rb) = (find(&mut parent, a), find(&mut parent, b));
                parent[ra] = rb;
            }
        }
    }
    let mut groups: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for a in 0..items.len() {
        let r = find(&mut parent, a);
        groups.entry(r).or_default().push(a);
    }
    let mut v: Vec<Vec<usize>> = groups.into_values().collect();
    v.sort();
    v
}

/// Area of the union of rectangles.
fn union_area(rs: &[Rect]) -> i64 {
    let mut xs: Vec<Nm> = rs.iter().flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort();
    xs.dedup();
    let mut area = 0;
    for w in xs.windows(2) {
        let (xa, xb) = (w[0], w[1]);
        let mut ys: Vec<(Nm, Nm)> = rs.iter().filter(|r| r.x0 <= xa && xb <= r.x1).map(|r| (r.y0, r.y1)).collect();
        ys.sort();
        let mut covered = 0;
        let mut cur: Option<(Nm, Nm)> = None;
        for (a, b) in ys {
            cur = match cur {
                Some((c0, c1)) if a <= c1 => Some((c0, c1.max(b))),
                Some((c0, c1)) => {
                    covered += c1 - c0;
                    Some((a, b))
                }
                None => Some((a, b)),
            };
        }
        if let Some((c0, c1)) = cur {
            covered += c1 - c0;
        }
        area += covered * (xb - xa);
    }
    area
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A cell of two slots with the pull-down strip's VGND contact in
    /// column 2, the rail, another net's li1 strap in column 0 and its met1
    /// on track 6 (the shapes the router draws, in the template's places).
    fn cell() -> Cell {
        let mut c = Cell::new("t");
        c.boundary = Some(Rect::new(0, 0, tp::cell_width(2), tp::height(22)));
        c.add(Layer::Met1, Rect::new(0, 30, tp::cell_width(2), 310), Some(NET));
        c.add(Layer::Li1, Rect::new(1105, 30, 1275, 675), Some(NET));
        c.add(Layer::Li1, Rect::new(425, 345, 595, 5000), Some("A"));
        c.add(Layer::Met1, Rect::new(365, tp::track_y(6) - 70, 2015, tp::track_y(6) + 70), Some("A"));
        c
    }

    fn grown() -> (Cell, Shields) {
        let mut c = cell();
        let m = add(&mut c, 14);
        (c, m)
    }

    #[test]
    fn the_grown_mesh_passes_its_check_and_reaches_the_band() {
        let (c, m) = grown();
        check(&c, &m).unwrap();
        assert!(m.count(Layer::Li1) > 10 && m.count(Layer::Met1) > 10 && m.count(Layer::Mcon) > 0, "{m:?}");
        let top = m.shapes.iter().map(|(_, r)| r.y1).max().unwrap();
        assert!(top >= tp::track_y(14), "the mesh reaches the top of the band ({top})");
    }

    #[test]
    fn the_mesh_keeps_its_rule_to_another_net_from_both_sides() {
        // an obstacle of another net at whole-grid offsets and between them
        for dx in [0, 5, 85, 170, 255] {
            let mut c = cell();
            c.add(Layer::Li1, Rect::new(1445 + dx, 2000, 1615 + dx, 2330), Some("B"));
            c.add(Layer::Met1, Rect::new(700 - dx, 4000, 990 - dx, 4230), Some("B"));
            let m = add(&mut c, 14);
            check(&c, &m).unwrap_or_else(|e| panic!("offset {dx}: {e:#}"));
        }
    }

    /// The li1 mesh shape nearest to net A's strap, at exactly li.3.
    fn nearest_to_a(c: &Cell, m: &Shields) -> Rect {
        let a = Rect::new(425, 345, 595, 5000);
        let r = m.shapes.iter().filter(|(l, _)| *l == Layer::Li1).map(|(_, r)| *r).min_by_key(|r| r.gap(&a)).unwrap();
        assert_eq!(r.gap(&a), rule("li.3"), "{} has a mesh shape at exactly the rule", c.name);
        r
    }

    fn moved(c: &Cell, m: &Shields, from: Rect, to: Rect) -> (Cell, Shields) {
        let mut c = c.clone();
        let mut m = m.clone();
        for s in c.shapes.iter_mut().filter(|s| s.layer == Layer::Li1 && s.rect == from) {
            s.rect = to;
        }
        for s in m.shapes.iter_mut().filter(|s| s.0 == Layer::Li1 && s.1 == from) {
            s.1 = to;
        }
        (c, m)
    }

    #[test]
    fn check_passes_a_shape_at_the_rule_and_fails_one_5nm_nearer() {
        let (c, m) = grown();
        let r = nearest_to_a(&c, &m);
        check(&c, &m).unwrap();
        let (c2, m2) = moved(&c, &m, r, r.translate(-5, 0));
        let e = check(&c2, &m2).unwrap_err().to_string();
        assert!(e.contains("li.3") && e.contains("165 nm"), "{e}");
    }

    #[test]
    fn check_fails_met1_inside_the_edge_keep_out() {
        let (c, m) = grown();
        let r = m.shapes.iter().filter(|(l, _)| *l == Layer::Met1).map(|(_, r)| *r).min_by_key(|r| r.x0).unwrap();
        assert_eq!(r.x0, MET1_EDGE_KEEP + 75, "the leftmost met1 tile of column 0");
        // just inside: the keep-out's edge itself; just past: 5 nm over it
        for (x0, ok) in [(MET1_EDGE_KEEP, true), (MET1_EDGE_KEEP - 5, false)] {
            let mut c2 = c.clone();
            let mut m2 = m.clone();
            let to = Rect::new(x0, r.y0, r.x1, r.y1);
            for s in c2.shapes.iter_mut().filter(|s| s.layer == Layer::Met1 && s.rect == r) {
                s.rect = to;
            }
            for s in m2.shapes.iter_mut().filter(|s| s.0 == Layer::Met1 && s.1 == r) {
                s.1 = to;
            }
            let got = check(&c2, &m2);
            assert_eq!(got.is_ok(), ok, "x0 {x0}: {got:?}");
            if !ok {
                assert!(got.unwrap_err().to_string().contains("edge"));
            }
        }
    }

    #[test]
    fn check_fails_a_mesh_piece_cut_off_from_vgnd() {
        let (c, m) = grown();
        // the seed: the li1 strip that starts on the VGND contact's top
        let seed = m.shapes.iter().find(|(l, r)| *l == Layer::Li1 && r.y0 == 675).map(|x| x.1).unwrap();
        let mut c2 = c.clone();
        c2.shapes.retain(|s| !(s.layer == Layer::Li1 && s.rect == seed));
        let m2 = Shields { shapes: m.shapes.iter().copied().filter(|x| !(x.0 == Layer::Li1 && x.1 == seed)).collect() };
        // the met1 seeds on the rail still hold the met1 and, through the
        // mcons, the li1 they reach; a li1 piece with no mcon is cut off
        match check(&c2, &m2) {
            Err(e) => assert!(e.to_string().contains("not connected") || e.to_string().contains("li.3"), "{e}"),
            Ok(()) => {
                // every li1 piece had an mcon: cut the mcons too
                let mut c3 = c2.clone();
                c3.shapes.retain(|s| !(s.layer == Layer::Mcon && s.net.as_deref() == Some(NET) && s.rect.y0 > 400));
                let m3 = Shields { shapes: m2.shapes.iter().copied().filter(|x| x.0 != Layer::Mcon).collect() };
                let e = check(&c3, &m3).unwrap_err().to_string();
                assert!(e.contains("not connected"), "{e}");
            }
        }
    }

    /// A cell with the VGND rail alone, and a mesh drawn by hand: `shapes`
    /// added to the cell and listed as the mesh.
    fn by_hand(shapes: &[(Layer, Rect)]) -> (Cell, Shields) {
        let mut c = Cell::new("h");
        c.boundary = Some(Rect::new(0, 0, tp::cell_width(4), tp::height(22)));
        c.add(Layer::Met1, Rect::new(0, 30, tp::cell_width(4), 310), Some(NET));
        for (l, r) in shapes {
            c.add(*l, *r, Some(NET));
        }
        (c, Shields { shapes: shapes.to_vec() })
    }

    #[test]
    fn check_fails_a_notch_and_a_near_corner_and_passes_the_rule() {
        let a = (Layer::Met1, Rect::new(440, 310, 580, 1000));
        for (g, ok) in [(rule("m1.2"), true), (rule("m1.2") - 5, false)] {
            // two strips up from the rail, g apart on the same rows
            let (c, m) = by_hand(&[a, (Layer::Met1, Rect::new(580 + g, 310, 720 + g, 1000))]);
            let got = check(&c, &m);
            assert_eq!(got.is_ok(), ok, "{g}: {got:?}");
            if !ok {
                assert!(got.unwrap_err().to_string().contains("m1.2"));
            }
        }
        // a corner 99 nm across and dy up from a's: 99 x 98 nm is nearer
        // than 140 and fails, 99 x 100 passes (140.7 nm)
        for (dy, ok) in [(100, true), (98, false)] {
            let b = Rect::new(580 + 99, 1000 + dy, 1240, 1000 + dy + 200);
            // b hangs on a strip of its own from the rail, clear of a's rows
            let (c, m) = by_hand(&[a, (Layer::Met1, b), (Layer::Met1, Rect::new(1100, 310, 1240, b.y0))]);
            let got = check(&c, &m);
            assert_eq!(got.is_ok(), ok, "{dy}: {got:?}");
            if !ok {
                assert!(got.unwrap_err().to_string().contains("corners"));
            }
        }
    }

    /// The check's verdict is `ok`, and a failure names `word`.
    fn expect(c: &Cell, m: &Shields, ok: bool, word: &str, case: &str) {
        let got = check(c, m);
        assert_eq!(got.is_ok(), ok, "{case}: {got:?}");
        if let Err(e) = got {
            assert!(e.to_string().contains(word), "{case}: {e}");
        }
    }

    #[test]
    fn check_keeps_ct2_and_m1_2_to_another_net_from_the_rule() {
        let strip = (Layer::Met1, Rect::new(440, 310, 580, 2000));
        let pad = (Layer::Met1, Rect::new(365, 1385, 655, 1615));
        let mc = (Layer::Mcon, Rect::new(425, 1415, 595, 1585));
        let cases = [
            (Layer::Mcon, Rect::new(425, 1585 + 190, 595, 1755 + 190), true, "ct.2"),
            (Layer::Mcon, Rect::new(425, 1585 + 185, 595, 1755 + 185), false, "ct.2"),
            (Layer::Met1, Rect::new(655 + 140, 1000, 900 + 140, 1800), true, "m1.2"),
            (Layer::Met1, Rect::new(655 + 135, 1000, 900 + 135, 1800), false, "m1.2"),
        ];
        for (l, r, ok, word) in cases {
            let (mut c, m) = by_hand(&[strip, pad, mc]);
            c.add(l, r, Some("B"));
            expect(&c, &m, ok, word, &format!("{} {r:?}", l.name()));
        }
    }

    #[test]
    fn check_fails_a_piece_under_its_area_rule_and_passes_one_at_it() {
        let strip = (Layer::Met1, Rect::new(440, 310, 580, 1000));
        let mc = (Layer::Mcon, Rect::centered(510, 900, 170, 170));
        let pad = (Layer::Met1, Rect::new(365, 785, 655, 1015));
        // li1 reached through an mcon alone: 170 x 330 = 56100 nm2 is li.6
        // itself, 170 x 325 is under it
        for (h, ok) in [(330, true), (325, false)] {
            let (c, m) = by_hand(&[strip, pad, mc, (Layer::Li1, Rect::new(425, 815, 595, 815 + h))]);
            expect(&c, &m, ok, "li.6", &format!("li1 170 x {h}"));
        }
        // met1 reached through an mcon alone, from a li1 strip that climbs
        // from the cell's own li1: 290 x 290 = 84100 nm2 meets m1.6 (83000),
        // 290 x 285 = 82650 does not
        for (h, ok) in [(290, true), (285, false)] {
            let (mut c, m) = by_hand(&[
                (Layer::Li1, Rect::new(1105, 675, 1275, 1500)),
                (Layer::Mcon, Rect::new(1105, 1300, 1275, 1470)),
                (Layer::Met1, Rect::new(1045, 1270, 1335, 1270 + h)),
            ]);
            c.add(Layer::Li1, Rect::new(1105, 30, 1275, 675), Some(NET));
            expect(&c, &m, ok, "m1.6", &format!("met1 290 x {h}"));
        }
        // a met1 piece that reaches nothing of the cell's VGND
        let (c, m) = by_hand(&[(Layer::Met1, Rect::new(1200, 2000, 1340, 2500))]);
        expect(&c, &m, false, "not connected", "a lone met1 piece");
    }

    #[test]
    fn union_area_counts_overlap_once() {
        let a = Rect::new(0, 0, 100, 100);
        assert_eq!(union_area(&[a, Rect::new(50, 0, 150, 100)]), 15_000);
        assert_eq!(union_area(&[a]), 10_000);
        assert_eq!(union_area(&[a, Rect::new(200, 0, 300, 100)]), 20_000);
    }

    #[test]
    fn touching_needs_a_shared_edge() {
        let a = Rect::new(0, 0, 100, 100);
        assert!(touch(&a, &Rect::new(100, 0, 200, 100)));
        assert!(touch(&a, &Rect::new(50, 50, 200, 200)));
        assert!(!touch(&a, &Rect::new(100, 100, 200, 200)), "corner only");
        assert!(!touch(&a, &Rect::new(101, 0, 200, 100)));
    }

    #[test]
    fn raster_finds_a_notch_and_passes_a_join() {
        let mut r = Raster::new(Rect::new(0, 0, 2000, 2000));
        r.paint(&Rect::new(100, 100, 270, 270));
        assert!(r.spoils(&[Rect::new(420, 100, 590, 270)], 170), "150 nm on the same rows");
        assert!(!r.spoils(&[Rect::new(440, 100, 610, 270)], 170), "170 nm");
        assert!(r.spoils(&[Rect::new(370, 370, 540, 540)], 170), "a corner 100 x 100 nm away");
        assert!(!r.spoils(&[Rect::new(270, 100, 440, 270)], 170), "touching");
        assert!(r.spoils(&[Rect::new(270, 270, 440, 440)], 170), "a corner alone");
    }
}
