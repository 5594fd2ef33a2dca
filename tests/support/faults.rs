//! Planted layout faults (test support, not part of the product): copies of
//! a drawn cell and of its `_taps` structure (the cell between two taps) with
//! one known defect each. Each kind names the gate that must catch it, and the
//! fault of spec [[fault]] it plants (`FAULTS`).
//!
//! Every copy is marked as a deliberate test bug (`super::bug`): its GDS
//! library is `test_bug_<kind>`, the damaged cell and the structure's top are
//! renamed `test_bug_<kind>_<name>`, each of them carries the text label
//! DELIBERATE_TEST_BUG on the kit's text layer, and the file is
//! `test_bug_<kind>_<top>.gds`. The kind "marked" changes nothing but these
//! marks: the control that shows that the marks alone fail no gate.
//!
//! - met1_spacing: two met1 shapes of different nets brought 5 nm under m1.2
//!   (Magic and KLayout DRC);
//! - poly_spacing: two poly shapes brought 5 nm under poly.2, the grown one
//!   kept off diffusion and contacts (both DRCs, poly.2 alone);
//! - contact_removed: the only licon of a pfet gate pad removed (LVS);
//! - rails_exchanged: the labels A and A_N exchanged (LVS, and simulation
//!   against the spec's function);
//! - gate_link_cut: the link from one output to the gate of the opposite pfet
//!   cut: the li1 segment that ends on the pad stops one column short of it,
//!   or, where the pad reaches its net on met1 only, the pad's mcon is removed
//!   (LVS, and simulation);
//! - stack_gates_exchanged: the cell drawn by the placement model from its hand
//!   schematic with the gate nets of a series stack's two devices exchanged
//!   (A and B of AND2's X_N stack), checked against the true schematic: a
//!   clean drawing of the wrong circuit (LVS; the two netlists are the same
//!   graph with the pins A and B exchanged, so netgen fails it on pin matching);
//! - series_node_cut: the series stack's inner node opened (LVS). Its contact
//!   is removed where it has one; a stack whose two devices share their
//!   diffusion (the usual drawing: the diffusion is the node, it has no
//!   contact) has its diffusion cut at the node instead, a gap of difftap.3.
//!   No clean cut fits between two gates 0.53 um apart (poly.7 twice and
//!   difftap.3 take 0.77 um): Magic also flags poly.7 on the stubs left beside
//!   the gates; the KLayout deck passes it.
//!
//! The last two apply only to cells with a series stack (not the buffer, not
//! XOR2, whose lower nodes join three devices).

use rotary_slice::cells::{self, template as tp, BuiltLibrary};
use rotary_slice::geom::{Cell, Rect};
use rotary_slice::place::{Problem, Strip, TermKind, Wire};
use rotary_slice::tech::{rule, Layer};
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// The kinds of layout fault, in the order they are planted.
pub const KINDS: &[&str] =
    &["met1_spacing", "poly_spacing", "contact_removed", "rails_exchanged", "gate_link_cut", "stack_gates_exchanged", "series_node_cut"];

/// The control: a copy with the test-bug marks and no fault.
pub const MARKED: &str = "marked";

/// Which faults of spec [[fault]] each kind plants. The list's
/// inputs_swapped ("two inputs of an asymmetric cell exchanged in the layout,
/// or an inner node cut") is planted three ways: an input's two rails
/// exchanged (every logic cell: the buffer has no other pair of inputs),
/// a series stack's gates exchanged, and its inner node cut (the cells with a
/// series stack). The rails exchanged are also the request's
/// xor_rails_exchanged in the cells whose function holds an XOR.
pub const FAULTS: &[(&str, &[&str])] = &[
    ("met1_spacing", &["spacing_cut"]),
    ("poly_spacing", &["spacing_cut"]),
    ("contact_removed", &["contact_removed"]),
    ("rails_exchanged", &["inputs_swapped", "xor_rails_exchanged"]),
    ("gate_link_cut", &["pullup_gate_link_cut"]),
    ("stack_gates_exchanged", &["inputs_swapped"]),
    ("series_node_cut", &["inputs_swapped"]),
];

/// The kinds planted in the tap, a cell without devices: a met1 spacing cut
/// (the VGND rail grown towards the VPB pad) and the only contact of a node
/// removed (the n-tap's licon: the well then floats apart from VPB).
pub const TAP_KINDS: &[&str] = &["met1_spacing", "contact_removed"];

