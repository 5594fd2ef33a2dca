//! The cells of the library and the test structures, drawn from their hand
//! schematics through the placement model.

pub mod damage;
pub mod ecrl;
pub mod structures;
pub mod tap;
pub mod template;
pub mod tiling;

use crate::geom::{Cell, Nm, PinUse};
use crate::place::solve::{solve, Answer, Backend};
use crate::place::{check, Problem, Side, Template};
use crate::spice;
use anyhow::{bail, Result};
use std::path::Path;

/// A cell of the library as the generator knows it: its schematic, its
/// pins in order with their use, and which pin window each signal pin uses.
pub struct CellSpec {
    pub name: &'static str,
    pub pins: Vec<(&'static str, PinUse)>,
    /// (pin, side, window pair, complement rail)
    pub windows: Vec<(&'static str, Side, usize, bool)>,
}

pub fn ecrl_buf_1() -> CellSpec {
    CellSpec {
        name: "rs_ecrl_buf_1",
        pins: vec![
            ("A", PinUse::Input),
            ("A_N", PinUse::Input),
            ("X", PinUse::Output),
            ("X_N", PinUse::Output),
            ("PC", PinUse::PowerClock),
            ("VPB", PinUse::WellBias),
            ("VGND", PinUse::Ground),
        ],
        windows: vec![
            ("A", Side::Left, 0, false),
            ("A_N", Side::Left, 0, true),
            ("X", Side::Right, 0, false),
            ("X_N", Side::Right, 0, true),
        ],
    }
}

/// The logic cells of the library, in build order.
pub fn library_cells() -> Vec<CellSpec> {
    vec![ecrl_buf_1()]
}

/// A solved and drawn logic cell.
pub struct Built {
    pub drawn: ecrl::Drawn,
    pub problem: Problem,
    pub solution: crate::place::Solution,
    pub spans: check::Spans,
}

/// Poses the placement of `spec` at `pitch`, solves it in `run_dir`, checks
/// the answer and draws the cell. A pitch that is too tight is an error whose
/// text holds `unsat` and the names of the binding constraints.
pub fn build(spec: &CellSpec, pitch: i64, backend: Backend, run_dir: &Path) -> Result<Built> {
    let sch = crate::paths::schematic(spec.name);
    let sub = spice::read_cell(&sch, spec.name)?;
    let names: Vec<&str> = spec.pins.iter().map(|p| p.0).collect();
    if sub.pins != names {
        bail!("{}: pins {:?} differ from the generator's {:?}", sch.display(), sub.pins, names);
    }
    let template = Template { pitch, band_lo: template::BAND_LO, above_band: template::ABOVE_BAND };
    if template.band_hi() < template.band_lo {
        bail!("unsat: pitch {pitch} tracks leaves no data band for {} (binding: pitch_band)", spec.name);
    }
    let pins: Vec<(&str, Side, (i64, i64))> =
        spec.windows.iter().map(|&(n, side, pair, comp)| (n, side, template::window(pair, comp))).collect();
    let problem = Problem::from_schematic(&sub, template, &["PC", "VGND", "VPB"], &pins)?;
    match solve(&problem, backend, run_dir)? {
        Answer::Unsat(core) => bail!(
            "unsat: pitch {pitch} tracks is too tight for {} (not widened); binding constraints: {}",
            spec.name,
            core.join(", ")
        ),
        Answer::Sat(solution) => {
            let spans = check::check(&problem, &solution)
                .map_err(|e| anyhow::anyhow!("{}: the solver's answer fails our own check: {e:#}", spec.name))?;
            let pins: Vec<(String, PinUse)> = spec.pins.iter().map(|(n, u)| (n.to_string(), *u)).collect();
            let drawn = ecrl::draw(&sub, &problem, &solution, &spans, &pins)?;
            Ok(Built { drawn, problem, solution, spans })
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
    pub placements: Vec<(String, Problem, crate::place::Solution, check::Spans)>,
}

pub fn build_library(pitch: i64, backend: Backend, run_root: &Path, progress: bool) -> Result<BuiltLibrary> {
    let mut lib = crate::geom::Library { name: "rotary_slice_sky130".into(), cells: vec![] };
    lib.cells.push(tap::draw(pitch));
    let mut tops = vec![tap::NAME.to_string()];
    let mut cells = vec![tap::NAME.to_string()];
    let mut structures = vec![];
    let mut placements = vec![];
    let specs = library_cells();
    for (i, spec) in specs.iter().enumerate() {
        if progress {
            eprintln!("build: {} ({} of {})", spec.name, i + 1, specs.len());
        }
        let dir = run_root.join(spec.name);
        std::fs::create_dir_all(&dir)?;
        let b = build(spec, pitch, backend, &dir)?;
        let t = structures::taps(&b.drawn.cell, &b.drawn.pc_bar_x, pitch);
        let a = structures::array(&b.drawn.cell, &b.drawn.pc_bar_x, pitch);
        tops.push(spec.name.to_string());
        cells.push(spec.name.to_string());
        for s in [&t, &a] {
            tops.push(s.name.clone());
            structures.push(s.name.clone());
        }
        placements.push((spec.name.to_string(), b.problem, b.solution, b.spans));
        lib.cells.push(b.drawn.cell);
        lib.cells.push(t);
        lib.cells.push(a);
    }
    Ok(BuiltLibrary { lib, tops, cells, structures, placements })
}
