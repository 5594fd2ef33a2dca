//! `rotary build ...`: draw the cells and write their views.
//!
//!   rotary build cells [--pitch N] [--backend z3|cpsat] [--kit K]
//!       every cell and test structure: build/gds, build/mag, build/lef, build/manifest.json
//!   rotary build cell [--cell NAME] [--pitch N] [--backend ..]
//!       one drawn cell, or every one without --cell, alone at the pitch:
//!       build/cell/<cell>_p<pitch>.gds (prints `unsat` and the binding
//!       constraints when the pitch is too tight); the tap is drawn as it is
//!   rotary build lef --out PATH       the library LEF (the committed one is lef/rotary_slice_sky130.lef)
//!
//! The work is done by library functions (views::library, cells); this file
//! only reads the options.

use crate::cells::{self, template};
use crate::place::solve::{Backend, Unplaced};
use crate::{paths, views};
use anyhow::{bail, Result};
use clap::{Args, Subcommand, ValueEnum};
use std::path::PathBuf;

#[derive(Debug, Subcommand)]
pub enum Cmd {
    /// Every cell and test structure: build/gds, build/mag, build/lef, build/manifest.json.
    Cells(Opts),
    /// Drawn cells alone at a pitch: build/cell/<cell>_p<pitch>.gds. A pitch
    /// that is too tight exits non-zero with a line containing `unsat` that
    /// names the binding constraints.
    Cell {
        /// The drawn cell to draw (default: every drawn cell, the tap included).
        #[arg(long, value_name = "NAME")]
        cell: Option<String>,
        #[command(flatten)]
        o: Opts,
    },
    /// The library LEF (the committed one is lef/rotary_slice_sky130.lef).
    Lef {
        /// Where to write it.
        #[arg(long, value_name = "PATH")]
        out: PathBuf,
        #[command(flatten)]
        o: Opts,
    },
}

/// The placement options every build command takes.
#[derive(Debug, Clone, Args)]
pub struct Opts {
    /// The cell pitch in 0.34 um tracks (default: the library's pitch).
    #[arg(long, value_name = "TRACKS")]
    pub pitch: Option<i64>,
    /// The solver back end of the placement model.
    #[arg(long, value_enum, default_value_t = BackendArg::Z3)]
    pub backend: BackendArg,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, ValueEnum)]
pub enum BackendArg {
    /// z3-solver
    Z3,
    /// OR-Tools CP-SAT
    Cpsat,
}

fn backend(o: &Opts) -> Backend {
    match o.backend {
        BackendArg::Z3 => Backend::Z3,
        BackendArg::Cpsat => Backend::CpSat,
    }
}

fn pitch(o: &Opts) -> i64 {
    o.pitch.unwrap_or(template::PITCH_TRACKS)
}

pub fn run(cmd: Cmd) -> Result<()> {
    crate::kit::Kit::from_env()?;
    match cmd {
        Cmd::Cells(o) => views::library::draw_and_write(pitch(&o), backend(&o), true).map(|_| ()),
        Cmd::Cell { cell, o } => cell_cmd(cell.as_deref(), &o),
        Cmd::Lef { out, o } => {
            let built = cells::build_library(pitch(&o), backend(&o), &paths::build().join("runs").join("place"), false)?;
            views::lef::write(&out, &views::library::lef_text(&built)?)
        }
    }
}

/// Where `build cell` writes a cell drawn alone at a pitch.
pub fn cell_gds(name: &str, pitch: i64) -> PathBuf {
    paths::build().join("cell").join(format!("{name}_p{pitch}.gds"))
}

/// `build cell`: the named drawn cell (checked before anything is written)
/// or every drawn cell, each in its run folder build/runs/place/<cell>; a
/// cell that fails leaves the others' files in place, and the command fails
/// naming every cell that did.
fn cell_cmd(name: Option<&str>, o: &Opts) -> Result<()> {
    let spec = crate::spec::Spec::load()?;
    let cells = crate::library::select(&spec, name)?;
    let p = pitch(o);
    let mut failed = Vec::new();
    for entry in &cells {
        let r = paths::run_dir("place", &entry.name).map_err(anyhow::Error::from).and_then(|dir| {
            let lib = cell_library(&entry.name, p, backend(o), &dir)?;
            let out = cell_gds(&entry.name, p);
            views::gds::write(&lib, &out)?;
            Ok(out)
        });
        match r {
            Ok(out) => println!("{}: drawn at a pitch of {p} tracks; wrote {}", entry.name, out.display()),
            Err(e) if cells.len() == 1 => return Err(e),
            Err(e) => {
                println!("{}: {}: {e:#}", entry.name, not_drawn(&e));
                failed.push(format!("{}: {e:#}", entry.name));
            }
        }
    }
    if !failed.is_empty() {
        bail!("{} of {} cells not drawn at a pitch of {p} tracks:\n{}", failed.len(), cells.len(), failed.join("\n"));
    }
    Ok(())
}

/// How a cell was not drawn, told by the error's type (never by its text):
/// not placed at the pitch (the error says `unsat` or `undecided`), or
/// failed otherwise (a tool, a file, our own check).
fn not_drawn(e: &anyhow::Error) -> &'static str {
    match e.downcast_ref::<Unplaced>() {
        Some(_) => "NOT PLACED",
        None => "FAILED",
    }
}

/// What `make cell` writes: the drawn cell `name` drawn at `pitch` (solver
/// files in `run_dir`), alone in a library. An unknown or undrawn name is an
/// error that lists the drawn cells; a pitch at which the cell is not placed
/// is an `Unplaced` error (`Unsat` or `Undecided`: match it with
/// `downcast_ref`, never by its text).
pub fn cell_library(name: &str, pitch: i64, backend: Backend, run_dir: &std::path::Path) -> Result<crate::geom::Library> {
    let spec = crate::spec::Spec::load()?;
    let entry = crate::library::select(&spec, Some(name))?[0];
    let cell = cells::draw_cell(entry, &spec, pitch, backend, run_dir)?;
    Ok(crate::geom::Library { name: spec.library.name.clone(), cells: vec![cell] })
}