/// The faults of spec [[fault]] that `kind` plants.
pub fn faults_of(kind: &str) -> &'static [&'static str] {
    FAULTS.iter().find(|(k, _)| *k == kind).map(|(_, f)| *f).unwrap_or(&[])
}

/// A series stack of two devices: their indices (in schematic order) and the
/// net between them.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Stack {
    pub first: usize,
    pub second: usize,
    pub inner: usize,
}

/// The series stacks of a cell: each signal net that is no pin and no gate
/// and joins exactly two diffusion terminals of one strip, of two devices.
pub fn series_stacks(p: &Problem) -> Vec<Stack> {
    let mut out = Vec::new();
    for net in 0..p.n_signal {
        if p.pins.iter().any(|q| q.net == net) || p.devices.iter().any(|d| d.g == net) {
            continue;
        }
        let on: Vec<usize> = (0..p.devices.len()).filter(|&a| p.devices[a].d == net || p.devices[a].s == net).collect();
        if let [a, b] = on[..] {
            let once = |x: usize| (p.devices[x].d == net) != (p.devices[x].s == net);
            if once(a) && once(b) && p.devices[a].strip == p.devices[b].strip {
                out.push(Stack { first: a, second: b, inner: net });
            }
        }
    }
    out
}

/// Whether `kind` can be planted in a cell of problem `p`: the series-stack
/// kinds need a stack (of two different gate nets, for the exchange).
pub fn applies(kind: &str, p: &Problem) -> bool {
    match kind {
        "stack_gates_exchanged" => series_stacks(p).iter().any(|s| p.devices[s.first].g != p.devices[s.second].g),
        "series_node_cut" => !series_stacks(p).is_empty(),
        _ => true,
    }
}

