//! The cells of the library and the test structures, drawn from their hand
//! schematics through the placement model.

pub mod carry;
pub mod ecrl;
pub mod shield;
pub mod standin;
pub mod structures;
pub mod tap;
pub mod template;
pub mod tiling;

use crate::geom::{Cell, Nm, PinUse};
use crate::place::solve::{place, Answer, Backend, Unplaced};
use crate::place::{check, Problem, Side, Template};
use crate::spice;
use anyhow::{bail, Context, Result};
use std::path::Path;

/// A cell of the library as the generator knows it: its name and pins in
/// order with their use, read from the spec's [[cell]] entry, and which pin
/// window each signal pin uses (the generator's own choice, docs/slice.md).
pub struct CellSpec {
    pub name: String,
    pub pins: Vec<(String, PinUse)>,
    /// (pin, side, window pair, complement rail)
    pub windows: Vec<(String, Side, usize, bool)>,
    /// The spec's complement suffix (`_N`): a net and its suffixed twin are
    /// the two rails of a pair.
    pub complement_suffix: String,
}

/// The window pair of a signal pin: inputs take pairs 0, 1, 2 in the spec's
/// order (A, B, CI); an output takes pair 0, except a carry out, which leaves
/// on the carry-in's pair 2 so that the next bit's adder finds it there.
fn window_pair(entry: &crate::spec::CellEntry, base: &str) -> Result<usize> {
    if let Some(i) = entry.inputs.iter().position(|p| p == base) {
        return Ok(i);
    }
    match base {
        "CO" => Ok(2),
        _ if entry.outputs.contains_key(base) => Ok(0),
        _ => bail!("{}: {base} is neither an input nor an output of the spec's [[cell]]", entry.name),
    }
}

/// The generator's description of a [[cell]] of the spec.
pub fn cell_spec_of(entry: &crate::spec::CellEntry, lib: &crate::spec::LibrarySpec) -> Result<CellSpec> {
    let suffix = &lib.complement_suffix;
    let mut pins = Vec::new();
    let mut windows = Vec::new();
    for name in entry.pins(lib) {
        let base = name.strip_suffix(suffix.as_str()).unwrap_or(&name).to_string();
        let complement = name.len() != base.len();
        let usage = if name == lib.power_clock_pin {
            PinUse::PowerClock
        } else if name == lib.well_bias_pin {
            PinUse::WellBias
        } else if name == lib.ground_pin {
            PinUse::Ground
        } else if entry.inputs.contains(&base) {
            PinUse::Input
        } else {
            PinUse::Output
        };
        if matches!(usage, PinUse::Input | PinUse::Output) {
            let side = if usage == PinUse::Input { Side::Left } else { Side::Right };
            windows.push((name.clone(), side, window_pair(entry, &base)?, complement));
        }
        pins.push((name, usage));
    }
    Ok(CellSpec { name: entry.name.clone(), pins, windows, complement_suffix: suffix.clone() })
}

/// The generator's description of the spec's cell `name`.
pub fn cell_spec(name: &str) -> Result<CellSpec> {
    let spec = crate::spec::Spec::load()?;
    let entry = spec.cell(name).with_context(|| {
        format!("no [[cell]] '{name}' in {}: the spec lists {:?}", crate::paths::spec().display(), spec.cells.iter().map(|c| &c.name).collect::<Vec<_>>())
    })?;
    cell_spec_of(entry, &spec.library)
}

/// The logic cells the library draws (crate::library::drawn_logic), in the
/// spec's order, as the generator knows them.
pub fn library_cells() -> Result<Vec<CellSpec>> {
    let spec = crate::spec::Spec::load()?;
    crate::library::drawn_logic(&spec).into_iter().map(|e| cell_spec_of(e, &spec.library)).collect()
}

/// A solved and drawn logic cell.
pub struct Built {
    pub drawn: ecrl::Drawn,
    pub problem: Problem,
    pub solution: crate::place::Solution,
    pub routed: check::Routed,
    /// The VGND mesh added after routing (cells::shield).
    pub shields: shield::Shields,
}

/// Poses the placement of `spec` at `pitch`, solves it in `run_dir`, checks
/// the answer and draws the cell. A pitch at which the cell is not placed is
/// an `Unplaced` error: `Unsat` (too tight; its text holds `unsat` and the
/// names of the binding constraints) or `Undecided` (no verdict).
pub fn build(spec: &CellSpec, pitch: i64, backend: Backend, run_dir: &Path) -> Result<Built> {
    let sch = crate::paths::schematic(&spec.name);
    let sub = spice::read_cell(&sch, &spec.name)?;
    let names: Vec<&str> = spec.pins.iter().map(|p| p.0.as_str()).collect();
    if sub.pins != names {
        bail!("{}: pins {:?} differ from the generator's {:?}", sch.display(), sub.pins, names);
    }
    build_subckt(spec, &sub, pitch, backend, run_dir)
}