/// Brings the closest pair of `layer` shapes of different nets (facing each
/// other across a gap in y or x) to `rule - 5` nm apart by growing one. The
/// band a shape grows into must not touch any shape of `clear` (a poly line
/// grown over diffusion would make a wider gate, not a spacing error): the
/// closest pair whose growth keeps clear is taken.
fn squeeze(c: &mut Cell, layer: Layer, min_space: i64, clear: &[Layer]) -> Result<()> {
    let idx: Vec<usize> = (0..c.shapes.len()).filter(|&i| c.shapes[i].layer == layer).collect();
    // (gap, shape to grow, the band it grows into, vertical), in the order found
    let mut cands: Vec<(i64, usize, Rect, bool)> = Vec::new();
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
                let band = Rect::new(ra.x0, ra.y1, ra.x1, ra.y1 + g - (min_space - 5));
                cands.push((g, i, band, true));
            }
            // b right of a, overlapping in y: a horizontal gap
            if ra.y0 < rb.y1 && rb.y0 < ra.y1 && rb.x0 > ra.x1 {
                let g = rb.x0 - ra.x1;
                let band = Rect::new(ra.x1, ra.y0, ra.x1 + g - (min_space - 5), ra.y1);
                cands.push((g, i, band, false));
            }
        }
    }
    // Smallest gap first; among equal gaps, the first found (a stable sort).
    cands.sort_by_key(|c| c.0);
    let keeps_clear = |band: &Rect| !c.shapes.iter().any(|s| clear.contains(&s.layer) && s.rect.overlaps(band));
    let &(g, i, _, vertical) = cands
        .iter()
        .find(|(_, _, band, _)| keeps_clear(band))
        .with_context(|| format!("no pair of {} shapes to squeeze in {}", layer.name(), c.name))?;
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
        "met1_spacing" => squeeze(cell, Layer::Met1, rule("m1.2"), &[]),
        "poly_spacing" => squeeze(cell, Layer::Poly, rule("poly.2"), &[Layer::Diff, Layer::Licon]),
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
        "rails_exchanged" => {
            swap_a_labels(cell);
            Ok(())
        }
        "gate_link_cut" => {
            // A pfet whose gate pad reaches its net (an output, cross-coupled)
            // through one link only. First choice: the pad at the end of its
            // only segment, on li1: that segment stops one column short of the
            // pad (an open, no DRC error).
            let terms = problem.terminals();
            let links = |a: usize| -> Result<Vec<rotary_slice::place::SegId>> {
                let ti = terms.iter().position(|t| t.kind == TermKind::Gate(a)).context("gate terminal")?;
                Ok(sol.attach.iter().filter(|(t, _)| *t == ti).map(|&(_, id)| id).collect())
            };
            let pfets: Vec<usize> = problem.strip_devices(Strip::P);
            for &a in &pfets {
                let gc = sol.gate_col(a);
                let [id] = links(a)?[..] else { continue };
                if id.1 != Wire::Li1 {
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
            // Else a pad that reaches its net on met1 only: its one mcon is
            // the link; without it the pad's li1 touches nothing of the net.
            for &a in &pfets {
                let ls = links(a)?;
                if ls.is_empty() || ls.iter().any(|id| id.1 != Wire::Met1) {
                    continue;
                }
                let m = routed.mcons.iter().find(|m| m.col == sol.gate_col(a) && m.track == sol.segs[&ls[0]].track).context("the pad's mcon")?;
                let r = Rect::centered(tp::col_x(m.col), tp::track_y(m.track), 170, 170);
                let before = cell.shapes.len();
                cell.shapes.retain(|s| !(s.layer == Layer::Mcon && s.rect == r));
                if cell.shapes.len() + 1 != before {
                    bail!("{}: the pad mcon of {} was not found", cell.name, problem.devices[a].name);
                }
                return Ok(());
            }
            // Else (the full adder: every pull-up gate pad sits on several
            // wires) the poly between a pad and its gate: the line from the
            // pad to the strip is cut poly.2 above the pad, so that the gate
            // floats; the pfet whose pad lies lowest keeps its end cap over
            // the diffusion (poly.8).
            let py0 = tp::pdiff_y0(problem.template.pitch);
            let lowest = pfets.iter().copied().min_by_key(|&a| (sol.places[a].pad, a)).context("no pfet")?;
            let (gx, py) = (tp::col_x(sol.gate_col(lowest)), tp::track_y(sol.places[lowest].pad));
            let line = Rect::new(gx - 75, py, gx + 75, py0 + problem.devices[lowest].w + 130);
            let cut_y = py + 165 + rule("poly.2");
            if cut_y > py0 - 130 {
                bail!("{}: no pfet gate hangs on one li1 segment's end or on met1 alone, and no pad lies low enough to cut its poly", cell.name);
            }
            let s = cell.shapes.iter_mut().find(|s| s.layer == Layer::Poly && s.rect == line).context("the pfet's gate line")?;
            s.rect.y0 = cut_y;
            Ok(())
        }
        "series_node_cut" => {
            let st = *series_stacks(problem).first().with_context(|| format!("{}: no series stack", cell.name))?;
            let net = problem.nets[st.inner].clone();
            let strip = problem.devices[st.first].strip;
            let nodes: Vec<i64> = routed.nodes.iter().filter(|(&(s, _), &n)| s == strip && n == st.inner).map(|(&(_, x), _)| x).collect();
            let x = *nodes.first().context("the stack's node")?;
            let cx = tp::col_x(2 * x);
            if routed.straps.iter().any(|q| q.strip == strip && q.col == 2 * x) {
                // The node has contacts (its devices apart, joined by a strap):
                // remove them, the node's only link to the rest of the net.
                let before = cell.shapes.len();
                cell.shapes.retain(|s| !(s.layer == Layer::Licon && s.net.as_deref() == Some(net.as_str()) && s.rect.center().0 == cx));
                if cell.shapes.len() == before {
                    bail!("{}: no licon at the node of {net}", cell.name);
                }
                return Ok(());
            }
            // The two devices share the node's diffusion and it has no
            // contact: cut the diffusion there, difftap.3 wide.
            if nodes.len() != 1 {
                bail!("{}: {net} has {} nodes and no contact", cell.name, nodes.len());
            }
            let half = rule("difftap.3") / 2;
            let mut cut = 0;
            for a in [st.first, st.second] {
                let d = &problem.devices[a];
                let sl = sol.places[a].slot;
                let (y0, y1) = if d.strip == Strip::N { (tp::NDIFF_Y0, tp::NDIFF_Y0 + d.w) } else { (tp::pdiff_y0(problem.template.pitch), tp::pdiff_y0(problem.template.pitch) + d.w) };
                let r = Rect::new(tp::col_x(2 * sl) - 145, y0, tp::col_x(2 * sl + 2) + 145, y1);
                let s = cell.shapes.iter_mut().find(|s| s.layer == Layer::Diff && s.rect == r).context("a stack device's diffusion")?;
                if 2 * sl + 2 == 2 * x {
                    s.rect.x1 = cx - half;
                } else if 2 * sl == 2 * x {
                    s.rect.x0 = cx + half;
                } else {
                    bail!("{}: {} is not at the node of {net}", cell.name, d.name);
                }
                // The substrate label's pin shape is a pull-down diffusion
                // (ecrl::draw): it follows the cut.
                let cut_rect = s.rect;
                for l in cell.labels.iter_mut().filter(|l| l.layer == Layer::Pwell && l.pin_rect == r) {
                    l.pin_rect = cut_rect;
                }
                cut += 1;
            }
            if cut != 2 {
                bail!("{}: the stack's diffusion was not cut", cell.name);
            }
            Ok(())
        }
        other => bail!("unknown damage kind '{other}'"),
    }
}

/// The good placement `good` read as one of `altered` (the same devices, the
/// stack's two gate nets exchanged): each of the two gate pads moves onto the
/// wire that held the other's pad, on its track, and every wire's ends are
/// fitted to its terminals again. The checker judges it (a stretched wire may
/// meet another).
fn pads_exchanged(altered: &Problem, good: &rotary_slice::place::Solution, st: Stack) -> rotary_slice::place::Solution {
    let terms = altered.terminals();
    let gate = |a: usize| terms.iter().position(|t| t.kind == TermKind::Gate(a)).expect("a gate terminal");
    let (t1, t2) = (gate(st.first), gate(st.second));
    let mut s = good.clone();
    let on = |t: usize| good.attach.iter().filter(|(u, _)| *u == t).map(|&(_, id)| id).collect::<Vec<_>>();
    let (w1, w2) = (on(t1), on(t2));
    s.attach.retain(|(u, _)| *u != t1 && *u != t2);
    for id in &w2 {
        s.attach.insert((t1, *id));
    }
    for id in &w1 {
        s.attach.insert((t2, *id));
    }
    if let (Some(a), Some(b)) = (w2.first(), w1.first()) {
        s.places[st.first].pad = good.segs[a].track;
        s.places[st.second].pad = good.segs[b].track;
    }
    s.fit_ends(altered);
    s
}

/// The cell `name` drawn by the placement model from its hand schematic
/// with the gate nets of its first series stack of two different gates
/// exchanged, at the library's pitch and back end; with its `_taps`.
fn stack_gates_exchanged(b: &BuiltLibrary, name: &str, run_dir: &Path) -> Result<(Cell, Cell)> {
    let (_, problem, good, _) = b.placements.iter().find(|p| p.0 == name).context("no placement for the cell")?;
    let stacks: Vec<Stack> = series_stacks(problem).into_iter().filter(|s| problem.devices[s.first].g != problem.devices[s.second].g).collect();
    if stacks.is_empty() {
        bail!("{name}: no series stack of two different gates");
    }
    let spec = cells::cell_spec(name)?;
    let schematic = rotary_slice::spice::read_cell(&rotary_slice::paths::schematic(name), name)?;
    // The problem's devices are the schematic's, in order.
    let altered = |st: Stack| {
        let mut sub = schematic.clone();
        let (g1, g2) = (sub.devices[st.first].g.clone(), sub.devices[st.second].g.clone());
        sub.devices[st.first].g = g2;
        sub.devices[st.second].g = g1;
        sub
    };
    std::fs::create_dir_all(run_dir)?;
    // Drawn from the altered schematic, starting from the good cell with the
    // two pads exchanged (the fault is in the wiring; a search from scratch
    // may not finish for the full adder): the first stack whose exchange our
    // checker passes as it is, else the first stack placed near the good
    // cell by the solver.
    let mut pick = (stacks[0], None);
    for &st in &stacks {
        let q = cells::pose(&spec, &altered(st), b.pitch)?;
        let start = pads_exchanged(&q, good, st);
        if rotary_slice::place::check::check(&q, &start).is_ok() {
            pick = (st, Some(start));
            break;
        }
    }
    let (st, start) = pick;
    let sub = altered(st);
    let start = match start {
        Some(s) => s,
        None => pads_exchanged(&cells::pose(&spec, &sub, b.pitch)?, good, st),
    };
    let built = cells::build_subckt_near(&spec, &sub, b.pitch, b.backend, run_dir, Some(&start)).with_context(|| {
        format!("{name} with the gates of its stack {} / {} exchanged", problem.devices[st.first].name, problem.devices[st.second].name)
    })?;
    let taps = cells::structures::taps(&built.drawn.cell, &built.drawn.pc_bar_x, b.pitch);
    Ok((built.drawn.cell, taps))
}