/// `build` on a schematic already read (and checked against `spec`'s pins):
/// the planted faults draw an altered copy of a hand schematic this way.
pub fn build_subckt(spec: &CellSpec, sub: &spice::Subckt, pitch: i64, backend: Backend, run_dir: &Path) -> Result<Built> {
    build_subckt_near(spec, sub, pitch, backend, run_dir, None)
}

/// The placement problem of `sub` (a schematic of `spec`'s pins) at `pitch`.
pub fn pose(spec: &CellSpec, sub: &spice::Subckt, pitch: i64) -> Result<Problem> {
    let template = Template { pitch, band_lo: template::BAND_LO, above_band: template::ABOVE_BAND };
    if template.band_hi() < template.band_lo {
        return Err(no_band(&spec.name, pitch, "it leaves no data band").into());
    }
    let pins: Vec<(&str, Side, (i64, i64))> =
        spec.windows.iter().map(|(n, side, pair, comp)| (n.as_str(), *side, template::window(*pair, *comp))).collect();
    Problem::from_schematic(sub, template, &["PC", "VGND", "VPB"], &pins, &spec.complement_suffix)
}

/// `build_subckt`, starting from `first`, a placement of the same devices
/// (an altered copy of the good cell's): taken as it is when our checker
/// passes it, else its device order is tried first under a fixed order's
/// work limit; the usual candidates and the whole model after that.
pub fn build_subckt_near(
    spec: &CellSpec,
    sub: &spice::Subckt,
    pitch: i64,
    backend: Backend,
    run_dir: &Path,
    first: Option<&crate::place::Solution>,
) -> Result<Built> {
    let problem = pose(spec, sub, pitch)?;
    let near = match first {
        Some(s) if s.places.len() == problem.devices.len() && check::check(&problem, s).is_ok() => Some(Answer::Sat(s.clone())),
        Some(s) if s.places.len() == problem.devices.len() => {
            let mut q = problem.clone();
            q.fixed = Some(crate::place::Fixed { places: s.places.iter().map(|pl| Some((pl.slot, pl.flip))).collect(), width: Some(s.width) });
            q.cell = format!("{}.near", problem.cell);
            let limit = crate::place::solve::order_limit(backend);
            match crate::place::order::valid(&q, q.fixed.as_ref().unwrap()) {
                true => Some(crate::place::solve::solve_limited(&q, backend, run_dir, Some(limit))?),
                false => None,
            }
        }
        _ => None,
    };
    // The near try is a fixed order's: it moves on as `place`'s do.
    let answer = match near {
        Some(a) if !crate::place::solve::next_order(&a) => a,
        _ => place(&problem, backend, run_dir)?.0,
    };
    let solution = crate::place::solve::placed(&spec.name, pitch, answer, &run_dir.join("answer.json"))?;
    let routed =
        check::check(&problem, &solution).map_err(|e| anyhow::anyhow!("{}: the solver's answer fails our own check: {e:#}", spec.name))?;
    let pins: Vec<(String, PinUse)> = spec.pins.clone();
    let mut drawn = ecrl::draw(sub, &problem, &solution, &routed, &pins)?;
    // The ground mesh, checked on its own before the cell is taken.
    let shields = shield::add(&mut drawn.cell, problem.template.band_hi());
    shield::check(&drawn.cell, &shields).map_err(|e| anyhow::anyhow!("{}: the VGND mesh fails our own check: {e:#}", spec.name))?;
    Ok(Built { drawn, problem, solution, routed, shields })
}

/// A pitch whose template leaves the data band no room: unsat before any
/// model is posed, with `pitch_band` as its one binding constraint.
fn no_band(cell: &str, pitch: i64, reason: &str) -> Unplaced {
    Unplaced::Unsat { cell: cell.into(), pitch, core: vec!["pitch_band".into()], reason: Some(reason.into()) }
}

/// One drawn cell of the library alone at `pitch`, named as the spec names
/// it: a logic cell placed by the solver from its hand schematic (solver
/// files in `run_dir`), or the tap drawn as it is. A pitch at which the cell
/// is not placed is an `Unplaced` error (as `build`'s; the tap's is `Unsat`
/// where the template has no room); an entry the library does not draw is
/// an error that says why.
pub fn draw_cell(entry: &crate::spec::CellEntry, spec: &crate::spec::Spec, pitch: i64, backend: Backend, run_dir: &Path) -> Result<Cell> {
    match crate::library::drawing(entry).map_err(|why| anyhow::anyhow!("{}: {why}", entry.name))? {
        crate::library::Drawing::Tap => {
            // the tap's n-well sits on the template's pull-up strip, above the data band
            if template::band_hi(pitch) < template::BAND_LO {
                return Err(no_band(&entry.name, pitch, "it leaves no data band under the pull-up strip that the cell shares").into());
            }
            Ok(tap::draw(&entry.name, pitch))
        }
        crate::library::Drawing::EcrlStrip => {
            let b = build(&cell_spec_of(entry, &spec.library)?, pitch, backend, run_dir)?;
            let mut c = b.drawn.cell;
            c.name = entry.name.clone();
            Ok(c)
        }
    }
}