fn swap_a_labels(c: &mut Cell) {
    for l in c.labels.iter_mut() {
        if l.text == "A" {
            l.text = "A_N".into();
        } else if l.text == "A_N" {
            l.text = "A".into();
        }
    }
}

/// One planted copy: its kind, the library cell it was planted in, its top
/// cell (`test_bug_<kind>_<cell>` or `..._<cell>_taps`) and the library to
/// write (named `test_bug_<kind>`).
pub struct Planted {
    pub kind: &'static str,
    pub cell: String,
    pub top: String,
    pub lib: rotary_slice::geom::Library,
}

impl Planted {
    /// The structure it stands for: the cell or its `_taps`.
    pub fn structure(&self) -> &str {
        self.top.strip_prefix(&format!("{}{}_", super::bug::PREFIX, self.kind)).unwrap_or(&self.top)
    }
}

/// `lib` with the damaged cell `cell` and its `_taps` renamed as test bugs
/// of `kind` (every reference follows), under the library name `test_bug_<kind>`.
fn marked(mut lib: rotary_slice::geom::Library, kind: &str, cell: &str) -> rotary_slice::geom::Library {
    let taps = format!("{cell}_taps");
    let rename = |n: &str| if n == cell || n == taps { super::bug::name(kind, n) } else { n.to_string() };
    for c in lib.cells.iter_mut() {
        c.name = rename(&c.name);
        for i in c.insts.iter_mut() {
            i.cell = rename(&i.cell);
        }
    }
    lib.name = format!("{}{kind}", super::bug::PREFIX);
    lib
}

/// A planted copy of `cell` made elsewhere (a test's own patch of `lib`, which
/// holds `cell` and maybe its `_taps`), marked as a test bug of `kind`, with
/// `top` (the cell or its `_taps`) as its top cell.
pub fn mark(lib: &rotary_slice::geom::Library, kind: &'static str, cell: &str, top: &str) -> Planted {
    Planted { kind, cell: cell.to_string(), top: super::bug::name(kind, top), lib: marked(lib.subset(top), kind, cell) }
}

/// The planted copies of `kinds` (`MARKED` and members of `KINDS`, in that
/// order): each kind for each logic cell it applies to (`applies`; the
/// control to every cell), the cell and its `_taps` structure. Solver files
/// of redrawn cells go under `run_root`.
pub fn planted(b: &BuiltLibrary, kinds: &[&str], run_root: &Path) -> Result<Vec<Planted>> {
    let mut out = Vec::new();
    for k in kinds {
        if *k != MARKED && !KINDS.contains(k) {
            bail!("unknown fault kind '{k}'");
        }
    }
    for kind in std::iter::once(&MARKED).chain(KINDS).filter(|k| kinds.contains(k)) {
        for (name, problem, ..) in &b.placements {
            if *kind != MARKED && !applies(kind, problem) {
                continue;
            }
            let mut lib = b.lib.clone();
            let taps_name = format!("{name}_taps");
            if *kind == "stack_gates_exchanged" {
                let (c, t) = stack_gates_exchanged(b, name, &run_root.join(format!("{kind}-{name}")))?;
                for new in [c, t] {
                    let old = lib.cells.iter_mut().find(|x| x.name == new.name).context("the cell in the library")?;
                    *old = new;
                }
            } else if *kind != MARKED {
                let cell = lib.cells.iter_mut().find(|c| &c.name == name).unwrap();
                damage_cell(b, cell, kind)?;
            }
            if *kind == "rails_exchanged" {
                // The structure's own top labels too.
                swap_a_labels(lib.cells.iter_mut().find(|c| c.name == taps_name).unwrap());
            }
            for top in [name.clone(), taps_name.clone()] {
                let sub = marked(lib.subset(&top), kind, name);
                out.push(Planted { kind, cell: name.clone(), top: super::bug::name(kind, &top), lib: sub });
            }
        }
        // The tap, alone (it has no `_taps` structure).
        if *kind == MARKED || TAP_KINDS.contains(kind) {
            let spec = rotary_slice::spec::Spec::load()?;
            let tap = rotary_slice::library::tap(&spec)?.name.clone();
            let mut lib = b.lib.subset(&tap);
            let cell = lib.cells.iter_mut().find(|c| c.name == tap).context("the tap in the library")?;
            match *kind {
                "met1_spacing" => squeeze(cell, Layer::Met1, rule("m1.2"), &[])?,
                "contact_removed" => {
                    let vpb_licons = cell.shapes.iter().filter(|s| s.layer == Layer::Licon && s.net.as_deref() == Some("VPB")).count();
                    if vpb_licons != 1 {
                        bail!("{tap}: {vpb_licons} licons on VPB, not one");
                    }
                    cell.shapes.retain(|s| !(s.layer == Layer::Licon && s.net.as_deref() == Some("VPB")));
                }
                _ => {}
            }
            out.push(Planted { kind, cell: tap.clone(), top: super::bug::name(kind, &tap), lib: marked(lib, kind, &tap) });
        }
    }
    Ok(out)
}

/// The GDS bytes of a planted copy: the library's writer, then the text
/// label DELIBERATE_TEST_BUG on the kit's text layer in every renamed cell
/// (the writer itself takes labels on pin purposes only).
pub fn gds_bytes(p: &Planted) -> Result<Vec<u8>> {
    let mut g = rotary_slice::views::gds::to_gds(&p.lib)?;
    let mut n = 0;
    for s in g.structs.iter_mut().filter(|s| s.name.starts_with(super::bug::PREFIX)) {
        s.elems.push(super::bug::gds_label());
        n += 1;
    }
    if n == 0 {
        bail!("{}: no cell named {}...", p.top, super::bug::PREFIX);
    }
    let mut v = Vec::new();
    g.write(&mut v).map_err(|e| anyhow::anyhow!("cannot encode GDS: {e:?}"))?;
    Ok(v)
}

/// Writes a planted copy to `dir`/<top>.gds (the top's name starts with
/// test_bug_), through a temporary file.
pub fn write_gds(p: &Planted, dir: &Path) -> Result<PathBuf> {
    let path = dir.join(format!("{}.gds", p.top));
    rotary_slice::paths::write_atomic(&path, gds_bytes(p)?)?;
    Ok(path)
}

/// The library drawn once per test binary (at the library's pitch, with z3,
/// as `make` draws it) and the planted copies of `kinds` written from it once,
/// into a run folder of this binary: build/runs/test-faults/<binary>/.
/// Returns the GDS path of each copy by (kind, structure).
pub fn planted_gds(kinds: &[&str]) -> &'static std::collections::BTreeMap<(String, String), PathBuf> {
    use std::sync::OnceLock;
    static WRITTEN: OnceLock<(Vec<String>, std::collections::BTreeMap<(String, String), PathBuf>)> = OnceLock::new();
    let (first, map) = WRITTEN.get_or_init(|| {
        let dir = rotary_slice::paths::run_dir("test-faults", env!("CARGO_CRATE_NAME")).expect("run folder");
        let b = cells::build_library(tp::PITCH_TRACKS, rotary_slice::place::solve::Backend::Z3, &dir.join("place"), false)
            .unwrap_or_else(|e| panic!("drawing the library: {e:#}"));
        let mut out = std::collections::BTreeMap::new();
        for p in planted(&b, kinds, &dir.join("redrawn")).unwrap_or_else(|e| panic!("planting {kinds:?}: {e:#}")) {
            let path = write_gds(&p, &dir).unwrap_or_else(|e| panic!("{}: {e:#}", p.top));
            out.insert((p.kind.to_string(), p.structure().to_string()), path);
        }
        (kinds.iter().map(|k| k.to_string()).collect(), out)
    });
    assert_eq!(first, &kinds.iter().map(|k| k.to_string()).collect::<Vec<_>>(), "planted_gds: one list of kinds per test binary");
    map
}

/// The GDS of the planted copy of `kind` in `structure` (a cell or its
/// `_taps`), from `planted_gds(kinds)`: the path and the copy's top cell.
pub fn planted_file(kinds: &[&str], kind: &str, structure: &str) -> (PathBuf, String) {
    let all = planted_gds(kinds);
    let path = all.get(&(kind.to_string(), structure.to_string())).unwrap_or_else(|| panic!("no planted copy {kind} of {structure}")).clone();
    (path, super::bug::name(kind, structure))
}