/// Width of a cell (for tilers).
pub fn width(c: &Cell) -> Nm {
    c.boundary().width()
}

/// Everything `make` draws: the library cells, the tap, and each cell's
/// test structures, in one `Library` (children first).
pub struct BuiltLibrary {
    pub lib: crate::geom::Library,
    /// Top cells written as GDS files of their own, in order.
    pub tops: Vec<String>,
    /// The library cells (for LEF and the manifest), taps included.
    pub cells: Vec<String>,
    /// The test structures.
    pub structures: Vec<String>,
    /// The placement of each logic cell, for the planted faults.
    pub placements: Vec<(String, Problem, crate::place::Solution, check::Routed)>,
    /// The pitch and solver back end it was built with (planted faults that
    /// redraw a cell use the same).
    pub pitch: i64,
    pub backend: Backend,
}

pub fn build_library(pitch: i64, backend: Backend, run_root: &Path, progress: bool) -> Result<BuiltLibrary> {
    let spec = crate::spec::Spec::load()?;
    let tap_name = &crate::library::tap(&spec)?.name;
    if tap_name != structures::TAP {
        bail!("the test structures are described with the tap {}, but the spec's tap is {tap_name}", structures::TAP);
    }
    let mut lib = crate::geom::Library { name: spec.library.name.clone(), cells: vec![] };
    lib.cells.push(tap::draw(tap_name, pitch));
    let mut tops = vec![tap_name.to_string()];
    let mut cells = vec![tap_name.to_string()];
    let mut structures = vec![];
    let mut placements = vec![];
    let specs = library_cells()?;
    // Stage 0 of every array: the buffer, drawn first (the spec lists it first).
    let mut stage0: Option<(Cell, Vec<Nm>)> = None;
    // Every drawn cell with the x of its PC bars, for the structures of
    // several cells (the one-bit slice).
    let mut drawn: Vec<(Cell, Vec<Nm>)> = Vec::new();
    for (i, spec) in specs.iter().enumerate() {
        if progress {
            eprintln!("build: {} ({} of {})", spec.name, i + 1, specs.len());
        }
        let dir = run_root.join(&spec.name);
        std::fs::create_dir_all(&dir)?;
        let b = build(spec, pitch, backend, &dir)?;
        let t = structures::taps(&b.drawn.cell, &b.drawn.pc_bar_x, pitch);
        if spec.name == structures::STAGE0 {
            stage0 = Some((b.drawn.cell.clone(), b.drawn.pc_bar_x.clone()));
        }
        let (s0, s0_pc) = stage0
            .as_ref()
            .with_context(|| format!("{}: its array needs {} (stage 0) built before it", spec.name, structures::STAGE0))?;
        // The full adder's array carries bit 0's carry into bit 1's adder;
        // every other cell's array is buffer | cell in both bits.
        let a = if spec.name == structures::FULL_ADDER {
            structures::fa_array(&b.drawn.cell, &b.drawn.pc_bar_x, s0, s0_pc, &lib.cells[0], pitch)
        } else {
            structures::array(&b.drawn.cell, &b.drawn.pc_bar_x, s0, s0_pc, pitch)
        };
        tops.push(spec.name.clone());
        cells.push(spec.name.clone());
        for s in [&t, &a] {
            tops.push(s.name.clone());
            structures.push(s.name.clone());
        }
        placements.push((spec.name.clone(), b.problem, b.solution, b.routed));
        drawn.push((b.drawn.cell.clone(), b.drawn.pc_bar_x.clone()));
        lib.cells.push(b.drawn.cell);
        lib.cells.push(t);
        lib.cells.push(a);
    }
    // The one-bit slice: buffer, AND2, XOR2 and full adder in one row.
    let stages: Vec<(&Cell, &[Nm])> = structures::SLICE_1BIT_CELLS
        .iter()
        .map(|n| {
            drawn
                .iter()
                .find(|(c, _)| c.name == *n)
                .map(|(c, pc)| (c, pc.as_slice()))
                .with_context(|| format!("{}: needs {n}, which the library does not draw", structures::SLICE_1BIT))
        })
        .collect::<Result<_>>()?;
    let slice = structures::slice_1bit(&stages, &lib.cells[0], pitch);
    tops.push(slice.name.clone());
    structures.push(slice.name.clone());
    lib.cells.push(slice);
    Ok(BuiltLibrary { lib, tops, cells, structures, placements, pitch, backend })
}
